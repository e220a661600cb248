Generated files. `python3 -m model params RUN/fit.json ...` writes `CORNER.json` from the fit that a
model bench run (`signoff sim signoff/trellisclock.toml model --corner CORNER`) made at that corner;
`python3 -m model tables` then remakes `doc/model_tables.rst` and `doc/jitter_vs_beta.png` from them.
The logic bench reads these fits, and the model bench's rows model_params_change and
model_params_delta_change compare each new fit with them, so a stale file fails the sign-off.
Do not edit them by hand.
