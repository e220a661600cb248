Design review
=============

The plan was reviewed before any design work by readers who had no part in it, working only from the
requirements and the plan. Each finding below was shown with a failing case, worked by arithmetic
and small behavioural recursions rather than circuit simulation, so its numbers are estimates. The
plan was changed before the blocks were sized. A second reading of the plan later added cases R2-1 and R2-2.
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
