Design review
=============

The plan was reviewed before any design work by readers who had no part in it, working only from the
requirements and the plan. Each finding below was shown with a failing case, worked by arithmetic
and small behavioural recursions rather than circuit simulation, so its numbers are estimates. The
plan was changed before the blocks were sized. A second reading of the plan later added cases R2-1 and R2-2.
The first transistor loop was then read in the same way, with one open-loop deck of the tt ring
and every edge of R0 to R7 tabulated, which gave findings RV-1 to RV-13. Release 2 was read in
the same way at d424cb6, with a clean-clone CI run, short scratch decks at tt and cocotb runs of
the logic on a copy, which gave findings RV-14 to RV-27.
The last column names the bench or run that covers each case, or the release that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - FB reached the detector through phbuf and a divider flop while REFP reached the injection
       mux directly, so the detector and the injection nulled on different edges. Nulled at tt, the
       offset became about +80 to +220 ps at ss_hot and -40 to -100 ps at ff_cold, enough to fail
       the jitter and spur rows at beta 1/2.
     - blocking
     - REF_PFD is taken from the REFP node through a copy of the feedback tap (the phbuf chain and
       div's FB gate with the same loads). FB is the ring's own PH7 edge passed by one gate that the
       divider enables, so no flop delay lies in the feedback timing.
     - pfdcp bench at every corner and under 20 mismatch samples (rows static_phase_error and
       static_phase_error_corners); the planted extra inverter in the feedback path must fail the
       corners row; the loop bench prints the offset at beta 0.
   * - DR-2
     - The first band plan reached 930 MHz at tt only, and a ring at ss, 1.71 V and 125 C runs at
       0.58 to 0.71 of its tt speed, so band 7 missed 700 MHz.
     - blocking
     - The band plan was set from ring runs at ss_hot and ff_cold with wire loads and 10 % for
       layout before the band slices were sized. Every band spans the largest step plus 3 %, and the
       starving current is referred to the bias block.
     - ring bench at every corner (rows range_low, range_high, band_overlap).
   * - DR-3
     - Realignment cancels the ring's integrator at low frequency, so the pump loop's crossover falls
       to 0.1 to 0.2 MHz at beta 1/2. A window read 1 us after the beta step shows roughly 60 % of the
       settled jitter.
     - serious
     - The beta 1/2 segment of the loop bench runs until two windows 1 us apart agree in mean period
       (0.01 %) and jitter (5 %), and the bench fails if they do not.
     - loop bench (settling time and both windows printed).
   * - DR-4
     - The phases bench servoed VCTRL too loosely, so a ring 0.3 % off frequency reads 19 ps of
       spacing error whatever its real spacing.
     - serious
     - The phases bench servoes VCTRL with injection off to 0.02 % and fails above that residue.
     - phases bench, not built yet (rows phase_spacing and phase_spacing_corners are pending).
   * - DR-5
     - Lock was declared on the frequency count alone while the detector error was still as large
       as 463 ps, so the first beta step put the reference edge outside SEL.
     - serious
     - lockdet flags a detector error under about 100 ps, and lock needs 32 consecutive reference
       cycles of it together with the count.
     - release 2 (lockdet and the logic, cocotb case at ICP = 0 with 16 starting phases).
   * - DR-6
     - Acquire had no exit, so a band 2 % short or a die that warmed after calibration left the pump
       at its rail with neither locked nor cal_fail asserted.
     - serious
     - An acquire timeout returns to band search, the search picks the better of two neighbouring
       bands by their counts and asserts cal_fail when neither reaches 625 MHz, and vcmon flags VCTRL
       near the window's edges.
     - release 2 (cocotb cases with the tuning drifting and with a band 2 % short).
   * - DR-7
     - With realignment on, the count stays on target for ring errors up to 2.3 % while the jitter
       fails at 0.47 %, and a missing reference froze the logic with injection on.
     - serious
     - Loss of lock is also declared on the phase flags, and a watchdog clocked from DIV8 clears
       locked and forces INJ to 0 when clk78 stops.
     - release 2 (cocotb cases for the drift and for a 2 us reference gap).
   * - DR-8
     - The CI estimate did not close on the plan's own numbers, and the loop transient grew to 5 to
       6 us at an unmeasured simulator rate.
     - serious
     - The loop bench prints ngspice's CPU seconds per simulated microsecond, the bench budget is set
       from it, and a corner over 30 minutes moves to the two-run form.
     - loop bench (figure cpu_s_per_us); per-bench times in the CI log.
   * - DR-9
     - The divider was planned to 1.1 GHz while the ring's fastest band reaches 1.2 to 1.3 GHz at
       ff_cold, so an overshoot would stall FB and drive VCTRL to the rail.
     - serious
     - div is designed to work to 1.4 GHz at ff_cold.
     - divider deck benches/div.sp at ff_cold and ss_hot (make target, outside CI).
   * - R2-1
     - A band chosen at start-up half a band step from mid-rail leaves too little of the control
       window for the ring's drift with temperature and supply afterwards. A band chosen at one
       end of the range then needs VCTRL outside 0.5 to 1.2 V at the other, and the pump leaves its
       matched range while every row holds temperature and supply fixed.
     - serious
     - Held for the plan. Schematic ring bench runs at -40 and 125 C (`python3 benches/ring.py
       --corner tt --temp T`) show it at tt: band 1 chosen at -40 C (0.917 V) needs under 0.5 V
       at 125 C. The fix refers the ring's VCTRL converter to IBRG so
       the ring's temperature drift falls, and sizes the band overlap for count error, mid-rail
       offset and the remaining drift.
     - listed as band-drift in signoff/pending; the row that keeps a band over temperature comes
       with the band search in release 2.
   * - R2-2
     - The detector-to-injection offset was read from crossing times at the mux inputs. REFP has
       faster edges than a ring node, and a stage's delay follows its input edge, so a reading of
       25 ps can hide an offset of 53 ps. The mismatch of the mux's two legs is missed too.
     - serious
     - Held for the plan. The pfdcp bench finds the pump's null, then reads the stage-0 output edge
       with every quarter on the feedback and again with every quarter on REFP, and reports their
       difference. The mux-input reading is printed beside it for comparison.
     - pfdcp bench (static_phase_error and static_phase_error_corners, under 20 mismatch samples).
   * - RV-1
     - SEL (PH5 AND EN) reached the mux select nodes 90 to 117 ps late and closed 110 to 150 ps
       after R3 rose and R7 fell at the mux inputs. The switched quarters held the old levels
       against the advanced edge and the keepers pulled it back, so at tt and beta 1/2 the output
       periods repeated as 1713.6, 1603.0, 1600.5 and 1482.9 ps (231 ps pk-pk, -18.8 dBc).
     - blocking
     - The window is PH3 AND ENS, with ENS retimed on PH0, so it is centred on the injected edge
       at the muxes. A scratch run of the whole core at tt gave rise and fall margins of 431 and
       468 ps. The sign-off run of the netlist with the phase loads read a fall margin of 73 ps at
       ss_hot, because the select closed 65 ps slower than it opened. With the select gate's CKS
       pmos and ring_select resized, the offset bench reads 356/273 ps at tt, 205/180 ps at ss_hot
       and 456/327 ps at ff_cold (runs J). With the replica stages on their own bias the beta 0
       period pattern fell from 12 to about 2 ps, and the loop bench reads DJ of 3.7, 8.5 and
       9.3 ps at beta 1/2 (loop runs J).
     - loop bench (dj_pp, ref_spur); the offset bench prints both margins at every corner.
   * - RV-2
     - The offset was read on the transient advance of one edge (-87.7 ps at tt), while open loop
       the injection's neutral point lay +6 ps (beta 1/2) and +25 ps (beta 1) from the detector's
       null.
     - serious
     - The offset bench finds the pump's null and reads the persistent step of one realignment at
       beta 1 after the edge has gone once round the ring, over the injection gain of the same
       run.
     - offset bench (static_phase_error rows), in the configuration since this rework; the planted
       tap delay moved the offset by 103.5 % of 54.5 ps but by 113 % of 85.9 ps, so the known
       answer fails at the larger plant (make known-answer, open).
   * - RV-3
     - With unstarved pull-ups two quarters of four gave 79 % of the step of four, so beta 1/2
       acted as 0.79.
     - serious
     - The ring stage is starved on both sides from one current. The longer of rise and fall over
       the shorter is at most 1.197 at tt, 1.174 at ss_hot and 1.167 at ff_cold over every band and
       VCTRL point (ring bench). The injection gain is not yet within 0.1 of beta: 0.24, 0.56,
       0.96 and 1.41 for beta 1/4 to 1 at tt (offset bench, beta-eff in signoff/pending).
     - ring bench (edge_ratio_max); the offset bench prints beta_eff of every code.
   * - RV-4
     - The VCTRL converter followed an lvt threshold, so band 0 at 0.5 V ran at 368, 476 and
       598 MHz at -40, 27 and 125 C (tt), and a band chosen cold left the window hot.
     - serious
     - The converter compares VCTRL with VMID in a degenerated pair whose tails are copied from
       IBRG, so at VMID the ring follows IBRG alone.
     - band_hold row in the ring bench: IBRG holds, but the ring at a fixed band and VMID still
       drifts 23 % at tt and 33 % at ss_hot over temperature and supply, and the margin is -840 mV
       at tt (open).
   * - RV-5
     - The loop bench judged settling on the detector error, which realignment hides while VCTRL
       still moves, and it stopped before printing at ss_hot and ff_cold.
     - serious
     - Settling is judged on the means of VCTRL over successive windows and on the period and DJ
       of two windows 1 us apart. Every figure is printed before a check may fail the run.
     - tests/test_measure.py and tests/test_loop.py (a slow VCTRL ramp under flat edges is
       unsettled); loop bench, whose beta 1/2 run starts from a snapshot of the beta 0 run with
       VCTRL and C1 at the model's operating point, fitted to charge probes, and runs at one time
       step throughout; every corner read settled in loop runs J.
   * - RV-6
     - The first CI took 39.6 minutes on 8 cores with three of nine benches, which a two-core
       machine cannot finish in 120 minutes.
     - serious
     - CI is held under 200 CPU minutes and each bench's CPU is given with every change.
     - closing note of each change.
   * - RV-7
     - HOLD left C1 behind R1 (213 ns at tt), so cold-start lock overran 5 us.
     - serious
     - A transmission gate across R1 under HOLD. C1 and VCTRL come within 10 mV of VMID in at most
       171 ns at every corner and crossing.
     - cp bench (hold_c1_* figures); lock_time row through the logic against the model.
   * - RV-8
     - The ring's gain near 625 MHz spread from 127 to 432 MHz/V, so the beta 0 crossover spanned
       1.9 to 6.5 MHz.
     - moderate
     - The converter was redesigned, but the second ring still gives 130 (ss_hot) to 588 MHz/V
       (ff_cold). The model keeps every phase margin above 45 degrees with its provisional fit.
     - ring bench (kvco_625_mhz_per_v); `python3 -m model report` (fails under 45 degrees). Open.
   * - RV-9
     - The band plan left half the overlap, not half the window, for drift and the search's error,
       and a mid-rail VMID left 0.255 V of window at 1.89 V.
     - serious
     - VMID is an IBCP unit through res_high_po at 0.85 V (within 7.5 mV at each corner's own
       supply, 24 mV over supply at ss). The overlap is at least 7.1 % at every corner. On a
       timeout or a vcmon flag the search tries the neighbour on the flagged side.
     - ring bench (band_overlap); cp bench (vmid_*); cocotb case with the target between two bands.
   * - RV-10
     - A beta multiplier gave IBRG of 0.83 to 1.22 times its 27 C value over temperature, and a
       ring starved on both sides follows its current.
     - blocking
     - Two cores of opposite slope in a ring mix: IBRG within 0.45 % over temperature and 1.06 %
       over supply at every process.
     - bias bench (ibrg_temp_*, ibrg_supply_*).
   * - RV-11
     - The CI budget did not close at the slow corner's simulation rate.
     - serious
     - Stages 1 to 3 merge four quarters into devices of four times the multiplicity, a third of
       the cost of separate quarters. The offset bench now costs 65 to 130 CPU s a run and is in
       CI. The ring and model decks run on KLU (a third less). The loop bench costs 26.5 to 35
       CPU minutes a corner alone (loop runs J and K) and 31.6 to 41.6 with eight benches at once
       (sign-off run of 70d3e19), whose whole run took 216 CPU minutes, over the budget (open).
       The phases bench is in CI at 62.4 CPU minutes with its 16 samples (two-core sign-off run of
       a4c8a76).
     - closing note of each change (CPU of every bench).
   * - RV-12
     - Under realignment the phase flags fail only when the ring's error reaches 0.78 % at beta
       1/2, where DJ is already 50 ps.
     - serious
     - At beta above 0 a vcmon flag lasting a whole count window is loss of lock.
     - cocotb cases with VCTRL pinned at beta 1/2 and at beta 1 (loss at 0.14 and 0.28 % of ring
       error).
   * - RV-13
     - A reference that stops low holds the switched quarters against the ring at beta 3/4 and 1,
       the ring stops, DIV8 stops and the watchdog never fires.
     - serious
     - refmon, a one-shot on REF_LOG timed by IBMON and a capacitor, drives REFOK into the select
       gate, so SEL falls without the reference or the ring (REFOK falls 17 to 29 ns after the
       reference stops at any corner).
     - refmon deck (refmon_stop, refmon_recover, refmon_running); REFOK also holds the detector in
       reset, and `make refstop` at tt shows the ring running, the last select pulse 20.5 ns after
       the last edge, VCTRL held within 0.05 mV, and relock in 0.53 us (beta 1) and 0.56 us (beta
       1/2) with the injection dropped in the gap as the logic does.
   * - RV-14
     - The search's fixed reach of 5 counts (7.8 %) sets cal_fail at ff_cold, where band 0 runs 7
       counts fast at VMID although 625 MHz lies at 0.70 V inside the window.
     - blocking
     - Repaired. The search acquires the band it picks however far its count lies; cal_fail is set
       when VLOW holds for an acquire window after the first at band 0, or VHIGH at band 7. The ring
       bench picks bands by the same rule, and a test runs the RTL's search in Icarus against it.
     - cocotb cases band0_fast_ff_cold and end_band_window_edges on the fits of model/params
       (both failed on the RTL before the repair); lock_time 4.781 us at every corner (model bench).
   * - RV-15
     - A reference stopped for 1 us inside a search window wraps the 8-bit count, and the search ends
       in cal_fail. losses is never cleared, locked crosses from the DIV8 domain unsynchronised, and
       the beta dwell is shorter than the model's settling.
     - serious
     - Repaired. A window with a stall event or REFOK low is void and repeated in search, check and
       acquire, losses clears once lock has held a window, locked reaches the status register
       through two flops, and each beta code has its own dwell from the model's settling at ss_hot.
       A stall shorter than refmon's 20 ns is not seen.
     - cocotb cases reference_gap_in_search (0.3, 1 and 1.5 us; the 1 us gap failed on the RTL
       before the repair) and second_loss_late.
   * - RV-16
     - The model and the logic's corner cases ran on the first ring's provisional fit.
     - serious
     - Repaired. The model bench runs the offset measurement in its own folder, measures the lag
       from VCTRL to the ring's frequency and HOLD's time constants in its own decks, and commits
       its fit to model/params, which the logic bench reads. The loop bench's agreement model uses
       its own decks. With the lag, the phase margin at ff_cold read 42.2 degrees, and C2 halved
       brings it to 53.2 degrees (57.9 and 60.2 at tt and ss_hot). Of two logic cases built on the
       first fit that missed on this one, pinned_beta_one still misses (open).
     - rows model_params_change and model_params_delta_change (the committed fit against the one
       just made); model_phase_margin; logic_failures.
   * - RV-17
     - Two model tests checked the code against itself.
     - moderate
     - Repaired. Crossover and margin are checked against hand values written as numbers, and
       phase_deg against the angle of an open loop written out in the test.
     - tests/test_model.py.
   * - RV-18
     - FB is clocked from the user's PH7, so 6 fF of user routing moves the offset out of +-30 ps at
       tt.
     - serious
     - Repaired. R7's buffer (phbuf_fb) clocks the feedback gate from a second output stage, CKW;
       every other buffer's second stage drives a copy of CKW's gates, and the tap copies
       phbuf_fb with CKW's load of gates and estimated wire, without the MIM pad, and is trimmed
       with gates. 10 fF more on PH7 moves the offset by -0.78, -0.55 and +0.92 ps at tt, ss_hot
       and ff_cold (offset bench of b0579b8, schematic).
     - `make ph7-load`; the offset bench's `--ph7-extra-ff`.
   * - RV-19
     - With PD high the ring floats, the phase buffers sit in crowbar (0.239 mW) and refbuf still
       toggles.
     - serious
     - Repaired. PD parks every ring node at a rail with the heads and feet off, gates refbuf's
       input, holds REFOK, VLOW, VHIGH, EARLY and LATE low, resets the divider and turns off every
       bias current, the converter's tails included. The core draws 0.028, 0.533 and 0.0064 uA at tt,
       ss_hot and ff_cold with every output within 0.025 mV of a rail, and PH0 makes its fourth
       rise 107.7, 179.3 and 75.4 ns after PD falls (pd and restart decks of c0b90a2, schematic).
       Entering power-down from a running core is checked only by a scratch run.
     - rows pd_supply, pd_levels and pd_restart; the fault ring_park_switch_missing.
   * - RV-20
     - PH3 and PH5 carry 9 um of gate and the other phases 8 um.
     - moderate
     - Repaired. Every phase carries 8 um of gate; the largest spacing error at tt reads 4.00 ps.
     - phase_spacing_corners.
   * - RV-21
     - The replica stages' nodes lack the ring nodes' 3 fF of wire load.
     - moderate
     - Repaired. REFU, REFUB and REFTB carry 3 fF each, and the tap is trimmed with 1 and 1.25 um
       of gate: the offset at beta 1/2 reads -10.12, -4.37 and +6.34 ps at tt, ss_hot and ff_cold.
     - the offset at every corner.
   * - RV-22
     - The divider deck runs at 1.4 GHz while band 7 reaches 1.5 GHz at ff_cold.
     - moderate
     - Repaired. The divider deck runs the ring at its fastest (band 7, VCTRL at the supply:
       1121, 855 and 1511 MHz at tt, ss_hot and ff_cold) with a divider of its own, and steps
       the divider's clock above it: it counts up to 1.50, 2.0 and 2.0 times the ring's highest
       frequency (div deck of c0b90a2, schematic), so VCTRL needs no clamp.
     - rows div_at_ring_max and div_margin.
   * - RV-23
     - A band drifts 8 to 32 % at VMID over temperature and supply, a third of it from the
       converter's starved tail copies and half from the unstarved mux gate.
     - serious
     - Partly repaired. The tails take their diode's unit and drain voltage, xn2 drains into a copy
       of xpv, and the reference and its copies are 2 um long: the converter's output at VMID
       over IBRG lies within -1.79 to +0.12 % of its designed 3 at the four extremes at tt
       (scratch deck of ring_bias). The drift at a fixed band fell from 21.37, 31.76 and 7.75 %
       to 17.31, 27.52 and 6.12 %, and band_hold reads -60.4, -663.9 and +254.8 mV (ring bench of
       c0b90a2). The mux gate waits until the specification is built (open).
     - band_hold and the ring bench's drift at a fixed band.
   * - RV-24
     - Under mismatch the offset spans -124.9 to +68.5 ps at 3 sigma over 20 tt samples.
     - serious
     - Open. `make breakdown` puts 24.8 ps sigma in the tap and phase-buffer group, almost all in
       the first stages of R7's buffer and of the tap, 12.0 in the pump, 6.4 in the detector and
       4.6 in the replica stages; larger first stages are the next attempt.
     - static_phase_error.
   * - RV-25
     - One realignment at beta 1 moves the ring 1.26 to 1.62 times the misalignment.
     - moderate
     - Open. Find why the realigned edge gains on its way round, and give REFTB against REFT the skew
       of R3 against R7.
     - beta_eff of every code from the offset bench.
   * - RV-26
     - A clean-clone CI run of d424cb6 on eight loaded cores ended in SIGNOFF FAIL after 83.6 minutes
       and 307 CPU minutes, with the loop bench cut off at 50 minutes at every corner, and a two-core
       machine cannot finish such a run in 120 minutes. The phases bench was left out for cost.
     - blocking
     - The loop bench runs the specification's two-run form: the beta 0 lock from presets on
       transistors, judged at the same drift per microsecond on closer windows, then at least ten
       reference cycles at beta 1/2 on transistors from the model's operating point. The full beta
       1/2 run is `make loop-full`. The offset, phases, ring and model benches measure less often in
       fewer runs, the phases bench is in the configuration, and the feedback-inverter fault runs the
       divider deck. Every bench's `minutes` is at least twice its CPU minutes. The two-core run of
       a4c8a76 ended SIGNOFF OPEN after 140 minutes and 262 CPU minutes, over the 110 and 150
       minutes. A third attempt put the pump's buffer on a bias line of its own, which ended the
       drift that misled the phases servo, and added a cycle at the null's estimate to the offset
       bench's tuning run; the two-core run of 4a3fbfb, with the other cores busy, ended SIGNOFF
       OPEN after 168 minutes and 303 CPU minutes. Open after three attempts, recorded in
       `signoff/pending` (ci-budget): the budget needs a cheaper simulation of the core.
     - the two-core clean-clone run of `.ci/run` (`taskset -c 0,1`), whose wall and CPU minutes the
       README gives.
   * - RV-27
     - The offset is read at the pump's null without injection, while every row holds at beta 1/2, so
       beta_eff times delta does not predict the loop's DJ.
     - serious
     - Repaired. Two cycles at beta 1/2 at the null give the null with injection along the pump's
       line, and the offset is beta 1/2's own response from it, since beta 1's has another neutral
       point; beta 1's, the offset without injection and both null shifts stay printed. A loop
       run at tt settled at +13.16 ps where the bench read +13.3 ps (beta 1 form +3.84), before the
       trim. With the trim, beta_eff times the offset predicts DJ of 5.3, 2.4 and 3.9 ps and the
       loop reads 5.35, 3.00 and 4.97 ps (sign-off run of 2a798ca). `make known-answer` moved the
       offset by -87.54 ps for a planted 88.28 ps in the tap.
     - `make known-answer` and one loop run against the bench's figure.
   * - PD-1
     - From rst_n the logic never left power-down: PD high held REF_LOG, its clock, high.
     - blocking
     - Repaired. REF_LOG follows REF_IN whatever PD is; refmon ignores it in power-down.
     - logic cases cold_start_from_reset and enable_off_on.
   * - MA-1
     - Model agreement at ff_cold fell from 13.59 to 21.14 % with the power-down clock repair.
     - moderate
     - Repaired. The 32 ps time step made its jumps; the step and a run without it now run at 7.9 ps.
     - row model_agreement.
