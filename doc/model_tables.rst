Loop model tables
=================

These figures come from the loop model in ``model/`` with the provisional fit of each corner, which
stands in until the block benches of that corner are fitted. The provisional fit takes the ring's
band-0 bottom, band-7 top, smallest overlap and gain at 625 MHz, and the static phase error as Δ,
from the release-1 sign-off run, and R1, C1 and C2 from ngspice runs of the filter's elements at
each corner. β_eff is nominal at every code, and the pump runs at ICP = 1 (40 µA). Every figure is
model output, not a transistor result.

Crossover and phase margin
--------------------------

``python3 -m model report --corner CORNER`` prints these rows. The detector compares the reference
with the injected edge before its correction, so the pump loop's gain carries
(1 − z⁻¹) / (1 − (1 − β) z⁻¹), about sT / β at low frequency. The held output phase of the
realignment model has H_vco near sT (1/β − 1/2) instead. Its crossover is shown for comparison,
but the pump loop follows the first form, which the edge-by-edge loop reproduces. The settling time
constant is that of the slowest closed-loop pole.

======= ======= =============== ================ ================ ====================
corner  β_eff   crossover (MHz) phase margin (°) settling τ (µs)  held crossover (MHz)
======= ======= =============== ================ ================ ====================
tt      0       4.35            54.5             0.18             4.35
tt      1/4     0.863           126.8            0.47             0.664
tt      1/2     0.309           109.5            0.75             0.223
tt      3/4     0.197           103.2            1.03             0.121
tt      1       0.145           99.9             1.31             0.072
ss_hot  0       2.30            57.6             0.20             2.30
ss_hot  1/4     0.228           108.5            1.01             0.195
ss_hot  1/2     0.107           99.7             1.77             0.080
ss_hot  3/4     0.071           96.5             2.53             0.044
ss_hot  1       0.053           94.9             3.28             0.026
ff_cold 0       5.19            55.9             0.13             5.19
ff_cold 1/4     1.69            127.9            0.32             1.20
ff_cold 1/2     0.501           112.3            0.50             0.357
ff_cold 3/4     0.313           105.2            0.68             0.190
ff_cold 1       0.230           101.5            0.86             0.113
======= ======= =============== ================ ================ ====================

The β = 0 crossover lies above the planned 3 MHz at tt and ff_cold because the first ring's gain
is 310 and 430 MHz/V there.

Jitter against β
----------------

``python3 -m model jitter --corner CORNER`` prints the output jitter that white reference jitter of
1 and 3 ps rms leaves, integrated from 100 kHz to 78 MHz. ``python3 -m model plot`` draws
``jitter_vs_beta.png`` from the same rows.

======= ======= ===================== =====================
corner  β_eff   1 ps reference (ps)   3 ps reference (ps)
======= ======= ===================== =====================
tt      0       0.345                 1.036
tt      1/4     0.448                 1.345
tt      1/2     0.588                 1.763
tt      3/4     0.735                 2.206
tt      1       0.900                 2.701
ss_hot  0       0.250                 0.751
ss_hot  1/4     0.403                 1.210
ss_hot  1/2     0.562                 1.687
ss_hot  3/4     0.718                 2.155
ss_hot  1       0.887                 2.660
ff_cold 0       0.377                 1.131
ff_cold 1/4     0.473                 1.419
ff_cold 1/2     0.605                 1.814
ff_cold 3/4     0.748                 2.245
ff_cold 1       0.911                 2.733
======= ======= ===================== =====================

The edge-by-edge loop run with 3 ps of reference jitter reads 4 to 7 % above these rows at β = 0,
1/2 and 1 at every corner, after its edge-time error is band-limited to the same 100 kHz to 78 MHz.

Random jitter
-------------

``python3 -m model jitter`` also adds ring, pump and reference noise through the same transfer
functions. The ring's phase step per kick charge comes from ``python3 -m model.isf``, which kicks
node R0 with 1 fC at 16 points of one cycle in one transient and compares it with the same run
without kicks. At tt, band 1 and 0.665 V (600.3 MHz, schematic) it gives 4.67e12 rad/C rms and
-0.78e12 rad/C mean, with the largest steps at the edges of R0. The node noise from .noise at the
cycle's bias points and the pump's noise have not been run, so the command reports them as missing
and fails the rj_rms_ps figure.
