Design notes
============

Each note records a failure met while the blocks were designed, with its cause and the fix. Every
figure here is from a schematic run of ngspice 45 on the SKY130 models. Each section names its
runs. Scratch decks of a block's first cuts were not kept, and the notes say where a figure comes
from one.

Phase buffer and ring
---------------------

Ring too slow with long drivers
   The first ring cut used L = 0.3 um drivers behind wide mux gates and ran at about 360 MHz in band
   3 at VCTRL 0.85 V (tt). Eleven units of long-channel gate load hung behind each mux. The drivers
   went to L = 0.15 um, which gives up the flicker-noise length for now.

Ring gain three to five times too high
   The first cut starved every slice through an nfet_01v8_lvt foot on VCTRL in parallel with a small
   bias foot, so VCTRL carried almost all the drive current. Band 0 spanned 211 to 782 MHz and band
   7 spanned 241 to 1267 MHz over the window (816 to 1466 MHz/V at tt).

Ring too costly to simulate
   Sixteen separate quarters (about 770 transistors) ran at about 4,000 CPU seconds per simulated
   microsecond with an 8 ps step, far beyond a closed loop in 30 minutes. A 5 ns run with stages 1
   to 3 as single quarter instances of multiplicity 4 took 5.2 s against 13.2 s for sixteen
   instances.

Pseudo-differential ring at a common-mode operating point
   The DC operating point has every ring node at 1.725 V. Every transient therefore starts with uic
   from a travelling-wave pattern, or from zero, from which the ring was seen to oscillate.

Keepers returned to VSS
   With the keeper NMOS returned to VSS, the falling node discharged unstarved and the feet lost
   control: bands 0 to 7 moved the frequency by 1.22 times for a 1.9 times change in foot current.
   The keeper NMOS now returns to its half's own foot node.

Drivers at twice the minimum length
   At L = 0.3 um the unstarved ceiling was 610 MHz at tt. Drivers and mux gates are at 0.15 um,
   keepers at 0.3 um and feet at 0.5 um, where the flicker noise that matters is set.

Ring compresses near its ceiling at ss_hot (open)
   The unstarved pull-up, the mux and the loads hold the ring under about 850 MHz at ss_hot. To
   keep 3 % of band overlap there, the VCTRL converter carries 46 to 67 % of the starving current,
   far from light starving. The gain near 625 MHz is therefore 303 MHz/V at tt, 127 at ss_hot and
   432 at ff_cold (ring bench), against 140 to 300 MHz/V. Band 7 spans only 1.063 times at
   ss_hot, short of the largest step plus 3 %. The next cut refers the converter's share to IBRG
   with a degenerated pair on a mirrored tail, takes fixed load out, and cuts the share to about
   30 %.

Frequency rises with temperature (open)
   The converter's lvt threshold falls with temperature, so band 0 at 0.5 V runs at 368, 476 and
   598 MHz at -40, 27 and 125 C (tt). A band chosen near 0.85 V at one end of the temperature
   range leaves the window at the other at tt. The bias current is nearly flat over corners (10.0
   to 10.4 uA), so a PTAT current would make this worse. The fix is the one above.

Band pass gates of nfet alone
   NB reaches 1.07 V at ss_hot, above what an nfet passes cleanly. Each band pass is a full
   transmission gate.

Multiplicity 4 runs 3.4 % fast (open)
   Stages 1 to 3 are one quarter instance of multiplicity 4 each, which halves the simulation time.
   At tt, band 3 and 0.85 V, that ring runs at 836.0 MHz against 808.2 MHz for four separate
   instances. The cause has not been found, so the tuning tables carry that error.

Charge pump and bias
--------------------

These figures come from benches/cp.sp and benches/bias.sp, run with plain ngspice and the corner
headers of sizing/kit.py at tt, ss_hot and ff_cold, and from `python3 sizing/cp.py --check`.

Bias start-up fought the core
   The sensing NMOS of the start-up circuit was too weak against its pull-up, so start-up kept
   injecting current. A 0.42/20 um pull-up and a 2/0.5 um sense device fixed it.

Pump cascode gates too low
   The first cascode bias put 0.76 V across the PMOS mirror, and an lvt cascode at L = 0.5 um had
   a gain of 28, so up/down mismatch reached 2.6 % at ss_hot. Regular-threshold cascodes, a wider
   mirror and resized bias diodes brought it to 0.21 %.

Up current short at the top of the window
   At ICP = 11, ss_hot and VCTRL 1.2 V the up current fell 2 %, because the drop across the PMOS
   switch used the headroom. The switch was widened from 2 to 4 um.

Second zero-current state in the pump's cascode bias
   With PC at VDD every cascode is off, and a power-up run settled there drawing 2 mA. A keep-alive
   device (0.42/8 um) holds current in the cascode diode. At L = 20 um the same device stopped ss_hot
   from converging.

VCTRL held above VMID
   In HOLD the buffer sensed the idle node, so VCTRL sat above VMID by the hold switch's drop and
   took 450 ns to come within 10 mV. The buffer's inverting input now switches to VCTRL during
   HOLD, and VCTRL reaches VMID in 28 to 45 ns.

C1 cannot reach VMID within 0.2 us
   VCTRL reaches VMID within 45 ns at every corner, but C1 charges through R1 with a time constant
   of 213 ns at tt and about 300 ns at ss_hot, so it needs 0.5 to 1.0 us to come within 10 mV. The
   logic must keep HOLD asserted for 1.1 us before it releases it.

Detector, divider and reference buffer
--------------------------------------

The divider figures come from benches/div.sp (`signoff sim signoff/trellisclock.toml div --corner
CORNER`, and the same deck at 1.4 GHz and 625 MHz). The reset pulse and the REFP and REFN skew
come from scratch detector and buffer decks that were not kept.

Divider enable too late at ring speed
   The first divider set the FB enable on CK's rising edge. At 1.4 GHz and ff_cold the enable led
   PH7 by -28 ps, so a flop timed FB. The enable is now retimed by a TSPC flop on CKW's falling
   edge and changes while CKW and CK are both low, which leads PH7 by 207 ps at 1.4 GHz (ff_cold)
   and keeps FB = CKW AND EN free of glitches.

REFP and REFN skew
   Without a cross-coupled pair at the outputs, or with a weak input stage, REFP and REFN crossed
   12 to 19 ps apart. An output cross pair (3/7 um) and a 6/12 um input inverter bring the skew to
   1.4 ps at tt and 5.2 ps at ff_cold.

Detector reset pulse at ss_hot
   The reset pulse is 214 ps at tt, 166 ps at ff_cold and 277 ps at ss_hot, above the 250 ps
   budget. A longer pulse only costs pump noise, so it stands for the first cut.

Closed loop
-----------

The behavioural figures come from `python3 benches/loop.py --behavioural all` at tt. Loop run A
is defined below, and the sign-off run is `signoff run signoff/trellisclock.toml` through
.ci/run.

Behavioural blocks with case-blind node names
   Inner nodes of the behavioural pump (up, dn) and divider (ck, rstb) were the same nets as the
   ports, because SPICE names ignore case, and the operating point was singular. The inner nodes
   were renamed.

Behavioural detector latched at the operating point
   The behavioural detector left its operating point with DN high and pumped VCTRL from 0.90 to
   0.75 V before the first reference edge. Both latches are now held clear in the operating point.

Transmission-line delays stalled the step
   Lossless lines used as behavioural delays drove "timestep too small" at random times in the
   closed loop. Every delay is now an RC stage squared again by a B-source.

Data precision of ngspice output
   Times printed with 9 digits put the last sample below the stop time, and steps under 10 fs
   repeated a time. The loop bench sets numdgt = 12 and ends its windows at the last sample.

Transistor loop too slow for its settling
   The first transistor loop ran at about 3,400 CPU seconds per simulated microsecond with an 8 ps
   step, because the ring held about 1,000 of 1,300 devices. With the ring cut to 217 simulated
   devices, a 32 ps step while settling (50 steps a cycle), 8 ps only inside the jitter windows
   (held there by the corners of a pulse source, which are breakpoints), and KLU, the tt loop runs
   at the rate printed by the loop bench.

Beta 0 segment not settled in 0.8 us
   Loop run A is `python3 benches/loop.py --band 1 --vctrl625 0.665 --segment1-us 0.8` at tt
   (schematic), whose waveforms also give doc/lock_transient_tt.png. It started from the ring bench's 625 MHz voltage (0.665 V in band 1 at tt) plus 20 mV.
   The core's wire loads slow the ring by about 3 %, so the loop locked at 0.728 V and started 43 mV
   low, and the detector error was still 18 ps when beta stepped at 0.8 us. The tt preset is now
   the loop's own lock point, the segment is 1.2 us long, and the settling band is 5 ps.

Realignment moves the stage-0 edge by about 115 ps (open)
   At beta 1/2 the output periods repeat as 1713.6, 1603.0, 1600.5 and 1482.9 ps (loop run A), so
   each realignment pulls the edge by about 115 ps although REFP and R7 cross within 11 ps of each
   other at the mux inputs. The pfdcp bench shows the same effect as a static phase error of
   -87.7 ps at tt: REFP's edges are much faster than the ring's slow falling edges, and the stage-0
   drivers follow their input edge. The next cut shapes REFP and REFN to the ring's edge rate and
   speeds the ring's falling edge.

Inner ring cells missing from the pfdcp deck
   signoff copies a listed cell and the inner cells that it uses only when the deck instantiates
   that cell. The pfdcp deck instantiates ring_bias, ring_select and ring_quarter alone, so it
   includes netlist/ring.spice for them.

First transistor loop stopped at 63 ns (not reproduced)
   The first whole transistor deck, with the 770-device ring, stopped at 63.4 ns with "timestep
   too small" at the divider's reset source. Its cause was not found. The deck with the present
   ring has run 2.5 us at every corner without it (sign-off run).

Planted feedback inverter left the pfdcp bench without a figure
   With the extra inverter, REFP falls outside the select window, and the bench searched for the
   stage-0 edge and the REFP edge in windows too narrow to find them. It printed no figure, which
   a fault check does not count as a catch. The REFP search now spans a whole reference period
   and the stage-0 search half a ring period on each side of the feedback edge, so the bench
   reports the large offset instead.

Inline comments read as a cell name
   Device comments written after an asterisk in the middle of a line were read by signoff as the
   subcircuit name of the device (a cell named "matching"). Inline comments use the dollar form.
