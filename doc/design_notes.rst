Design notes
============

Each note records a failure met while the blocks were designed, with its cause and the fix. Every
figure here is from a schematic run of ngspice 45 on the SKY130 models. Each section names its
runs. Scratch decks of a block's first cuts were not kept, and the notes say where a figure comes
from one.

Phase buffer and ring
---------------------

The second ring's figures come from the ring bench (`python3 benches/ring.py --corner CORNER`,
schematic, the same deck that `signoff sim signoff/trellisclock.toml ring` runs) and from scratch
sizing sweeps of the ring with its eight phase buffers and a 10 uA IBRG source, which were not
kept.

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

Ring compresses near its ceiling at ss_hot
   The first ring's unstarved pull-up, the mux and the loads held it under about 850 MHz at ss_hot,
   so the VCTRL converter carried 46 to 67 % of the starving current and the gain near 625 MHz was
   303 MHz/V at tt, 127 at ss_hot and 432 at ff_cold. The second ring starves both sides of every
   half from one current, each head and foot a base of 5 units with band slices of 1, 2 and 4, so
   its frequency follows the starving current almost in proportion (band 0 to band 7 at 0.85 V is
   2.4 times in frequency for 2.4 times in current, scratch sizing runs at tt).

Frequency rises with temperature (open)
   The first converter's lvt threshold fell with temperature, so band 0 at 0.5 V ran at 368, 476
   and 598 MHz at -40, 27 and 125 C (tt). The converter now compares VCTRL with VMID in a pair of
   split 5 uA tails joined by 80 kohm of res_high_po, with the tails copied from IBRG, so at VMID
   the ring follows IBRG alone, and IBRG is flat within 0.45 % over temperature (bias bench). The
   ring's own drift at a fixed band and VCTRL over temperature and supply has not been run on this
   ring, so band-drift stays open.

Converter's tails short of IBRG
   At VCTRL = VMID the converter should add three times IBRG (30 uA) to NB. With a 10 uA IBRG at
   tt it gave 21.8 uA at -40 C and 1.71 V and 27.0 uA at 125 C and 1.89 V, because its tail
   copies ran at 7.6 to 9.2 uA. Three causes, each taken out alone in a scratch deck of ring_bias
   with an ideal IBRG (not kept): the tails (1 um units) and their diode (2 um units) fall in
   different bins of the kit's model and differ in threshold; the tails' drains sat at about
   0.22 V against the diode's 0.81 V; and xn2 drained into VDD, which gave it 5 % more current
   than xn1 at balance. Fix: the tails take the diode's 2 um unit; the diode xtn sits under a copy
   of the pair's input device at the pair's current density (xreplica, gate on VMID), so its drain
   sits where the tails' drains sit at balance; and xn2 drains into a copy of xpv. The tails now
   run at 9.87 to 10.00 uA and the converter's output over IBRG reads 2.930, 2.964, 2.972 and
   3.004 at (-40 C, 1.71 V), (-40 C, 1.89 V), (125 C, 1.71 V) and (125 C, 1.89 V) at tt, against
   2.184 to 2.699 before. The first is 2.3 % short, of which 1.1 % is xpt's drain at TN against
   xpd's at IBRG and 1.0 % is xpvm's drain at NB against xpv's at PV. Neither pmos copy has room
   for a cascode at 1.71 V.

   Second attempt: xpd and its copies xpt, xpf and xsa are 2 um long at the same W/L, which halves
   the channel-length error of xpt, whose drain sits up to 0.47 V above xpd's. The ratio reads
   2.946, 2.972, 2.979 and 3.004 at the same four extremes (-1.79, -0.93, -0.70 and +0.12 %), within
   the 2 % of the converter's design (scratch deck of ring_bias with an ideal 10 uA IBRG at tt, not
   kept). Making xpv and xpvm 2 um long as well gave -1.34 % at the first extreme, but puts 1 pF on
   PV, a pole near 30 MHz in the path from VCTRL to the ring, where the loop's phase margin at
   ff_cold reads 49.7 deg (model bench); it was not taken. The copies' gates now put about 0.85 pF on the filtered line, so xcf
   is 0.37 pF, keeping the 1.2 pF that the bias slews at start-up: with xcf left at 1 pF the ring
   started 290.5 ns after PD fell at ss_hot, against 300 ns allowed.

   The ring's drift at a fixed band and VMID reads 21.37, 31.76 and 7.75 % at tt, ss_hot and
   ff_cold before the tails changed (netlist of bb30dda), 18.27, 27.86 and 6.61 % after the first
   attempt, and 17.31, 27.52 and 6.12 % now (ring bench, `signoff sim signoff/trellisclock.toml
   ring --corner CORNER`, schematic, each on its own netlist). That is less than the third
   expected. The converter now moves about 2.5 % over the extremes at tt, so most of what remains
   lies in the stage, as the review found for the mux's transmission gate.

Band plan after the converter's tails
   With its designed 30 uA the converter put every band's VMID frequency about 3.5 % higher, and
   625 MHz fell lower in its band: at ff_cold the loop locked in band 0 at 0.669 V, where the
   tuning is steepest, and the loop bench's lag fit lay 1.07 ps rms from the edges against its
   1 ps bound, so every loop row at ff_cold went unmeasured. xpf now gives 75 uA instead of 80, so
   the starving current at VMID is 105 uA, about what it was before the tails changed; the lock at ff_cold moved
   to 0.714 V. The loop's gain at the lock, from the model bench's fit, reads 325, 221 and
   659 MHz/V at tt, ss_hot and ff_cold (523 MHz/V at ff_cold before the tails changed), and the
   ring bench's secant at 625 MHz 299, 101 and 480 MHz/V. With the higher gain, run A of the loop
   bench at ff_cold had its two windows' mean periods 5.9e-4 apart after 0.8 us, against 1e-4, and
   1.2e-5 apart after 1.2 us, which is now its length. band_hold reads -60.4, -663.9 and
   +254.8 mV, against -908, -812 and +238 mV before the tails changed (ring bench). A third
   attempt, in a scratch copy, raised the converter's degeneration from 40 to 50 kohm: the gain at
   the lock fell only to 299, 241 and 633 MHz/V, the loop's model agreement at ss_hot rose to
   26.5 % and the lag fit at ff_cold to 1.41 ps rms, so it was not taken.

Band pass gates of nfet alone
   NB reaches 1.07 V at ss_hot, above what an nfet passes cleanly. Each band pass is a full
   transmission gate.

Multiplicity on a subcircuit instance
   The first ring used one quarter instance of multiplicity 4 for each of stages 1 to 3, and ran
   3.4 % fast against four instances. The second ring made the error plain: with the scratch
   sizing at tt, band 3 and 0.85 V it ran at 737.0 MHz against 877.5 MHz for four instances. A DC
   run of a single quarter narrowed it to the driver and foot in series, whose node sat at 0.52 V
   in the instance of multiplicity 4 against 0.78 V in four instances, while each device alone
   and any kit device with its own m matched exactly. ngspice does not scale a stack inside an
   instance of multiplicity m as m parallel stacks. Stages 1 to 3 are now ring_stage cells, four
   quarters merged into devices of four times the multiplicity, which run at exactly the frequency
   of four instances (661.9 and 831.7 MHz in bands 1 and 3 at 0.85 V, tt) and cost a third of the
   simulation time. No subcircuit instance carries m.

Device multiplicity ignored without hsa
   The first sweeps of the symmetric stage ran at 96 to 300 MHz with frequency steps that counted
   band bits rather than units. Kit devices are subcircuits, and ngspice applies their m only in
   its HSPICE mode. Every deck and script run outside signoff sets ngbehavior=hsa, as signoff's
   own start-up file does.

Keepers against a starved pull-up
   With heads and feet of the same strength, weaker keepers (L = 1 and 2 um) made the ring slower
   or stopped it, because the cross-coupled pair is what holds the two halves in opposite phase.
   The keepers are minimum devices at L = 0.3 um returned to the half's own head and foot.

Falling edge slower than rising
   With head and foot units sized in the same ratio to their reference diodes, falls were 1.4 to
   1.9 times slower than rises, because the foot sits at 0.2 to 0.4 V with less drain voltage
   than its diode. The foot unit is 1.55 um against a 5 um diode and the head unit 2.7 um against
   12.5 um. The ring bench gives a worst ratio of 1.197 over every band and VCTRL point at tt, and
   1.12 at 625 MHz (290 and 258 ps).

Gain outside 140 to 300 MHz/V (open)
   The ring bench gives 330 MHz/V at 625 MHz at tt (band 1, 0.70 V), 130 at ss_hot (band 2,
   0.94 V) and 588 at ff_cold (band 0, 0.68 V). The converter's share rises with the ring's
   current-to-frequency slope at ff_cold and falls with it at ss_hot, and the pair is steepest
   below VMID, where its two drains sit at different voltages. The band overlap (at least 7.1 %)
   and the range hold at every corner.

Reference edges sharper than the ring's
   With REFP and REFN from refbuf's large drivers at the mux inputs, the stage-0 edge followed a
   much sharper input at injection than from R7, and the detector's tap of REFP ran through a
   sharper edge than PH7's chain from R7. In the first closed loop on the symmetric ring (tt,
   before the replica) REFP trailed R7 by 78 ps at the muxes at beta 0, and DJ at beta 1/2 was
   41.6 ps (loop run B). REFP and REFN now drive a replica ring stage on the ring's bias and band, whose output
   REFT is the mux's reference input and the detector's tap. REFT then trailed R7 by 44.8 ps
   (loop run C at tt, DJ 47.2 ps).

Mux load moved with the selects
   Each stage-0 quarter loaded the input it had selected with its driver's gates and left the
   other with an off gate, so at beta 0 R7 carried four sets of driver gates and REFT none, and at
   beta 1/2 R7 lost two sets in every select window, which moved the ring's period every fourth
   cycle. Each quarter now has a dummy mux with the opposite selects into a copy of the driver's
   gates, so R7, R3, REFT and REFTB each drive one set per quarter whatever beta and SEL are. At
   beta 0 REFT then lay -11.8 ps from R7 at tt and -1.0 ps at ss_hot, and DJ at beta 1/2 was 25.4
   and 18.3 ps (loop run D, segments not yet settled).

Ring frequency read before the head bias settles
   Each ring bench point starts from a static operating point, and PB, the gate node of every
   head, settles with a time constant near 15 ns once the ring runs, while the bench reads four
   periods between about 3 and 10 ns. At ss_hot, band 2 and VMID it reads 612.5 MHz against
   603.4 MHz after 60 ns (+1.5 %). The band-hold runs use their own supply's operating point and
   the sweep's step, so they repeat the sweep exactly. The sweep's own +1.5 % is not fixed (open).
   The model's fit reads each point's first seven periods as P + A r^n and keeps P.

Ring drifts 23 to 33 % at a fixed band and VMID (open)
   With the band-hold part of the ring bench (`signoff sim signoff/trellisclock.toml ring`,
   schematic), band 1 at tt runs at 573.2 MHz at -40 C and 1.71 V and at 704.4 MHz at 125 C and
   1.89 V, while IBRG holds within 0.45 %. Temperature gives +17 % at 1.71 V and supply +12 % at
   -40 C, so the frequency at VMID is not set by the starving current alone. A band picked at one
   extreme then needs 0.11 to 2.57 V at the other, and band_hold reads -836 mV at tt and -1371 mV at
   ss_hot. Not fixed.

Search cannot pick a band at ff_cold
   Band 0 runs at about 690 to 696 MHz at VMID at ff_cold, 7 counts over the target against the
   logic's reach of 5, so the search set cal_fail there although band 0 reaches 625 MHz at 0.70 V.
   The search now acquires the band it picks however far its count lies (see "A count cannot
   judge the reach" under Logic), and the ring bench picks bands by the same rule.

Phase buffers loaded unevenly
   The divider's clock inputs put 8 um of gate on PH5, 5 um on PH3, 4 um on PH0 and 3.5 um on PH7
   and nothing on the other four phases, so those four buffers ran 13 to 20 ps slower and spaced
   the phases 22.5 ps unevenly at tt, while the ring nodes were even within 0.3 ps (scratch core
   runs with VCTRL held and injection off). A phload dummy on every phase now gives each buffer the
   load of the CK input, and the detector's tap in refbuf carries PH7's dummy, so the tap still
   matches the feedback path. In the same scratch runs the free-running spacing fell from 18.0,
   24.9 and 19.6 ps to 4.0, 2.6 and 5.6 ps at tt, ss_hot and ff_cold.

Stage 0 is not slower
   Stage 0 was thought slower than the others by one mux delay. ring_stage already passes its
   input through a transmission gate that is always on, with the same off gate beside it, so every
   stage has one mux delay and the same input load. With the reference held low the stages agree
   within 0.3 ps at tt, ss_hot and ff_cold.

Replica on the ring's bias lines
   The reference replica stage switched on the ring's NB and PB lines once a reference cycle and
   kicked every stage through its starving devices' gates, so PH0's periods repeated with 10.7 to
   12 ps pk-pk at beta 0 (run E, and a forced-VCTRL run of the core at tt). On a mirrored copy of
   NB and PB with 1 pF each, the same pattern is about 2 ps at all three corners.

One replica stage was not enough
   Driven by the sharp REFP and REFN, a single replica stage gave REFT a steeper edge (7.5 against
   6.3 V/ns) and a different REFT to REFTB skew than R7 to R3, so the injection was neutral only
   with REFT 43 ps ahead of R7 at tt. The loop then ran the ring 0.35 % fast and DJ reached 28 ps.
   A second replica stage that sees ring edges puts the neutral point within 1 ps of R7 = REFT at
   tt (`python3 benches/injlock.py --corner tt`, schematic).

Tap trimmed to the neutral point
   With REFT matched, the pump's null still sat 16 ps from the injection's neutral point at tt,
   about 9 ps from a tap chain faster than R7 to FB and 7 ps from the pump's null with FB early.
   9 fF more on the tap pad centres it at tt. Gate delay and the neutral point scale differently
   over corners, so injlock reads +14 ps at ss_hot and -23 ps at ff_cold, with DJ at the beta 1/2
   operating point of 1.6, 7.0 and 12.7 ps at tt, ss_hot and ff_cold (before the phase loads).

Feedback clocked from the user's PH7
   The divider's feedback gate took its clock from the output port PH7, and the detector's tap
   matched it with a 33 fF MIM pad of which 9 fF was trim. Any user load on PH7 other than the
   bench's 20 fF moved the offset by about 1.7 ps a fF, and a MIM tracks the corners unlike a
   gate. Every phase buffer now has a second output stage on its MID node (0.5 and 1.25 um). R7's
   (phbuf_fb) drives CKW, the feedback gate's clock, and the other seven drive a copy of CKW's 3.5
   um of gate, so every phase still sees the same load. The tap in refbuf copies phbuf_fb: its
   feedback stage drives the copies of the divider's gates on CKW and CKW's 4 fF of estimated
   wire, and its output stage a phase's 8 um of gate. The MIM pad is gone. With 10 fF more on PH7
   the offset moves from -10.12 to -10.66 ps at tt, from -4.37 to -4.27 ps at ss_hot and from
   +6.34 to +6.13 ps at ff_cold (`python3 benches/pfdcp.py --corner CORNER --ph7-extra-ff 0` and
   `10`, schematic, the netlist with the trim below).

Phase loads unequal
   PH3 and PH5 carried 9 um of gate, the divider's clock input and a dummy, and the other phases
   8 um. PH5's dummy is gone and PH3's is 0.5 and 0.5 um, so every phase carries 8 um, and PH7,
   whose buffer no longer clocks the divider, takes the 4 and 4 um dummy of the phases without a
   divider input. The phases bench reads a largest spacing error of 4.00 ps at tt, against 4.53
   ps before (`signoff sim signoff/trellisclock.toml phases --corner tt --samples 0`, schematic,
   before the trim).

Replica nodes without wire load
   R2, R3 and R6 carry 3 fF of estimated wire in trellis_core, while the replica stages' REFU,
   REFUB and REFTB carried none, about 8 ps of one stage at tt. ring.spice now gives them 3 fF
   each, removed once the ring is drawn with the rest.

Offset read at the null without injection
   The offset bench read the offset at the pump's null without injection, while every row holds
   at beta 1/2, and injection moves the null: in the injected cycles the pump's charge puts it
   later. The measuring run now has two cycles at beta 1/2 straight after the null's cycles, where
   the ring still sits at the null, and takes their null along the pump's line from their own
   charge (null_shift_half_ps). Placed after the other events instead, they landed 36 ps from the
   null at ss_hot, and the shift read 9.59 and 6.06 ps in two runs that differed only by 10 fF on
   PH7.

   The offset is then read from that null, and with beta 1/2's own response: every run now
   realigns at beta 1/2 on both sides of the null as well as at beta 1. Beta 1's response, which
   the first definition used, has another neutral point, since the injection is not linear in
   beta (see "Injection gain above beta"): before the trim, at tt, beta 1 gave +3.84 ps and beta
   1/2 +13.3 ps from the same null, and a loop run at tt on that netlist settled where its own
   charge probes put the offset at +13.16 ps, with DJ of 7.98 ps against 0.60 times 13.3 (`signoff
   sim signoff/trellisclock.toml loop --corner tt`, schematic). Beta 1's offset from the same null
   (offset_beta1_ps) and the offset without injection (offset_no_injection_ps) stay printed.
   With the trim, beta_eff at 1/2 times the offset predicts DJ of 5.3, 2.4 and 3.9 ps at tt,
   ss_hot and ff_cold, and the loop bench reads 5.35, 3.00 and 4.97 ps, its charge probes the
   offset at -15.0, -11.1 and +3.4 ps (sign-off run of 2a798ca, schematic).

   Against a known answer, `make known-answer` plants two inverters and 10 fF in the tap: an
   88.28 ps later REF_PFD moved the offset by -87.54 ps and the null by -86.32 ps (two offset
   runs at tt, schematic, on the beta 1 reading before the trim).

Tap trimmed with gates
   After the repairs, without a trim, the offset read +9.57, +17.78 and +21.78 ps at tt, ss_hot
   and ff_cold. A trim of 1 and 1.25 um of gate on the tap's output, gates as the load it trims,
   brings it to -10.12, -4.37 and +6.34 ps, with beta 1's offset at -16.98, -10.58 and -7.97 ps,
   the offset without injection at -25.43, -18.50 and -13.80 ps and the null's shift at beta 1/2
   +8.45, +7.92 and +5.83 ps (offset bench at each corner, schematic). A first trim of 2 and 2.5
   um moved the offset by 37, 43 and 30 ps.

Charge pump and bias
--------------------

These figures come from benches/cp.sp and benches/bias.sp, run with plain ngspice and the corner
headers of sizing/kit.py at tt, ss_hot and ff_cold, and from `python3 sizing/cp.py --check`.

bias's multi-unit devices shared one mismatch draw
   Nine device lines in netlist/bias.spice had m=N without mult=N, so the kit drew one mismatch
   value for their N units. They now carry mult=N, as the kit's symbols write it. The nominal
   figures do not move: one nfet of 2/2 um at m=2 reads 13.78 uA with and without mult=2 (scratch
   deck, tt), and the pd and restart decks read 0.028 uA and 107.73 ns at tt as before (netlist
   after this change, schematic). Only the mismatch samples change; the other blocks' m=N lines
   follow with the matching work.

The other blocks' multi-unit devices shared one draw too
   Seventy-four more lines had m=N without mult=N: 17 in netlist/cp.spice, 54 in
   netlist/ring.spice, the two dummy loads in netlist/refbuf.spice and C1 in netlist/lpf.spice.
   They now carry mult=N, and the filter C1 fault's patch follows the C1 line. In the kit's
   models mult appears only in the mismatch terms, which MC_MM_SWITCH turns off outside the
   samples. The clean-clone CI run of 6240d3c gives the same nominal figures as that of 556c0a1:
   the ring bench's figures and the phases bench's 3.952, 3.772 and 6.298 ps match to the last
   digit. Over the 20 tt samples the offset at beta 1/2 reads -80.6 to +61.0 ps, a 3 sigma band
   of -112.3 to +106.5 ps with sigma 36.5 ps, against -116.1 to +112.0 ps and 38.0 ps before. The
   16 tt phases samples read 23.1 to 88.8 ps, a 3 sigma band of -1.1 to 94.0 ps, against 0.1 to
   99.0 ps. Both rows stay open.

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
   In HOLD the first buffer sensed the idle node, so VCTRL sat above VMID by the hold switch's
   drop. The second pump switches C1 straight across R1 under HOLD, and with C1 on the buffer's
   output it rang (82 mV, 280 ns) and, at ss, -40 C and 1.71 V, its nmos switches lost drive to
   the body effect. The buffer now always senses IDLE, the switches are lvt pmos, the Miller
   capacitor is 3 pF, the tail 40 uA and the output stage 200 uA.

C1 reaches VMID through R1
   C1 charged through R1 with a time constant of 213 ns at tt and about 300 ns at ss_hot, so HOLD
   needed 0.5 to 1.0 us. A transmission gate across R1 under HOLD brings both VCTRL and C1 within
   10 mV of VMID in at most 171 ns at tt, ss_hot, ff_cold and the two crossings (cp bench).

VMID from a divider of VDD
   A divider of VDD put VMID at 0.945 V at 1.89 V, leaving 0.255 V of window above it. VMID is now
   one IBCP unit through 83 kohm of res_high_po, and IBCP is the bias block's pump mix, whose
   current times a res_high_po is flat. VMID lies within 7.5 mV of 0.85 V at each corner's own
   supply, but moves by up to 24 mV from 1.71 to 1.89 V at ss, because the pump mix follows the
   supply by 0.8 % over 90 mV (open).

VMID moved by VCTRL's steps through IBCP
   The idle buffer's tail (xmbt) and output device (xmbp, 20 units) hung on IBCP, beside VMID's
   source xmpv. When VCTRL moves, IDLE follows it, and the charge coupled through xmbp's gate-drain
   capacitance moved IBCP by up to 0.8 mV, VMID's 10 uA with it, and VMID by -3.7 mV 40 ns after a
   190 mV step (0.60 to 0.79 V at tt), back within about 250 ns. The ring's converter is referred
   to VMID, so the ring lost 0.1 % over that time (639.03 to 638.36 MHz), and a step down mirrored
   it. The path was found in a scratch deck of the bias, pump, filter and ring bias alone, with
   ideal sources: an ideal gate for xmpv removed the dip; ideal gates for every mirror on IBCP but
   xmpr and xmbp, and an ideal current in place of the bias block, each left the kick on IBCP. Fix:
   xmbt and xmbp take a gate line of their own, one reference unit with its cascode (xmbr, xmbrc)
   fed by a copy of the pump's nmos line (xmnb, xmnbc). In the same deck IBCP then stays within
   0.01 mV, and VMID rises 0.7 mV at the step (the converter's gate capacitance) and is back within
   0.1 mV in 100 ns (scratch runs, schematic). A 2 pF capacitor on the new line changed nothing in
   the cp bench and was left out. Cost, from the cp bench (signoff sim at tt, ss_hot and ff_cold,
   schematic): the pump draws 10 uA more (cp_power_mw 0.632 to 0.651 at tt); HOLD settles in 145
   against 131 ns at ss_hot, with C1 3.5 against 1.4 mV from VMID after 200 ns; and VCTRL now
   passes below VMID by 5 to 8 mV when HOLD brings it down from 1.2 V (hold_undershoot_mv), where
   VMID had moved down with it before. Each added device also moves the draws of every mismatch
   sample, so the tt samples after this change are other samples than those before it.

Beta-multiplier current followed temperature
   The first bias gave IBRG of 0.83 to 1.22 times its 27 C value from -40 to 125 C. The bias now
   adds a weak-inversion beta multiplier (5.4 uA, rising with temperature) and a Vgs over R core
   (10.5 uA, falling) in two mixes: 44 % of the first for the ring, whose current is then flat
   within 0.45 % over temperature and 1.06 % over supply at every process, and 36 % for the pump,
   whose current times a res_high_po is flat. The monitors take one unit of the pump mix, which
   holds vcmon's thresholds within 0.545 to 0.559 V and 1.139 to 1.167 V.

Start-up latch of the Vgs over R core
   At ss, -40 C and 1.71 V the core settled at 44 uA with the kick still on, because the kick held
   the sensed node below the sensor's threshold. The sensor now watches the node that rises only
   when the core conducts.

Mirrors in triode over supply
   With regular pmos mirrors (|Vth| about 1 V) core B's copy ran in triode and moved 14 % over
   supply, and plain nmos sinks let IBMON move 4 %. lvt pmos mirrors and outputs with an lvt
   cascode on the same gate bring both under 1.1 %.

Ringing in current probes
   With trap, the bias deck's zero-volt probes wandered by 1.5 % in steady state while every node
   voltage was constant. The bias deck uses gear.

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

Select window closed after the opposite edge
   SEL was PH5 AND EN. In lock it reached the mux select nodes 90 to 117 ps late and closed 110
   to 150 ps after R3 rose and R7 fell at the mux inputs, so the switched quarters held the old
   levels against the advanced edge and the keepers pulled it back half a period later (231 ps
   of DJ at tt in the first loop). The window is now PH3 AND ENS: PH3 is two stages ahead of the
   injected PH7 edge, which centres the window on it once the 0.4 ns of buffer, gate and select
   delay is added. A scratch run of the whole core at tt (band 0, VCTRL 1.0 V, beta 1/2, ring at
   586 MHz) gave 431 ps from S0 rising to the injected edge and 468 ps from S0 falling to the next
   opposite edge at the mux inputs.

Select enable held for two windows at 1.4 GHz
   ENS first sampled PRE on the CKW rise, only 90 degrees after PRE moves. At 1.4 GHz the divider
   deck counted 20 SEL pulses in 64 cycles at tt, because ENS caught PRE late and stayed high
   for two windows. ENS now samples on the CKE (PH0) rise, 135 degrees after PRE moves and 135
   degrees before CKS rises. The deck then counts 16 at tt and ff_cold, and still 20 at ss_hot,
   where the ring tops out at 859 MHz (open at 1.4 GHz and ss_hot only).

Divider at the ring's highest frequency (RV-22)
   The divider deck clocked the divider at 1.4 GHz, while band 7 reaches about 1.5 GHz at ff_cold,
   and a divider that drops edges there would let the pump run VCTRL to its rail. The deck now
   also runs the ring at its fastest (band 7, VCTRL held at the supply, with its bias, the pump
   for VMID, the eight phase buffers and their loads) and a divider of its own on it, then parks
   that ring with its PD and steps the sources' frequency up from the ring's in 25 % steps until
   the divider no longer gives its FB and DIV8 edge counts. Above 1.2 V the converter has run out
   of current, so the ring at the supply runs barely faster than at 1.2 V: 1121, 855 and 1511 MHz
   at tt, ss_hot and ff_cold, against 1117, 852 and 1503 MHz at 1.2 V in the ring bench. The
   divider counts at every step up to 1681 MHz at tt, where it first fails at 1962 MHz, and up to
   the last step, twice the ring's frequency, at ss_hot (1710 MHz) and ff_cold (3022 MHz), so its
   margin over the ring reads 50, 100 and 100 %. The divider on the ring itself gives one FB edge
   every four ring periods at every corner. No clamp of VCTRL is needed. (div bench, `signoff sim
   signoff/trellisclock.toml div --corner
   CORNER`, schematic, netlist of c0b90a2.)

Pump held off while the reference is missing
   REFOK now switches a foot under the detector's reset NOR and a small pull-up on its output, so
   the pump stays off while the reference is missing. A NAND in the reset driver lengthened the
   reset pulse by 15 ps at tt. The NOR foot costs 2 to 4 ps at every corner and moves the net
   charge against skew by under 0.02 fC (scratch detector decks). VCTRL moved 0.044 mV over 137 ns
   while held (`make refstop`, tt).

Pump charge before REFOK falls
   The first FB edge after the last reference edge fires DN, which stays on for 13.4 ns until
   refmon trips. That moves VCTRL down 25 to 27 mV, so the ring runs at 609.5 MHz on average in the
   gap and drifts several ns over 300 ns, and relock always starts with a phase step. Only a
   shorter refmon timeout would reduce this, and its margin over one reference period at ff_cold
   limits that.

False lock at beta 1 with the injection held
   With INJ held at beta 1 through the reference's return, the injection locked the ring 2.41 ns
   off the reference while the pump ran VCTRL to 1.73 V. The logic's watchdog drops INJ when
   REFOK falls and the sequencer relocks at beta 0, so the refstop bench drops INJ in the gap as
   the logic does, and relock takes 0.53 to 0.56 us. With INJ held at beta 1/2 the loop relocks in
   0.82 us.

Offset bench phase fit disturbed by the reference
   The reference's edges reach the ring's bias through the replica stage, and the R7 periods
   alternate between 1587 and 1614 ps at tt. A fit with one offset per edge type then left 5 ps
   rms. The fit now keeps one offset per edge type and ring cycle within the reference cycle,
   which leaves 0.3 to 1.5 ps.

Offset bench settling read from a disturbed run
   With the reference running, the settling after the kick fitted no exponential, and the
   secant for 625 MHz missed by up to 2,500 ppm. The first run now has no reference until its
   last 3.5 ns and settles as one exponential (5.4 ns at tt, 8.9 ns at ss_hot, 3.0 ns at
   ff_cold), which leaves the measuring runs within 130 to 630 ppm of 625 MHz at the corners.

Offset bench cycles planned without the last run's steps
   Each run's reference edges were planned from the previous run's last enabled R7 rise, so the
   steps of events after it moved every planned cycle by up to 50 ps. The plan now carries that
   rise by the fitted phase of the last segment and starts from the fitted period at the end.

Offset bench period lost to the slots
   With one offset per slot and every segment one reference cycle long, the period and the steps
   cannot be told apart and the fit is singular. A run of events starts with two cycles without
   injection.

Second realignment on the first one's side
   The second event of a run follows a step that is not known when it is planned (1.4 times the
   misalignment plus the offset), and on one tt sample both events landed 26 ps before the null.
   The bench then runs one more realignment on the other side, placed first in its own run.

Pump charge bent at ff_cold
   At ff_cold the charge over the three null cycles bends (6.2 ps of pump current off their
   line), which moved the null by 2.5 ps. The null now comes from the pair of cycles of
   opposite charge, and the line gives only the pump current.

Detector null moved by injection
   In cycles with injection at beta 1, REF_PFD comes about 9 ps earlier and the charge gives a
   null 6 ps (ss_hot) to 20 ps (ff_cold) later than without injection (null_shift_injected_ps).
   The offset was measured at the null without injection, with the shift printed beside it; it is
   now read from the null at beta 1/2 (see "Offset read at the null without injection").

Injection gain above beta (open)
   The persistent step of one realignment at beta 1 is 1.26 (ss_hot) to 1.62 (ff_cold) times the
   misalignment, 1.41 at tt, and holds over five reference cycles after the window, so it is not
   the transient advance. beta_eff at tt is 0.40, 0.78, 1.14 and 1.41 for beta 1/4 to 1.

Offset spread under mismatch (open)
   Three tt samples give +40.2, -57.2 and -2.0 ps. REFT minus R7 at the detector's null moves
   with them (+15.9, -69.7 and -36.3 ps against -12.7 nominal), so most of the spread lies
   between the detector's tap and the feedback path, not in the injection.

Offset spread by block (open)
   `make breakdown` (benches/breakdown.py) gives every transistor mult = 1e12 outside the group
   under test, which leaves its size and removes its mismatch draw in the kit's model, and runs
   the offset bench on the same eight tt seeds for each group, so the groups split the same
   samples. With no device mismatched it reads -11.73 ps against -10.12 ps from the corner run,
   the difference of the kit's mismatch library from its tt section. On the repaired netlist
   with the trim (offset at beta 1/2, schematic, eight samples each):

   ==========================================================  =========  =========  ==============
   mismatched                                                  mean (ps)  sigma (ps) null shift
                                                                                     sigma (ps)
   ==========================================================  =========  =========  ==============
   every device                                                -19.54     36.94      1.26
   the tap, the phase buffers and the divider's feedback gate  -18.44     24.77      0.79
   the pump with its buffer                                    -13.07     11.95      0.77
   the detector                                                -10.34      6.40      0.93
   the replica stages and the ring's bias                      -15.60      4.56      1.23
   ==========================================================  =========  =========  ==============

   The four groups add to 28.7 ps in quadrature, so about 23 ps lies in the rest: the ring's own
   stages, refbuf's input stage and drivers, the divider's flops and the bias. The null's shift
   under injection hardly moves with mismatch (0.8 to 1.3 ps). The tap and feedback group is the
   largest, and the rest needs its own split.

   The tap group split on the first four seeds (`python3 benches/breakdown.py --groups
   tap_first,tap_second,fb_gate --samples 4`, schematic): the first stages of R7's buffer and of
   the tap alone, four transistors at 0.42 and 0.84 um, read -34.15, -17.84, -44.28 and -32.22 ps,
   6 to 33 ps from the nominal -11.73 ps and within 5 ps of the whole group's -38.86, -14.42,
   -48.56 and -33.74 ps. The feedback stages read -12.48, -6.33, -15.84 and -11.40 ps and the
   divider's feedback gate with the tap's copy of it -18.76, -13.33, -13.52 and -12.86 ps. Those
   first stages take the ring's slow edges and now drive two output stages, 7 um of gate; larger
   first stages in every phase buffer, the tap and the ring's dummy buffer inputs, so that the
   ring nodes stay equally loaded, are the next attempt.

   First attempt, in a scratch copy of the netlist (not in netlist/): the first stage of every
   phase buffer, of R7's buffer and of the tap, and the ring's three dummy buffer inputs, at 0.84
   and 1.68 um instead of 0.42 and 0.84 um. On the same eight tt seeds the offset reads -25.48,
   -4.35, -37.33, -22.45, -33.08, +5.34, -23.82 and +35.06 ps, sigma 24.1 ps against 36.9 ps,
   about a nominal -14.39 ps (`python3 benches/pfdcp.py --corner tt --seed N --netlist-dir`,
   schematic). The 3 sigma band, about -86 to +59 ps, still misses +-30 ps; the ring's tuning, the
   corners and the phases were not run on it.

Select fall margin short at ss_hot
   In the sign-off run of the netlist with the phase loads and the second replica stage, the
   offset bench read the select's fall margin as 73 ps at ss_hot, and one mismatch sample at tt
   read 3 ps. Edge by edge at ss_hot, the select closed through the select gate's single 2 um
   pmos on CKS and a minimum NAND in ring_select, 37 ps and 28 ps slower than it opened, and after
   an advancing realignment R7 fell only 703 ps after its rise. The CKS pmos is now 4 um (PH3's
   dummy load gives up the same gate width), and ring_select's SEL pmos, stack and S pull-down
   are 1.26 um, so both edges of S agree within 10 ps. The offset bench (runs J, `signoff sim
   signoff/trellisclock.toml pfdcp --corner C --samples 0`) now reads rise and fall margins of
   356/273, 205/180 and 456/327 ps at tt, ss_hot and ff_cold, Delta -20.5, -26.8 and -9.6 ps, and
   the tt sample that read 3 ps reads 108 ps in a scratch run (145 ps is the smallest of the
   20 samples in the sign-off run of 70d3e19). A close within about 120 ps of the next opposite
   edge had cut the realignment step: at ss_hot beta_eff at beta 1 reads 0.94, 1.19 and 1.32 for
   fall margins of 20, 73 and 180 ps (scratch netlists), so the lower beta_eff of the old netlist
   was the late close, not a better injection.

Offset bench exits on the planted inverter
   With the feedback inverter planted, FB rises on R7's fall 1139 ps after the enabled rise, so
   in every injected cycle it carried that cycle's step and the stray check, which expected FB a
   fixed delay after the unstepped R7 rise, flagged exactly the injected cycles. The 1940 ps
   printed then was a line through realignments whose REFT edge missed the select window. The
   bench now finds in its settling run which R7 edge FB follows, predicts that edge with the
   injected cycle's step, drops realignments whose REFT edge misses the window, and where fewer
   than two are left realigns about the point where REFT meets the R7 rise. Under the planted
   inverter it reads Delta of +820, +805 and +828 ps at tt, ss_hot and ff_cold and exits 0, so the
   row fails with a value; without it the figures are unchanged to the printed digit.

Monitor cells
-------------

The figures come from benches/lockdet.sp, benches/vcmon.sp and benches/refmon.sp
(`signoff sim signoff/trellisclock.toml BENCH --corner CORNER`, schematic) and from their runs
with the behavioural models of the same ports.

vcmon thresholds tracked temperature
   With IBMON from a plain beta multiplier, IBMON times res_high_po was 0.354, 0.458 and 0.600 V
   at -40, 27 and 125 C (tt), and the trips moved by +21 % at ss_hot and -13 % at ff_cold. IBMON
   now comes from the bias block's pump mix.

vcmon offset moved with temperature
   A single-stage comparator followed by an inverter tripped where the inverter's threshold met
   the mirror-load output, and the low trip moved by 13 mV at 125 C. The second stage is now a copy
   of the mirror load against a matched current, so it switches where the pair balances.

vcmon trip read late
   At 90 uV/ns the trips lagged by up to 6 mV and showed 11 mV of false hysteresis. The deck ramps
   at 18 uV/ns.

lockdet window too wide
   Four inverter stages gave a window of 159 ps at tt, because the sampler adds about 28 ps to the
   chain's delay. Two stages give 106 ps (82 ps at ff_cold, 138 ps at ss_hot).

lockdet deck too slow
   2.5 ps skew steps over 196 cycles took 160 CPU seconds a corner. 4 ps steps over 114 cycles
   take 45 s, with a threshold resolution of 2 ps.

Power-down
----------

These figures come from benches/pd.sp and benches/restart.sp (`signoff sim
signoff/trellisclock.toml pd --corner CORNER` and the same for restart, schematic, on the netlist of
bb30dda), and from the same pd deck run on the netlist before it.

PD stopped the bias and nothing else
   PD gated only the bias block. With PD high and REF_IN low the ring's heads and feet lost their
   current, but nothing held its nodes, which settled at 0.34 to 0.99 V (tt). The phase buffers,
   the tap and the divider's clocks then sat near mid-rail in crowbar, refbuf still followed
   REF_IN, and with IBMON at zero REFOK, VLOW and VHIGH were set by leakage. The core drew 137.8,
   26.3 and 134.8 uA at tt, ss_hot and ff_cold, with a block output up to 890 mV from its nearer
   rail (pd deck on the netlist of be75533).
   Fix, block by block:

   * ring: an inverter makes PDB, NB and NBR are pulled to VSS and PB and PBR to VDD, so every
     head and foot is off, and each stage parks OUTA high and OUTB low through a minimum switch.
     That pattern is a snapshot of the running wave (R0 to R3 low, R4 to R7 high), so the ring
     leaves power-down in its own mode. Each node carries one nfet and one pfet drain, the unused
     one gated off, so the eight nodes and the replica nodes keep equal loads;
   * refbuf: the input stage is a nor with PD, its pmos stack twice as wide so the edge keeps its
     speed, so X sits low and REFP high, REFN low, REF_LOG high (REF_LOG has since left this
     gate; see "The logic's clock stopped by power-down" below). The replica stages park in the
     same pattern, which is the one REFP and REFN would drive;
   * bias: IBCP, IBRG and IBMON are pulled to VDD, so every pmos mirror they feed is off rather
     than left to leakage;
   * refmon: the timing capacitor is held full, so REFOK is low and stays low after power-down
     until the first reference edge empties it;
   * vcmon: both flags are held low;
   * div: the flops are dynamic, and with the clocks parked their latch nodes float, so PD joins
     RSTB in an internal reset;
   * lockdet: REF_PFD sits high and FB low in power-down, which leaves four nodes of its flops
     floating (two of them crowbarred 7.4 uA at ff_cold). Each is pulled low where nothing drives
     it, with a matching dummy drain on the other sampler so that tau stays even (110 and 110 ps at
     tt, lockdet deck);
   * cp: the cascode keeper xmnk drew 8.5 uA at ff_cold whatever IBCP did. Its gate is now PDB.

   After the fix the core drew 0.028, 0.533 and 0.0064 uA at tt, ss_hot and ff_cold, and every
   output lay within 0.025 mV of a rail. Leaving power-down, PH0 made its fourth rise 149.5, 239.9
   and 107.8 ns after PD fell (netlist of bb30dda). The pump being off, VCTRL in power-down is set
   by leakage (0.897, 0.049 and 0.945 V). The start-up sequence holds VCTRL at VMID under HOLD
   from the bias wait on, so it does not bear on lock.

The converter's tails on in power-down
   The tails' new reference (xtn under xreplica) left TN without a diode: with xpt off and VMID at
   zero in power-down, xpt's leakage lifted TN and turned the tails and the timer's sink on, and
   the core drew 4.47 uA at ff_cold (pd deck). xzt now holds TN low with PD; the core draws
   0.0064 uA there again.

refbuf's input held high in power-down
   With PD high, REF_IN low and X held only by xnis, a minimum nfet, the pd deck's operating point
   at tt once came out with X near 0.7 V, REF_LOG at 1.1 V and 435 uA, after an unrelated device
   was added elsewhere. A scratch run of the core at tt that enters power-down from a running
   loop with REF_IN low (not kept) showed the cause: the weak cross pair's 2 um pfet holds T, and
   through the pass gate X, high against xnis, and X was still at 1.25 V 39 ns after PD rose. xnis
   is now 2 um; in the same run X falls to 9 uV and REF_LOG rises to the rail. The pd deck itself
   starts from the operating point in power-down, so it does not enter power-down from a running
   core; that case stays a scratch run (signoff/pending, pd-entry).

   With both fixes and the tails changed, the core draws 0.028, 0.533 and 0.0064 uA at tt, ss_hot
   and ff_cold, every output lies within 0.025 mV of a rail, and PH0 makes its fourth rise 107.7,
   179.3 and 75.4 ns after PD falls, at 744, 445 and 1352 MHz (pd and restart decks, `signoff sim
   signoff/trellisclock.toml pd --corner CORNER` and the same for restart, schematic, netlist of
   c0b90a2). In a scratch run of the bias, the pump and ring_bias alone at ff_cold (not
   kept), NB stood at 0.77 V 80 ns after PD fell, against 0.29 V on the netlist of bb30dda, so the
   ring starts earlier than before.

Divider counts once as it leaves reset
   The restart runs show DIV8 rising about 0.5 ns after PD falls. PH5 is parked high, so the
   first flop is in its evaluate phase when its reset lets go, and its output falls with no clock
   edge. The decks hold RSTB high to show that PD alone defines the outputs. In the start-up
   sequence the logic holds RSTB low through the bias wait (rtl/sequencer.sv), while the ring
   starts, so the divider leaves reset with its clocks running and this count does not occur. It
   is left as it is.

The logic's clock stopped by power-down
   The logic is clocked by clk78, REF_LOG halved, and its sequencer holds PD high in OFF, the
   state it leaves reset in. refbuf made REF_LOG as the inverse of X, the nor of REF_IN and PD,
   so PD high held REF_LOG at VDD: the reset synchroniser never saw the two clk78 edges it
   waits for, OFF never the one more it needs, and the core stayed in power-down. A write of
   enable 0 led to the same state, and with the register port in the clk78 domain enable 1 could
   not be written back. The logic bench missed it because its harness made REF_LOG from the
   model's reference whatever PD was, and the pd deck only asks that REF_LOG lie at a rail.

   The logic bench now runs trellis_core at tt with PD high and the reference running for five
   cycles (the logic's outputs in OFF, 50 ohm and 50 ps edges, the loop bench's loads), and its
   harness drives REF_LOG as the core does there in two cases that start from rst_n held low for
   0.9 us: cold_start_from_reset, and enable_off_on, which writes enable 0 and then enable 1. On
   the netlist and RTL of ee58fa4 the deck read REF_LOG at 1.798 to 1.801 V with no rise against
   5 of REF_IN, and both cases missed: PD never fell and lock never came (logic bench of
   ee58fa4).

   Fix: REF_LOG comes from two small inverters of its own on REF_IN, not gated by PD, which adds
   1.5 um of gate to the 30 um on REF_IN and takes 1.5 um off X. refmon's input inverter is now a
   nand with PDB, so the running REF_LOG makes no pulse in power-down and the held capacitor keeps
   REFOK low. The path through X to REFP, REFN and REF_PFD is gated as before. The logic keeps its
   one clk78 domain. On the netlist of b0579b8 REF_LOG rises 5 times against 5 rises of REF_IN
   with PD high, and both cases pass: PD falls 0.032 us after rst_n's release and lock at beta 1/2
   comes at 4.934 us; after enable 0 PD rises at 0.019 us, and after enable 1 it falls at 0.026 us
   and lock comes at 4.928 us (logic bench of b0579b8, tt fit). With the reference running the
   core draws 3.23 uA in power-down at tt (the same deck), near C V f for the 11 fF or so that
   REF_LOG's chain and load switch at 156.25 MHz (an estimate);
   the pd rows, with REF_IN low, read 0.028, 0.532 and 0.0064 uA and at most 0.024 mV from a rail
   at tt, ss_hot and ff_cold, and PH0 makes its fourth rise 107.7, 179.3 and 75.4 ns after PD
   falls, as before (pd and restart decks of b0579b8, schematic). REFOK falls 20.6, 29.0 and
   15.0 ns after the reference stops (refmon deck of b0579b8, schematic).

   The loop bench's model agreement at ff_cold moved with this change from 13.59 % to 21.14 %,
   against at most 20 (loop bench of b0579b8; a rerun on the netlist of ee58fa4 reads 13.59 %
   again). The move was the 32 ps time step's, not this change's: read at 7.9 ps against a run
   without the step, the two netlists' responses lie within 0.5 ps of each other at every cycle
   (see Model agreement read at the coarse time step).

Logic
-----

The figures come from the logic bench (`signoff sim signoff/trellisclock.toml logic`), which runs
the cocotb cases of tb/test_logic.py against the loop model under Icarus and the reset test
tb/reset_tb.sv. The model's fits there are the model bench's fits of this ring in model/params
(model); before they were committed, the provisional fits of the first ring.

Search started before HOLD had settled (RV-32 in part)
   With the fits refitted after the power-down change and the converter's tails (model/params of
   c0b90a2), six logic cases missed: the cold start on the ss_hot fit locked at 5.293 us, the
   residue case picked band 3 in all 16 phases instead of the 5 % band 2, both pinned cases picked
   band 4 instead of 3 and so saw no loss of lock, the -10 % drift case locked at 5.293 us, and
   the end-band case at ss_hot band 0 did not lock within 5 us. The ss_hot fit's HOLD time
   constant had grown from 74 to 80 ns and its power-down VCTRL fallen from 0.167 to 0.152 V. In a
   scratch copy with those four figures put back to the fit committed in bb30dda, made before the
   power-down change, five of the six passed (logic bench), so the search's first windows ran before VCTRL had reached VMID. HOLD_SETTLE_CYCLES is
   now 20 (0.256 us, 0.2 us in the plan's budget, taken from its margin): the logic bench misses
   only the end-band case, whose lock at ss_hot band 0 (VCTRL 0.574 V) comes at 5.344 us (open).
   With 24 cycles the residue case picked band 3 again, which is not understood yet. The model's
   cold start now locks at 4.934, 4.525 and 4.525 us at tt, ss_hot and ff_cold (a scratch cocotb
   run of cold_start_tt on each corner's fit.json from the model bench of c0b90a2; the logic bench
   reads 4.934 us at tt).

Register writes lost after reset
   The register block leaves reset two clk78 cycles after rst_n, so the first writes were lost and
   a case ran at ICP 1 and BETA 2 instead of its own settings. The bench waits 64 ns before writing
   and the ICP 0 case checks ICP.

False loss of lock on a beta step
   Stepping beta from 1/4 to 0 left the ring 0.5 % off for a moment, the detector error reached
   155 ps and the phase flags declared a loss. The window that holds a beta step and the next one
   do not judge the phase flags. The count, vcmon and the watchdog still apply.

Lock declared at the edge of the window
   After a vcmon loss, acquire at beta 0 could declare lock with VCTRL outside the window and lose
   it at the first beta step. Lock now also needs no vcmon flag lasting a whole window, and such a
   flag from the second window of acquire moves the search to the neighbour on the flagged side.

A count cannot judge the reach
   The search gave up when its nearest band lay more than 5 counts from 64, but the oscillator
   gain moves from 125 to 522 MHz/V over the corners, so a count cannot tell whether the control
   window reaches 625 MHz. It now acquires the band it picks. cal_fail is set when VLOW holds for
   a whole acquire window after the first at band 0, or VHIGH at band 7, and, as before, when
   acquisition fails after the neighbour band and a fresh search. On the fits in model/params the
   RTL locks in band 0 at ff_cold at 0.701 V, and with band 0 seven counts fast at 0.694 V
   (logic bench, model). On the RTL before the change the same cases ended in cal_fail at ff_cold
   and at both end bands at tt with targets inside the window. A target 25 mV outside the window
   sets cal_fail at 3.33 us on band 0 and 2.86 us on band 7.

A reference gap wrapped the search's count
   A count window is void when REFOK was low in any of its cycles or the watchdog's stall event
   fell in it, and a void window is repeated in search, check and acquire. The stall event is
   delayed one cycle so that it lands in the window whose count holds the edges that piled up
   during the stall. With the reference missing for 0.3, 1.0 and 1.5 us inside the band-4 window,
   the search picks band 1 once and locks at 5.53, 6.23 and 6.73 us (logic bench, model); before,
   the 1 us gap wrapped the count from about 304 to 48 and ended in cal_fail at band 4. A stall
   shorter than refmon's 20 ns is not seen.

Every loss after the first forced a search
   The count of losses was never cleared, so every loss after a first one went back to a band
   search under HOLD. Lock that holds for one window in ramp or run now clears it, and a second
   loss 2.5 us after a relock returns to acquire without HOLD and relocks in 1.91 us (logic bench,
   model). `locked` reaches the status register through two flops.

Beta dwell shorter than the loop's settling
   The one dwell of 0.41 us was shorter than the loop's settling after a beta step. Each code is
   now held until the model's detector error after the step into it has fallen to 1/e at ss_hot,
   the slowest corner: 0.37, 0.99, 1.97, 3.17 and 3.37 us for codes 0 to 4 (`python3
   benches/logic.py --settling` on model/params, model). A single dwell of 1.97 us would have
   put lock at beta 1/2 at about 5.7 us. Only the beta 1/4 dwell lies between lock at 3.73 us and
   beta 1/2, which came at 4.755 us at every corner, 0.245 us under its limit. On the fits with
   C2 halved the settling reads 0.40, 1.01, 1.95, 3.07 and 3.23 us, so the dwells are 32, 80, 153,
   240 and 253 clk78 cycles, and lock at beta 1/2 comes at 4.781 us at every corner, 0.219 us
   under its limit (logic bench and model bench, model).
   On the fits after the feedback-clock repairs and the offset read at beta 1/2 the settling
   reads 0.40, 1.12, 2.00, 3.09 and 3.21 us at ss_hot, the dwells are 32, 88, 157, 242 and 252
   cycles, and lock at beta 1/2 comes at 4.883, 4.474 and 4.883 us at tt, ss_hot and ff_cold
   (logic bench, model), 0.117 us under the limit at tt and ff_cold.

Cases built on the first ring's fit
   On the ss_hot fit of this ring two cases miss (logic bench, model). low_gain_icp0_phases pushes
   the search's band 5 % under 625 MHz and the next band 6 % over, which read 61 and 67 counts, a
   tie that the search gives to the upper band as it is built to. pinned_beta_one drifts the ring
   at beta 1, where beta_eff is 1.34 at ss_hot. Injection holds the detector within 20 ps while the
   ring runs 0.95 % slow and VCTRL stays under VHIGH, so lock is not lost within 24 us. The first
   needs a wider split in its construction, the second a figure that sees a frequency error which
   injection hides. Both stay in as listed misses. On the fits with C2 halved, low_gain_icp0_phases
   passes: all 16 of its starting phases pick the 5 % band (logic bench, model). Its two bands
   still sit 5 % under and 6 % over 625 MHz, so its pick rests on a count of one either way.
   On the fits after the feedback-clock repairs pinned_beta_one passes as well: VCTRL reaches
   VHIGH 19.7 us after the drift starts, and lock is lost 0.59 us later by vcmon's rule, with the
   ring 0.26 % slow (logic bench, model). The lock detector still does not see a frequency error
   that injection hides; only vcmon ends such a lock.

Ring edge emitted twice at beta above 1
   With beta_eff above 1 and the ring early at the reference, a realignment pulls the model's
   ring phase back behind the edge it has just emitted, and the model emitted that edge again, so
   the detector paired the wrong edges and the loop slipped. It showed at ff_cold once the offset
   there turned positive (+6.34 ps): `benches/logic.py --settling` found no settling at beta 3/4.
   The loop model now emits each edge once; tests/test_model_loop.py runs beta_eff of 1.15 and
   1.75 with a positive offset and counts one edge a ring period.

Model
-----

The figures come from the model bench (`signoff sim signoff/trellisclock.toml model --corner
CORNER`), `python3 -m model report --corner CORNER` and the tests in tests/test_model.py and
tests/test_model_loop.py (model). Notes written before the fit of this ring used the provisional
fit of the first ring.

Pump loop sees the edge before its correction
   The detector compares the reference with the R7 edge before the mux moves it, so the pump
   loop's low-frequency gain goes as 1/beta rather than as the held-phase 1/beta - 1/2, which halves
   the settling time constant at beta 1 against the held form. The model takes crossover, margin
   and settling from the detector's view, which matches its edge-by-edge loop within 2 % in the
   VCTRL step and 6 % in time constant. The held-phase form still gives the output jitter.

Charge kicks before the ring ran
   Started from the travelling-wave pattern, the tt ring oscillated only after about 46 ns, so the
   first kick run at 4 ns found no edges. The kick bench waits 60 ns.

Event grid on floating-point time
   The next vcmon tick, taken as floor(t / tick) + 1, landed on the present time when rounding left
   t just below a tick, and the loop stopped advancing. Ticks and reference edges come from
   integer counters.

Ring frequency in short runs
   A ring transient that starts from the operating point needs 15 to 30 cycles before its
   starving bias settles (about 3 pF of gates on the NB diode), so a frequency read a few cycles
   in is 1.5 to 2 % high. Band 0 at 0.5 V at tt reads 459.3 MHz in the ring bench but settles at
   450.2 MHz. The fit reads each point's first seven periods as P + A r^n and keeps P, which agrees
   within 0.2 % with a ring settled for 12 to 16 cycles.

First kicks read the settling creep
   The kicks' edge shifts included the period's slow creep, up to 14 ps against kick steps of 1 to
   3 ps in a synthetic test. The fit subtracts a decaying creep fitted before the first kick. At
   ss_hot the creep lasts longer than that fit covers, and three early kicks stay off.

Slow operating point of the ring deck
   The ring deck's operating point took about 2,300 Newton iterations. `.option rshunt=1e10`
   brings that down to about 400 with edge times unchanged to 1e-5, which cut the ff_cold model
   bench from 369 to 254 CPU s.

Sparse solver in the ring decks
   The ring, model and kick decks used ngspice's sparse solver. With KLU the model bench's tuning
   deck at tt takes 113 instead of 247 CPU s and the ring bench's sweep 268 instead of 346 CPU s,
   with every printed figure unchanged. ngspice 45 refuses .noise under KLU and the model bench
   then printed no random jitter, so the noise deck keeps the sparse solver.

Random jitter set by the starving bias
   Referred to VCTRL, the bias noise at tt is about 800 nV/sqrt(Hz) at 1 MHz and 540 nV/sqrt(Hz)
   at 10 MHz, and realignment at beta 1/2 does not suppress it above about 10 MHz, so the model
   bench's estimate was 9.96, 7.99 and 12.76 ps at tt, ss_hot and ff_cold (sign-off run). A .noise
   deck of NB with every device's part (the model's noise deck, ring nodes held) put 73 % of NB's
   noise from 1 to 78 MHz in IBRG (the bias block's ring mirror and ring-sum diode, and the IBRG
   diode), copied four times into NB, and most of the rest in the NB diode. The copies now see IBRG
   through 1 Mohm of res_high_po and 1 pF of MIM, a low-pass near 160 kHz that leaves DC alone, and
   the references and the converter run at twice the current at the same densities. Every pole
   from VCTRL to NB and PB lies at 32 MHz or above (PB's was 25 MHz at ss_hot). The model bench
   (`signoff sim signoff/trellisclock.toml model --corner CORNER` on a scratch copy) then gives
   4.17, 3.32 and 5.33 ps. The ring draws 0.21 mW more.

Filter start-up
   The 1 us filter alone would hold the ring back for about 7 us after PD. A switch shorts its
   resistor until a timer, discharged by a copy of the tail current once IBRG runs, runs out, and
   NB comes within 0.2 % by 233 ns after PD falls at every corner and crossing (scratch start-up
   decks), inside the sequencer's 307 ns bias wait. A first timer on the filtered line moved that
   line by 0.8 mV when it saturated, and a first detector on IBRG's voltage never reset at ss and
   -40 C, where IBRG idles at 0.63 V.

Kit model at long channel
   An nfet_01v8 of 0.42/20 um draws 449 uA at ss and 125 C in the kit's model, so the timer's
   sink is two 0.42/10 um devices in series, which draw 1.5 uA there.

Ring bench reads before the bias settles (open)
   The ring bench reads each point 1.5 ns and four cycles after the operating point, before the
   starving bias has settled. On the netlist before the filter it read band 1 at VMID 1.2 % high
   and band 0 at 1.2 V with an edge ratio of 1.200 against 1.231 settled (125 to 250 ns scratch
   runs, 1.231 also on a first version of the filtered netlist), so the ring_edges row was met
   only by the early read. With the doubled references the bias settles differently, and the
   bench reads 1.225, 1.203 and 1.205 at tt, ss_hot and ff_cold (ring runs L, `signoff sim
   signoff/trellisclock.toml ring --corner CORNER` on the filtered netlist). Reading every point
   after the bias settles costs about 4 CPU minutes a corner, and is the next attempt.

A pump-current fault moves no model row
   A pump mirror with a quarter of its current still gives 51.7 degrees and a lock time of
   4.58 us, so it cannot serve as the model-row fault. C1 with a fifth of its units (4 pF) drops
   the phase margin at beta 0 to 29 degrees, and that is the planted fault.

Offset and injection gain from the first ring
   The model took delta and beta_eff from the first ring's provisional figures (-87.7, -11.1 and
   -117.2 ps) while the offset bench of this ring read -20.7, -26.3 and -6.8 ps. The model bench
   now runs the offset bench's measurement in its own folder and uses its offset as delta and its
   injection gains as beta_eff: -21.07, -24.94 and -5.45 ps, and beta_eff 0.285, 0.590, 0.962 and
   1.434 at tt, 0.209, 0.512, 0.893 and 1.343 at ss_hot, 0.391, 0.786, 1.165 and 1.666 at ff_cold
   (model bench at each corner, schematic). The realignment pole is modelled as beta (1 + s
   tau_r) with tau_r = T / abs(ln abs(1 - beta)), since beta_eff above 1 put the earlier form's pole
   in the right half-plane. The fit of each corner is committed in model/params, and the model
   bench prints how far its new fit lies from it (0 % and 0 ps at ss_hot and ff_cold in the runs
   of this change). The offset run costs 158 to 215 CPU s of the model bench's 400 to 470.

Lag from VCTRL to the ring's frequency
   The model bench steps VCTRL 20 mV up and back down about the lock point in its tuning deck and
   fits R0's rising edges with two poles in cascade and a share of the step through a third pole,
   with the step's size held at the deck's gain. The ring's creep from its operating point is
   fitted with the same time constants, since a single step from the operating point read the
   ss_hot tail about twice as large. The model bench gives 0.63 and 1.44 ns with 0.98 of the step
   also through 2.9 ns at tt, 1.90 and 2.28 ns with 0.37 through 9.4 ns at ss_hot, and 1.09 and
   1.20 ns with 0.97 through 1.3 ns at ff_cold (schematic). The lag lowers the beta 0 phase margin
   from 55.1, 57.9 and 51.3 to 47.8, 52.5 and 42.2 degrees, so ff_cold missed the 45 degrees of
   its row; the next note mends it.

Phase margin at ff_cold: C2 halved
   With the ring's gain at 522 MHz/V at ff_cold against the filter's 200 MHz/V, the beta 0
   crossover lay at 7.2 MHz, and C2's pole at 12.2 MHz took 30.6 degrees there and the lag 9.2.
   Lowering the loop's gain instead (the pump current or R1 scaled by k, C1 and C2 by 1/k) needs
   k = 0.7 for 48.6 degrees at ff_cold, and lengthens ss_hot's settling at beta 1/4 from 0.99 to
   1.30 us and at beta 1/2 from 2.08 to 2.86 us (model, committed fits scaled). The beta 1/4 dwell
   follows the first, which puts lock at beta 1/2 near 5.06 us, over its limit. Halving C2 moves
   the pole alone: 0.91 pF (21.2 um square) gives 57.9, 60.2 and 53.2 degrees at 4.59, 2.12 and
   8.20 MHz at tt, ss_hot and ff_cold, and barely moves the settling (model bench at each
   corner, schematic decks, now in model/params). The larger ripple on VCTRL stays small: a
   correction of 20 ps at 40 uA puts 0.9 mV on C2 for about 10 ns. With C1 at a fifth, the
   planted fault, the margin falls to 30.6, 26.1 and 31.3 degrees (model, the new fits).

Model against transistors with the lag
   The loop bench's agreement model now takes R1, C1, C2, the pump current and the lag from its
   own decks and the band's tuning from its own probes, and never the provisional fit. A loop
   bench run at ff_cold with it (`signoff sim signoff/trellisclock.toml loop --corner ff_cold`,
   schematic) reads model_agreement 20.14 % at cycle 6, against 31.5 % in the sign-off run of
   a4c8a76. The transistors still cross zero about a cycle earlier and overshoot to 47.6 ps
   against 30.8 ps, and in lock their detector error wanders by about 7 ps from cycle to cycle.
   The offset run reads the pump's charge slope at 66.7 uA against 49.5 uA of DC current at
   ff_cold. Replaying the step responses of a4c8a76 through the new fit with that slope as the
   pump gain read worse (24.1 against 17.2 % at ff_cold), so the model keeps the DC current.
   With C2 halved the transistors overshoot less, and the sign-off run of cc98005 reads 8.88,
   11.17 and 19.13 % at tt, ss_hot and ff_cold (loop bench, schematic), so the row is met.

Start-up from power-down
   The cold start now begins where power-down leaves VCTRL and C1, 0.172, 0.168 and 0.177 V at tt,
   ss_hot and ff_cold, and HOLD's time constants come from the model bench's own hold deck, 55 and
   57, 76 and 79, 40 and 41 ns for VCTRL and C1. They bring both within 10 mV of VMID in 232 to
   239, 320 to 336 and 169 to 172 ns, inside the 512 ns of HOLD in the sequencer's bias wait and
   hold settle (model bench, schematic decks).

Jitter against beta with every source
   The jitter table recorded only the reference's share, so it rose with beta whatever the ring
   did. doc/model_tables.rst now lists at each code and corner the ring's, the bias's and the
   pump's shares and 1 or 3 ps rms of reference jitter through H_ref, each beside the total. At
   beta 1/2 with 1 ps of reference jitter the totals were 3.74, 3.29 and 3.87 ps, and 3.66, 3.25
   and 3.79 ps with C2 halved (model, fits of model/params).

Faults on rows that already miss (open)
   The sign-off run of bebf709 (clean clone, six cores) ended SIGNOFF FAIL in its faults alone:
   model_phase_margin now misses at ff_cold and logic_failures misses by two cases, so the filter
   C1 fault and the wrong-way search fault could not show that they catch anything, although with
   them the margin falls to 21.8, 18.9 and 21.9 degrees and all 17 cases fail (its fault runs,
   model). Both faults are listed in signoff/pending until their rows pass, as the sign-off tool
   asks. With C2 halved model_phase_margin passes at every corner, so the filter C1 fault leaves
   the list; the wrong-way search fault stays on it while pinned_beta_one misses.

Phases bench
------------

The figures come from `python3 benches/phases.py --corner CORNER` (schematic) on the first ring
and on the present one, as each note says.

Slow ring bias
   The first ring's starving bias settled with a time constant near 8 ns, so its frequency needed
   40 to 60 ns after start-up or a VCTRL step to come within 0.01 %. The bench waits 56 ns before
   it reads the frequency.

Uneven free-running spacing
   With injection off, the first ring spaced its phases unevenly by 33 to 55 ps, worst at the 3 to
   4 and 7 to 0 pairs, because its rising and falling edges differed. The symmetric ring gives
   22.5 ps at tt. The known answer of DR-4 was run on the first ring: servoed 0.3 % low, the 7 to 0
   pair moved by 19.2 ps against 20.0 ps from 0.3 % of 6.4 ns.

Band switched with the injection
   The first version switched every high control input with INJ, so band0 and icp0 changed in the
   middle of the run and stopped the ring at ss_hot. Only INJ1 and INJ0 switch now.

Servo residue read with the reference elsewhere
   The 0.10 % was the servo's own residue, read on free runs that restarted with the reference at
   a fixed delay, and the reference edge pulls the free ring by about 0.0005 % per ps, so the
   servo's points scattered. The injected ring was locked (1600.00 ps mean period). The servo now
   continues from snapshots with the reference where a short injection run put it, and the
   injected ring is checked for lock.

Ring frequency depends on the time step
   The ring runs 0.09 % faster at a 4 ps step than at 32 ps, so a servo at one step does not hold
   at another. Every phases run now uses 16 ps, which reads 0.75 ps below 32 ps.

Mismatch moves the ring's operating point
   At tt the 625 MHz point moves by -118 to +230 mV under mismatch, and spacing errors reach 40 to
   50 ps on samples 1 to 3. The snapshot bench servoed such a ring coarsely first, and a sample
   cost 220 to 370 CPU s, so the bench stayed out of the configuration. The one-transient bench
   (see "Phases bench in one transient") is in it.

Known answer on the present ring
   Servoed 0.3 % fast or slow, the realigned pair moves by 14.6 to 23.1 ps against 19.2 ps
   expected, with the sign following the offset (`make phases-known-answer`, on the ring before
   the phase loads). The spread depends on where the reference sits in lock.

Closed loop
-----------

The behavioural figures come from `python3 benches/loop.py --behavioural all` at tt. Loop run A
is defined below, and the sign-off run is `signoff run signoff/trellisclock.toml` through
.ci/run. Loop runs B to E are `python3 benches/loop.py --corner CORNER` on the schematic of the
second ring: B with the new select window and REFP at the muxes (tt), C with the replica stage
(tt), D with the constant mux loads (tt and ss_hot, 1.2 + 1.3 us), and E as D with the tt
segments of 0.8 + 2.2 us and the divider held in reset for 20 ns.
Loop runs F and G are the two-run bench (`python3 benches/loop.py --corner CORNER`, schematic)
at tt and ff_cold on the netlist with the phase loads missing and one replica stage on the ring's
own bias lines: run A at beta 0 from the presets, a snapshot, charge probes at beta 1/2 and run B
at beta 1/2 from the model's operating point.
Loop runs H are the same bench on the netlist with the replica stages on their own bias and the
phase loads, with the charge probes holding C1's node, as `signoff sim signoff/trellisclock.toml
loop --corner CORNER` at tt, ss_hot and ff_cold.
Loop runs I and J are `signoff sim signoff/trellisclock.toml loop --corner CORNER` with the bench
in three runs: run A at beta 0, run B at beta 1/2 at the settling step throughout and judged on
two windows 1 us apart, and run C, the window at the fine step, from run B's end. Runs I are on
the netlist of runs H, runs J on the netlist with the select closing earlier (see "Select fall
margin short at ss_hot"). Loop runs K are runs J with five cycles before run C's window and
the first tuning probe at 1.01 V at ss_hot and 0.70 V at ff_cold.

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

Realignment moved the stage-0 edge by about 115 ps
   At beta 1/2 the output periods repeated as 1713.6, 1603.0, 1600.5 and 1482.9 ps (loop run A), so
   each realignment pulled the edge by about 115 ps and gave it back half a period later. The
   first reading blamed REFP's fast edges alone. The main cause was the select window, which closed
   110 to 150 ps after the next opposite edge reached the muxes, so the switched quarters held the
   old levels against the advanced edge (see "Select window closed after the opposite edge"). The
   window was moved, and the reference now reaches the muxes through a replica stage with constant
   mux loads (see the ring notes). The pfdcp figure of -87.7 ps was that transient advance, not the
   offset.

Inner ring cells missing from the pfdcp deck
   signoff copies a listed cell and the inner cells that it uses only when the deck instantiates
   that cell. The pfdcp deck instantiates ring_bias, ring_select and ring_quarter alone, so it
   includes netlist/ring.spice for them.

First transistor loop stopped at 63 ns
   The first whole transistor deck, with the 770-device ring, stopped at 63.4 ns with "timestep
   too small" at the divider's reset source. The loop bench's fine-step run later stopped the same
   way at 62.45 ns, the end of a reference edge, at every corner: with a maximum step of exactly
   8 ps a time point fell 1e-23 s before that break. A different option for the smallest step
   (delmin) and the sparse solver did not help, and a 7.9 ps step runs through.

Planted feedback inverter left the pfdcp bench without a figure
   With the extra inverter, REFP falls outside the select window, and the bench searched for the
   stage-0 edge and the REFP edge in windows too narrow to find them. It printed no figure, which
   a fault check does not count as a catch. The REFP search now spans a whole reference period
   and the stage-0 search half a ring period on each side of the feedback edge, so the bench
   reports the large offset instead.

Jitter window at the coarse step
   The loop bench held its jitter windows at 8 ps with a pulse source of zero width, whose corners
   were meant as breakpoints. ngspice 45 set none, and the window ran at 32 ps like the rest of
   the run, where one R7 crossing can move by about 10 ps. A gated sine on a 100 fF capacitor
   then held the step near 8 ps inside the windows through its truncation error. The fine window
   is now a run of its own with a maximum step of 7.9 ps (see "DJ still falling at beta 1/2").

First comparison off by 15 ps
   The bench reads REF_IN to REF_PFD in a probe run with the reference 25 ns after reset, and
   places the first reference edge from it. Through the replica stage that delay follows the
   ring's bias, which takes about 13 ns to settle, so the first comparison came 134.8 ps instead
   of 150 ps at tt (loop run D). The divider is now held in reset for 20 ns, so both runs compare after the bias
   has settled.

Beta 1/2 segment unsettled at tt
   With settling judged on VCTRL, the period and DJ, the 1.3 us beta 1/2 segment at tt (loop run
   D) left VCTRL's window means 2.5 mV apart and DJ rising from 17.7 to 25.4 ps between its two
   windows, because VCTRL moves with a time constant near 1 us after the step. A 2.2 us segment
   (loop run E, 26.6 CPU minutes) still left 1.46 mV, and a longer one does not fit a 30-minute
   run. The bench now runs beta 1/2 as a second run from a snapshot of the beta 0 run, with VCTRL
   and C1 set to the model's operating point, whose Delta is fitted to two forced-VCTRL charge
   probes in the same bench. In loop run F (tt) the prediction lay 0.83 mV from the settled VCTRL
   and the segment settled in 0.06 us, with DJ 28.7 ps and spur -34.0 dBc. In loop run G
   (ff_cold) the prediction lay 1.6 mV high and the segment was still unsettled (DJ 46.6 then
   43.3 ps).

Pump drives VCTRL to the rail without the reference
   In a transistor run with the reference stopped low for 300 ns (make refstop, tt), FB edges kept
   coming with no reference edge, DN stayed on and VCTRL fell from 0.735 to 0.074 V. The phase
   slipped by several ns, and at beta 1 the injection then held the ring in a false lock while
   VCTRL ran up to the rail. REFOK now holds the detector in reset (see the detector notes), and
   the same run relocks in 0.53 us at beta 1 and 0.56 us at beta 1/2 with the injection dropped in
   the gap as the logic does.

Offset bench read C1 as pump charge
   Forcing VCTRL left C1 at its old voltage behind R1, and its current (9 fC a cycle for 15 mV)
   was read as the pump's net charge, which faked a null 125 ps early. Every chained run now starts
   C1's node at the forced voltage.

Offset bench null search on the replica netlist
   The ring takes about 13 ns to settle after a VCTRL step, so a short run's mean frequency lagged
   its voltage, the secant for 625 MHz missed by 500 to 2,500 ppm, and mismatch samples did not
   find the null at 200 CPU s a run. The bench now settles once without the reference, brackets
   the null between cycles of opposite charge and reads the steps from one phase fit a run, at 70
   to 170 CPU s a run (see the detector notes).

Window period biased by the injection pattern
   A 16-cycle window at an arbitrary start holds 64 or 65 PH0 edges, and with 64 the four-period
   pattern of realignment biases the mean period by up to DJ/63, so tt read 0.017 % although
   settled. The windows now end a quarter ring period after a PH0 edge, span 65 edges and lie a
   whole number of reference cycles apart, and tt read 0.00004 % (loop run F).

The lock is not at the free-running 625 MHz point
   The core locks at beta 0 at a VCTRL 2.0 mV (tt), 1.2 mV (ff_cold) and 13.2 mV (ss_hot) above the
   forced free-running point of the tuning probes. The model's tuning keeps the probes' gain but is
   moved to run A's lock, and the charge probes are centred on that lock.

Slow beta 0 tail
   After the overshoot the phase error decays with the filter zero's time constant (about 0.2 us),
   and 0.7 us at tt left 0.03 % between windows. Run A is 0.95 us at tt and 0.9 us at ff_cold.
   At ss_hot, where the crossover is near 2 MHz, 0.8 us and 1.0 us left 0.020 % and 0.012 %
   between the windows, and run A there is 1.2 us.

Run A's start is no clean step
   REFOK is low at the first comparison, so the pump starts one cycle late, and the kicked ring
   runs about 3 % fast for 12 periods. At ff_cold in the sign-off run of 70d3e19, VCTRL rose from
   0.73 to 0.85 V between 25 and 30 ns, which fits the pump held up for several ns with its current
   through R1, the ring then ran up to 7 % fast, and FB came up to 1.64 ns early before the loop
   pulled in at about 0.1 us (doc/lock_transient_ff_cold.png). The cause of that first long pulse
   has not been analysed (open). Agreement with the model on that start was 55 % (tt) and
   92 % (ss_hot). model_agreement now comes from a separate 100 ps reference step from run A's
   lock: 16.2 % at tt (run F) and 28.5 % at ff_cold (run G), where the transistors overshoot 46 ps
   against the model's 20 ps (open).

The time step moves the ring's frequency
   At 8 ps against 32 ps the beta 1/2 detector error moves from -4.5 to -14 ps and the VCTRL
   window mean drops 0.6 mV within a few cycles. Both windows saw the same change, and the fine
   step started 5 reference cycles before each window.

KLU and .ic on behavioural blocks
   KLU cannot pin with .ic a node that only XSPICE inputs touch, so snapshot starts with
   behavioural cells use the sparse solver.

VCTRL compared across two time steps
   The ring runs about 0.09 % faster at the windows' 8 ps step than at 32 ps, and VCTRL follows
   by about 1.5 mV, so the means of run B's last window at 8 ps lay 1.67 mV from the 32 ps means
   before it at tt (sign-off rehearsal) and the segment read unsettled on VCTRL alone. VCTRL's
   means were then compared within the 32 ps stretch between the two windows, and the period and
   DJ between the two windows, each at one step.

Charge probes with a stiff VCTRL
   The probes held VCTRL, which hid the pump's pulses through R1 that move the ring's phase in the
   loop, and their zero lay 3.7 mV (tt) and 2.3 mV (ss_hot) above the VCTRL where the loop settled.
   The probes now hold C1's node and leave VCTRL on R1 and C2, and the gap was 2.7, 2.5 and 2.2 mV
   at tt, ss_hot and ff_cold in loop runs H.

DJ still falling at beta 1/2
   In loop runs H, VCTRL held within 0.11 to 0.35 mV and the period within 8e-6 between the two
   windows 1 us apart, but DJ fell from 8.6 to 6.4 ps at tt, 7.2 to 6.7 ps at ss_hot and 19.2 to
   16.9 ps at ff_cold, more than the 5 % the bench allows. Two causes were found in the waveforms
   of the sign-off run. Each 8 ps window moved the ring 0.1 to 0.2 % faster, and VCTRL fell 0.7 to
   1.6 mV inside every window without settling, so each window read DJ in the middle of a step
   response of the simulator's own making. And the two charge probes 10 mV either side of run A's
   VCTRL put the zero 1.9, 0.7 and 1.5 mV above the VCTRL the 32 ps stretches crept toward, because
   the charge bends over that span (at tt its slope is 0.21 fC/mV below the zero and 0.14 above).
   The bench now runs beta 1/2 at 32 ps throughout and judges it there (run B), and the window at
   the fine step is a third run from run B's end (run C) whose VCTRL and C1 are moved by the fine
   step's frequency shift, measured in two free-running probes from run A's lock (1511 and 2348
   ppm, -3.4 and -12.9 mV at tt and ss_hot, runs J). The charge probes start 4 mV either side of
   run A's VCTRL, and each further probe sits at the secant's zero until one holds under 0.1 fC a
   cycle, at most four. In runs J the prediction lies -0.05, -0.24 and -0.004 mV from the settled
   VCTRL at tt, ss_hot and ff_cold, every corner reads settled, and DJ agrees between the two
   windows within 0.28, 0.03 and 0.31 ps. A parabola through three probes put the ss_hot zero
   0.55 mV high against 0.24 mV low for the line, so the line stays. VCTRL moves 0.28 and 0.27 mV
   in run C at tt and ss_hot, and the detector error there settles within about eight cycles
   after the step change, so run C has five cycles before its window.

Beta 0 segment shortened
   A run A of 0.8 us at tt and ff_cold (loop runs I) left 0.014 % and 0.013 % between the
   windows, so the 0.95 and 0.9 us stayed. With the first tuning probe 20 mV higher at ff_cold
   (loop run K), 0.9 us left 0.0094 %, too close to the bench's 0.01 %, and run A there is now
   1.0 us.

Loop bench over its CPU share
   The two-run bench took 25.9, 24.6 and 30.2 CPU minutes at tt, ss_hot and ff_cold in the sign-off
   rehearsal and 35.7, 35.1 and 39.8 in the sign-off run, against about 22 in the plan's table.
   Half of run B's cost was its two 8 ps windows. In runs J the three-run bench took 26.5 CPU
   minutes at tt and at ss_hot, with run C's 11 reference cycles at 7.9 ps at about 100 CPU s.
   In the sign-off run of 70d3e19, with eight benches sharing the eight cores, the same decks took
   32.6, 31.6 and 41.6 CPU minutes at tt, ss_hot and ff_cold, and the whole run 216 CPU minutes
   (user 213.7, sys 2.7) in 58.7 minutes, over the 200-minute budget (open). Every bench ran 20
   to 45 % slower there than alone: a mismatch sample of the offset bench took 94 to 136 CPU s
   against 77 s in the run before, and the model bench 263 to 292 against 215 s. Summed from runs
   with one to four benches at a time, the configuration needs about 172 CPU minutes. Fewer
   parallel benches in `.ci/run` (signoff run -j) and shorter charge probes are the next attempt.

Model agreement after the bias poles moved
   With the starving references at twice the current, the poles from VCTRL to NB and PB moved from
   25 to 50 MHz up to 45 to 89 MHz, and the step response's agreement with the model went from
   20.3, 20.0 and 36.9 % (loop runs J) to 17.4, 20.5 and 34.8 % at tt, ss_hot and ff_cold
   (sign-off run of 70d3e19). The transistors still answer a cycle late and overshoot about twice
   as far as the model, which has no lag from VCTRL to frequency.

Model agreement read at the coarse time step
   The loop bench read its 100 ps reference step at run A's 32 ps time step, against the mean
   detector error of run A's last 8 cycles. It read 21.81 % at ss_hot and 21.14 % at ff_cold on
   the netlist of b0579b8, and 13.59 % at ff_cold on that of ee58fa4, with single cycles jumping
   by up to 10 ps where the model is smooth. Scratch reruns of the ff_cold step deck on the
   netlist of 3b7aec5 (schematic), each against a rerun from the same snapshot without the step,
   split the detector error cycle by cycle. At 32 ps the FB gate's delay after CKW moved by
   -5.4 ps at cycle 4 and +0.5 ps at cycle 8, against about -4 ps at the cycles beside them. Over
   cycles 0 to 13, away from the zero crossing, the pump's charge in a cycle, read from C1's and
   C2's voltages and from a sense source in a scratch copy of the core, lay from 0.04 to 1.60
   times the DC current times the detector error. At 7.9 and 4 ps the same decks agree within
   0.25 ps a cycle over the 11 cycles of the 4 ps run, and at 7.9 ps the FB gate's delay holds
   within 0.25 ps and the charge lies from 0.86 to 1.08 times current times error.
   The jumps were the coarse step's, not the circuit's, and a few picoseconds of reference-path
   timing moved where its time points fell on the edges.

   Fix: the step and the reference run both leave run A's snapshot at the bench's fine step
   (7.9 ps), one with the reference 100 ps later and one without, and the response is their
   difference. The ring runs faster at the fine step, so the run without the step moves from the
   lock to -41 ps at ff_cold, and the difference removes that. Agreement reads 6.04, 5.19 and
   8.12 % at tt, ss_hot and ff_cold (`signoff sim signoff/trellisclock.toml loop --corner CORNER`
   on f3f2b5e, schematic), and 7.71 % at ff_cold on a checkout of ee58fa4 with this bench
   (`python3 benches/loop.py --corner ff_cold`, schematic, stopped after its step).
   The loop rows' other figures (lock error, DJ, spur and power) read as on b0579b8 to the
   README's digits. The two fine runs took 664 to 719 CPU s a corner in these runs, three corners
   at a time, against 125 to 162 s for the coarse one at run A's CPU a microsecond, and the loop
   bench's time-out rose from 111 to 134 minutes.

   What remains at ff_cold is a lag of the transistors at cycles 1 to 4, 8.1 ps at most, at cycle
   3. Driven by the transistors' own VCTRL through the fit's gain at the lock (648 MHz/V) and its
   lag, the model's ring edges lie within 2.1 ps of the transistors' over the step. The pump's
   first two charges are 94.5 % of the DC current times the error, and the model's response with
   95 % of that current reads 5.27 % (scratch runs of the model on the same fit, model). The model keeps the DC
   current.

Inline comments read as a cell name
   Device comments written after an asterisk in the middle of a line were read by signoff as the
   subcircuit name of the device (a cell named "matching"). Inline comments use the dollar form.

Bench cost
----------

The figures come from `signoff sim signoff/trellisclock.toml BENCH --corner CORNER` (schematic,
add `--samples 2` for the mismatch samples) on the netlist of 70d3e19, on an eight-core machine
carrying four to eight other simulations. The baseline runs ("cost runs 0") are the benches of
d424cb6 at tt, five at once, and cost runs 1 are the cheaper benches that each note describes.
Cost runs 2 are the loop bench of a4c8a76 at every corner, three at once with a fourth simulation
on six cores beside a two-core CI run. CPU seconds are user plus system. ngspice's own counts (time points,
Newton iterations) compare runs independently of the load, and the whole core costs about 33 ms a
time point at a 32 ps step on this machine, about 1.8 times what the machine behind the sign-off
run of 70d3e19 took.

Offset bench in two runs
   The four-run bench took 287 CPU s at tt (cost runs 0): 24 ns from the kick, a 24 ns tuning run
   with the null's bracket, 38 ns for the null and two realignments and 58 ns for the other codes,
   6,745 time points in all. The tuning run is now left out where a 10 % error in the preset gain
   keeps the frequency residue under half its 2,000 ppm bound, and the null's cycles, three
   realignments at beta 1 and two at every other code share one run, each placed from the code's
   preset gain and offset. The bench took 217, 207 and 244 CPU s at tt, ss_hot and ff_cold, and
   113 and 152 CPU s on two tt samples against 203 and 155 s (cost runs 1). The null, the static
   phase error and the select margins moved by at most 1.4 ps.

Reference path slower in the second cycle
   With one lead-in cycle straight after the kick, the tt null read -475.8 ps and the pump slope
   39.8 uA against -472.65 ps and 42.6 uA, because REF_IN to REF_PFD is about 4 ps longer in the
   second reference cycle after the reference returns. Two lead-in cycles give -472.65 ps. After
   realignments the tap runs about 9 ps faster and recovers by about 1 ps a reference cycle, and at
   ff_cold the R7 to FB delay takes one of two values about 6 ps apart from cycle to cycle, more
   often the short one late in a run, so the null's cycle at the estimate comes first (cost runs 1).

Injection gain read at planned misalignments
   The realignment step is not linear in the misalignment. At tt, beta 1/4 gives 0.24 through
   points at -29 and +7 ps and 0.30 through -14 and +29 ps. The four-run bench placed every code's
   events from beta alone and landed them at -24 to -29 and +7 to +13 ps. The two-run bench lands
   them within 2 ps of +-20 ps and reads beta_eff 0.28, 0.59, 0.96 and 1.43 at tt, 0.21, 0.51,
   0.89 and 1.34 at ss_hot, and 0.40, 0.79, 1.17 and 1.66 at ff_cold (cost runs 1).

Model bench tuning in one session
   The model bench now runs its ring tuning in one ngspice process in pipe mode, each run's step
   and stop set from the runs before it. Every band runs once at VMID for the band search, the
   lock band twice 50 mV either side of 625 MHz for the gain and the FB delay, and the other band
   next to 625 MHz once to show that it is not nearer. A band run at VMID alone takes the relative
   tuning of the nearest band run at two or more voltages. At tt the tuning takes 11 runs and
   18,746 Newton iterations against 26 runs and 76,706 before. The pair now sits 14, 3 and 4 mV
   from 625 MHz at tt, ss_hot and ff_cold against 16, 23 and 9 mV, so the gain at ss_hot reads
   125.5 instead of 119.4 MHz/V, inside the 137 and 93 MHz/V that the old table gave either side
   of its pair (cost runs 1).

Kicks read between close kicks
   The kick deck spaces its 20 kicks 2.05 cycles apart, so that they step once round the cycle,
   and reads each kick's step from the clean edges of R0 before the next one. A golden-share
   spacing at two cycles stacked the kicks on eight phases, because the kick deck's ring has no
   divider and runs 0.3 % fast. The settling creep is fitted with a fast and a slow term before
   the first kick and after the last, since at ss_hot the slow term outlasts the 12 settling
   cycles and left the rising and falling kicks 1.0e12 rad/C apart against 0.2e12 now. The kicks
   carried 2.2 fC, not the 2 fC that the sensitivity divides by. The baseline waveforms read again
   give 4.16, 3.18 and 5.30 ps of random jitter, and the new deck 4.19, 3.32 and 5.42 ps (model,
   cost runs 1).

Operating points in gmin stepping
   Every operating point of the ring, noise and pump decks of the model bench ended in gmin
   stepping after a failed plain Newton search, and `.option noopiter` goes there at once. The
   noise deck takes 594 instead of 1,705 iterations with its spectra unchanged. The pump deck
   holds the detector's supply at 0 V through its sweeps and steps VCTRL by 100 mV, over which the
   currents change by under 0.1 %, for 8,118 instead of 20,566 iterations with every figure
   unchanged. The whole bench took 194 to 210, 163 and 226 to 246 CPU s at tt, ss_hot and ff_cold
   against 591, 578 and 655 s (cost runs 0 and 1). In the core's closed-loop decks the same option
   moved the operating point from 997 to 896 iterations only.

Phases bench in one transient
   The phases bench now simulates each corner or sample as one ngspice transient at a 16 ps step,
   paused between reference cycles, and moves VCTRL, the reference's phase and INJ1 and INJ0 at
   the pauses, where it used seven to eleven restarts from snapshots. The residue is the mean of
   two consecutive free-running reference cycles, read once the bias lag left in both is under
   0.003 %. REFT is held at its measured lead on R7 (11.8 ps at tt), which predicts the lock place
   three times better than its place in the select pulse, and injection at beta 1/2 runs until
   the read cycle is within 0.004 % of 625 MHz and REFT moves less than 0.3 ps over it. The tt run
   took 136 CPU s and samples 1 and 2 took 182 and 219 s, against 424, 739 and 704 s. The spacing
   error moved by -0.04, +0.26 and -0.22 ps at tt, ss_hot and ff_cold and by under 0.02 ps on the
   samples (cost runs 1).

Bias lag after a control step
   A reference-cycle window that starts t after a VCTRL step still misses 0.75 exp(-t / 3.1 ns) of
   the step at tt (20 mV), 0.65 exp(-t / 8.5 ns) at ss_hot (10 mV) and 0.6 exp(-t / 2.9 ns) at
   ff_cold (2 mV), and the kicked ring starts 1.35, 1.39 and 0.79 % fast with about the same pole.
   The phases bench drives a fine step twice as far for tau ln 2, which leaves 2 % of a 20 mV step
   in a window 5.2 ns later at tt against 20 % without. Between 50 and 100 ns into a run REFT
   still drifts about 0.2 ps a cycle in lock, so the read cycle is 0.002 to 0.003 % off 625 MHz,
   inside the 0.005 % check, where the snapshot bench read near 0.0002 % at 250 ns. The realigned
   7 to 0 pair moves by up to 0.53 ps on the samples for that reason (cost runs 1).

Ring bench points end with their read
   Each ring bench point still starts from its own operating point and reads the frequency over
   four periods from the second rising edge of R0 after 1.5 ns and the rise and fall of the fifth
   cycle. A run used to last 1.5 ns and 11.2 periods of the point before it, and now stops 5.9
   expected periods after the 1.5 ns, growing a quarter period at a time only while an edge of its
   read is missing. The operating point starts from a `.nodeset` of the corner's own operating
   point, about 15 Newton iterations against 206 with the same solution. The extreme runs choose
   their next point in the run, walking the search as `rtl/sequencer.sv` does and holding a band
   only at the control voltages its VCTRL figure uses. The bench took 447, 452 and 487 CPU s at
   tt, ss_hot and ff_cold against 784 to 847 s (cost runs 0 and 1), 19,199 time points at tt
   against about 31,100. A transient stepped from one point to the next settled no sooner than a
   fresh operating point (a scratch run at tt, band 1, VCTRL stepped every 50 ns, then band 2),
   and its edge ratio overshot after every step, so each point keeps its own operating point.

Ring bench step at a band's first point
   The first point of a band took its step from the slowest point of the band above, about 45
   steps a cycle. It now follows the first point of the band above, and every point runs at 50
   or more. The eight points at 1.2 V read 0.03 to 0.11 % faster, nearer the converged value
   (band 0 at 1.2 V at tt reads 617.67 MHz at 45 steps a cycle, 618.34 at 58 and 619.05 at 135,
   scratch runs), which moves the band overlap from 10.66 to 10.75 % at tt. At 50 steps a cycle
   the edge ratio of one cycle moves by up to 0.003 at band 0 and 0.012 at fast bands with the
   placement of the time points, so ring_edges reads 1.228, 1.206 and 1.205 against 1.225, 1.203
   and 1.205 (cost runs 1).

Feedback-inverter fault on the divider deck
   The extra inverter in the feedback path was caught by the offset bench, which reran at every
   corner for 8.6 CPU minutes in the sign-off run of 70d3e19. The divider deck found nothing for
   its PH7 edge under the patch, because it looked only half a period before FB, and the run was
   void. It now looks a whole period back and reads FB 500 ps after the enabled PH7 rise at tt
   with the patch (81 ps without), FB high in reset, and div_ok 0, which the project's own row
   div_feedback holds at every corner for about 20 CPU s a corner.

Loop bench in two runs
   The loop bench keeps the beta 0 lock from the presets with a 150 ps phase error on transistors
   (run A, 0.6, 1.0 and 0.8 us at tt, ss_hot and ff_cold) and takes the beta 1/2 operating point
   from the model fitted in the same run, moved to the zero of the charge probes. Ten to thirteen
   reference cycles at beta 1/2 and the fine step start from that point and give DJ, spur and
   power. Every reference cycle holds four ring periods and one FB edge, and the detector error
   falls over the run (from 8.1 to 4.8 ps at ff_cold). The bench took 1542, 1891 and 2149 CPU s at
   tt, ss_hot and ff_cold (cost runs 2), against about 50 CPU minutes a corner for the three-run
   bench (cost runs 0). Run A takes 42 to 54 % of it. The tuning and start probes take 162 to 225
   s, the reference step 171 to 225 s, the two charge probes 201 to 296 s, the step shift 83 to
   91 s and the fine run 178 to 245 s. The settled beta 1/2 run is `make loop-full`.

Full beta 1/2 runs outside CI
   `make loop-full` on a4c8a76 (schematic) runs beta 1/2 on transistors from the model's
   operating point for 1.18 us at 32 ps (run B) and then the fine window (run C). Run B's VCTRL
   and period settle at every corner (0.19 mV and under 1e-5 between the windows), and the
   prediction lies 0.19, -0.34
   and -0.46 mV from the settled VCTRL at tt, ss_hot and ff_cold. Run B's DJ at 32 ps reads 5.70
   and 4.90 ps at tt and 8.10 and 9.57 ps at ff_cold, more than 5 % apart, so the bench exits 1
   there. Run C gives DJ 3.96, 7.73 and 9.62 ps, spurs of -51.5, -45.6 and -44.3 dBc and power of
   4.293, 3.873 and 4.971 mW, against 4.20, 7.51 and 10.98 ps, -51.1, -46.1 and -42.9 dBc and
   4.293, 3.873 and 4.971 mW from the ten to thirteen cycles of the two-run form (cost runs 2).
   The runs took 47, 51 and 64 CPU minutes. Why DJ at the coarse step still moves while VCTRL and
   the period hold has not been found (open, see signoff/pending).

Model agreement at ss_hot above 20 %
   The loop bench's agreement at ss_hot read 21.70 % in the sign-off run of bb30dda, 16.26 % on
   the netlist of 10a80e7 and 20.66 % on c0b90a2 (loop bench, `signoff sim
   signoff/trellisclock.toml loop --corner ss_hot`, schematic), against 13.08 and 13.59 % at tt and
   ff_cold on c0b90a2. The 50 kohm degeneration tried for the band plan read 26.5 %. The figure
   moves by several per cent with changes that leave the loop's margin alone, as the lock's
   remaining drift at ss_hot read into the reference step did before (run A near its shortest).
   Read at the fine step against a run without the step, it reads 5.19 % at ss_hot (see Model
   agreement read at the coarse time step).

Run A near its shortest
   Judged again from the waveforms of cost runs 2 at earlier ends, with the same windows and
   bounds, run A reads settled from 0.55 us at tt, 0.75 us at ss_hot and 0.70 us at ff_cold,
   against its 0.6, 1.0 and 0.8 us. VCTRL holds within its bound much earlier (from 0.03 us at
   ff_cold), but the first window's mean period still carries the pull-in of the 150 ps phase
   error until about 0.25 us. A shorter run A saves at most about 0.1 us at tt and ff_cold. At
   ss_hot run A keeps 1.0 us, because the lock's remaining drift read into the reference step put
   the model agreement at 28 % after 0.7 us against 21 % after 1.0 us.

Null estimate from the tuning run
   Where a sample's ring starts too far from 625 MHz for the preset gain, the offset bench's tuning
   run places two cycles 100 ps either side of the first estimate, and a line through them gave
   the null for the measuring run's three cycles, 25 ps apart. In the two-core run of a4c8a76 that
   estimate lay -16 to +33 ps from the null found (15 samples), and 9 of the 20 samples needed a
   second measuring run. The tuning run now ends with a cycle at the estimate too, and the
   bracketing pair, 100 ps apart, gives the null. In six tt samples run outside signoff in the
   sign-off tool's form (seeds 4, 8, 9, 11, 12 and 13, after the pump's bias line change) the
   estimate lay +8 to +19 ps from the null found; four samples needed one measuring run (167 to
   173 CPU s a sample, six at once) and two needed a second (302 and 304 s), whose first
   measuring runs missed 625 MHz by -1555 and -895 ppm, so that their cycles came out up to 20 ps
   from where they were placed. The estimate is still early in every sample; why was not found.

Charge probes read out of order at ff_cold
   The second charge probe moved at least 0.25 mV from the first. At ff_cold the net charge of an
   8-cycle window scatters by about 0.1 fC either way about a mean that falls by 0.3 fC a mV
   (+0.74, +0.47, 0.00, -0.24, -0.51 and -0.75 fC from 0.6965 to 0.7015 V in 1 mV steps, scratch
   runs from the snapshot of the ff_cold run A), so probes under a millivolt apart read their
   charges out of order. One cost run ended after four probes whose charge did not fall, and the
   CI run of bcec664 ended with exit status 1 at ff_cold after its first charge probe. The second
   probe now moves at least 1 mV, the search ends once any probe is within 0.1 fC, and where
   neither the secant nor the line through every probe falls, the fit's slope through every probe
   gives the zero. At ff_cold two probes now put the zero at 0.6991 V (cost runs 2).

Two-core sign-off run
   `.ci/run` on a clean clone of a4c8a76, pinned to two cores, took 140 minutes and 262 CPU
   minutes and ended SIGNOFF OPEN (the README gives each bench's share). With two benches at a
   time the same decks took about 7 % less CPU than in cost runs 2 (the loop at tt 1432 against
   1542 s). The offset bench's samples took 97 to 301 CPU s. The nine that needed a second pass of
   the null search took 164 to 301 s, against 97 to 199 s for the other eleven. A phases sample
   took 131 to 363 s. Samples 4 and 8 used 14 servo windows. Over their last 70 to 80 ns the servo
   raised VCTRL by 0.9 and 2 mV, worth 0.2 and 0.5 MHz at the tt gain, and their frequency moved
   by 0.03 MHz or less, because the ring was still drifting down after its first large steps.

Third attempt at the budget
   The third attempt took the two causes of repeated runs found in the run of a4c8a76: the drift
   after large steps in the phases servo (the pump's buffer moving VMID, now on a bias line of its
   own) and the null estimate of the offset bench's tuning run (now with a cycle at the estimate).
   The two-core run of 4a3fbfb (clean clone, empty HOME, `taskset -c 0,1 bash .ci/run`) ended
   SIGNOFF OPEN with exit status 0 in 168 minutes and 303 CPU minutes, while the other six cores
   carried other bench runs and a second sign-off run for the whole time. The phases samples used
   4 to 8 servo windows (4 to 14 before) and 53.0 CPU minutes (55.9). Eight of the 20 offset
   samples still needed a second measuring run (nine before), and the tuning run's estimate lay
   -9 to +47 ps from the null found; they took 71.3 CPU minutes (62.5). The loop at ff_cold took
   three charge probes instead of two. Every bench took more CPU than in the run of a4c8a76,
   by 7 % in the ring and 12 to 38 % in the loop, whose runs were the same but for that probe, so
   the load hides whatever the two changes saved. Neither brought the run near 150 CPU minutes, and none
   could: with every check kept, the benches spend about 33 ms a time point simulating the whole
   core. The loop and model benches' minutes go to 88 and 19, twice the 43 and 9.0 CPU minutes
   they took at ff_cold on the busy machine (runs of 4a3fbfb and bebf709).

Divider deck over its time-out on a slower machine
   The landing CI run of a4ca877 ended SIGNOFF FAIL with exit status 1 after 5807 s. The divider
   deck had not finished inside its 7 minutes, so div_feedback had no figure and the feedback
   inverter fault had nothing to catch. The 7 minutes were twice the deck's CPU on a fast day.
   On the same netlist, the two-core run of e021c17 took 6.8 and 6.9 minutes at tt and ss_hot.
   Its loop bench took 28.8, 34.8 and 53.6 minutes at tt, ss_hot and ff_cold, and its model bench
   took up to 11.3. Neither the netlist nor the deck made the difference. The deck on the netlist
   of c0b90a2, where the 7 minutes were set, also timed out at tt on this machine
   (`signoff sim signoff/trellisclock.toml div --corner tt`). The deck's first run took 151 s and
   each step of the margin search 56 to 63 s (ngspice's own analysis times, same deck). With a
   longer time-out the deck at tt took 7.8 CPU minutes. It gives div_ok 1, ring_div_ok 1 and
   div_margin_pct 50.0, as before (run of a4ca877, schematic). The clean-clone CI runs of 556c0a1
   and 6240d3c ran eight benches at a time on eight cores, and each run took longer there. Their
   slowest runs were the divider deck at ff_cold in 11.8 and 11.3 minutes, the ring at ff_cold in
   10.3 and 6.1, and the loop at ff_cold in 55.1 and 49.5. One offset sample took 7.6 minutes and
   6.5 at worst, the model at ss_hot 11.5 and 10.5, and one phases sample 5.0 and 3.3.
   Each time-out is now at least twice the slowest of these and of the two-core run of e021c17:
   div 24, ring 21, loop 111, model 23, pfdcp 16 and phases 15 minutes. The loop's became 134
   when its reference step moved to the fine step (Model agreement read at the coarse time step).
   The decks without a minutes key keep the default 30. Their slowest is the restart deck at 6.9
   minutes.

Drift in the phases samples' servo
   A 20 mV VCTRL step at tt (band 1, 0.74 to 0.76 V, no reference) reaches 630.59 MHz 17 ns after
   the step and then stays within 0.02 % of it out to 460 ns, the same with IBRGF held by an ideal
   source at its operating point as without (scratch runs, schematic). Neither the bias lag nor
   the IBRG filter therefore explains the 0.2 to 0.5 MHz that samples 4 and 8 of the phases bench
   lost over 70 to 80 ns. Those samples had stepped VCTRL by 90 and 190 mV in all. A 190 mV step
   in the same scratch deck showed the cause: the ring rose to 639.03 MHz and then lost 0.1 % over
   about 250 ns while VMID dipped by 3.7 mV, moved by the pump's idle buffer through IBCP (see "VMID
   moved by VCTRL's steps through IBCP" under the charge pump). The buffer now has a bias line of
   its own. In the offset bench the same drift had shown in the tuning run, up to 38 ps over its
   cycles.

Crossings
---------

`make crossings` (benches/crossings.py) writes a configuration with each block's shortest bench,
the project's rows on them and four crossed corners, runs `signoff run --only spec` on it and
then `signoff sim` for the divider, bias and pump decks, which have no rows. The corners are
ss_cold (ss, 1.71 V, -40 C, passives high), ff_hot_low (ff, 1.71 V, 125 C, passives low), and the
passives against the transistors, ss_rc_low (ss, 1.71 V, 125 C, passives low) and ff_rc_high (ff,
1.89 V, -40 C, passives high). Crossings run 1 was made on the netlist of the second ring with one
replica stage on the ring's bias and without the phase loads (schematic). The loop, offset,
phases and model benches are not in it.

Lowest band too fast at ff, hot and low supply (open)
   range_low reads 596.5 MHz at ff_hot_low against at most 560 MHz, while ff_cold gives 541 MHz,
   so the ring runs faster hot than cold at ff. This is the same drift that band_hold shows.

Edge ratio at slow corners (open)
   ring_edges reads 1.217 at ss_cold and 1.223 at ss_rc_low against at most 1.2, and 1.191 and
   1.153 at the fast crossings.

Select doubled at 1.4 GHz at ss (open)
   The divider deck at 1.4 GHz gives 20 select edges instead of 16 at ss_cold and ss_rc_low, as at
   ss_hot. The loop needs 1.4 GHz only at ff_cold, where the select is clean.

VMID over supply with low passives (open)
   VMID moves 30.1 mV from 1.71 to 1.89 V at ss_rc_low and 24.2 mV at ss_cold, against 15 mV.

Rows met at every crossing
   range_high (771.8 MHz at worst, ss_cold), band_overlap (4.78 % at worst, ss_rc_low), the
   lockdet window (82 to 146 ps), the vcmon trips (0.545 to 0.565 V and 1.139 to 1.179 V) and
   the refmon rows (REFOK falls 16.9 to 25.1 ns after the reference stops) hold at all four.
