* four-stage pseudo-differential ring, starved from IBRG plus a VCTRL converter

* half a stage slice set: mux, one driver pair, feet of 4 + 1 + 2 + 4 units on one foot node.
* NB carries the starving gate voltage, NB2..NB0 are its band-switched copies.
.subckt ring_quarter FBA FBB INA INB S SB NB2 NB1 NB0 NB OUTA OUTB VDD VSS

* half a mux
xtfnA FBA SB MA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 20 ps into the driver gates, wider only loads the stage before
xtfpA FBA S MA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x tfn, even rise and fall
xtrnA INA S MA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the feedback gate
xtrpA INA SB MA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the feedback gate
* half a driver
xdpA OUTA MA VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unstarved rise, minimum l for 810 mhz at ss_hot
xdnA OUTA MA FA VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch above the feet, lvt for headroom at 1.71 v
* half a feet
xfbA FA NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ base slice, 4 units of 1.5x the reference
xf0A FA NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ band slice 0, 1 unit
xf1A FA NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ band slice 1, 2 units
xf2A FA NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ band slice 2, 4 units

* half b mux
xtfnB FBB SB MB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as half a
xtfpB FBB S MB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as half a
xtrnB INB S MB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as half a
xtrpB INB SB MB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as half a
* half b driver
xdpB OUTB MB VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as half a
xdnB OUTB MB FB VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as half a
* half b feet
xfbB FB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as half a
xf0B FB NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as half a
xf1B FB NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as half a
xf2B FB NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 m=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as half a

* keeper share
* The keeper nmos returns to the half's own foot node. Returned to VSS it discharges the falling
* node unstarved, and the feet then lose control of the frequency.
xkpa OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a fifth of the driver, 2x l for flicker
xkna OUTA OUTB FA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum w, 2x l for flicker
xkpb OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xkpa
xknb OUTB OUTA FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkna
.ends ring_quarter

.subckt ring_bias VCTRL BAND2 BAND1 BAND0 IBRG NB NB2 NB1 NB0 VDD VSS

* fixed starving current from IBRG
xpd IBRG IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua diode, 0.75 v at ss_hot leaves 0.96 v for the bias mirror
xpm NB IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy into the reference diode

* vctrl to current, added to the fixed part
xnv PV VCTRL VS VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, conducts from about 0.4 v
xrv VS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ about 75 kohm, sets the vctrl share
xpv PV PV VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpd
xpvm NB PV VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy into the reference diode
xnc NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reference diode, 1:1.5 to a foot unit

* band switches, NBk is NB or VSS
* NB sits near 1 V at ss_hot, above what an nfet alone passes, so each pass is a full gate.
xib0p BAND0B BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xib0n BAND0B BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xgb0 NB BAND0 NB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pass, minimum
xpb0 NB BAND0B NB0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pass, minimum
xzb0 NB0 BAND0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the feet off
xib1p BAND1B BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xib1n BAND1B BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xgb1 NB BAND1 NB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pass, minimum
xpb1 NB BAND1B NB1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pass, minimum
xzb1 NB1 BAND1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the feet off
xib2p BAND2B BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xib2n BAND2B BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xgb2 NB BAND2 NB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pass, minimum
xpb2 NB BAND2B NB2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pass, minimum
xzb2 NB2 BAND2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the feet off
.ends ring_bias

.subckt ring_select SEL INJ S SB VDD VSS
xsap SB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
xsbp SB INJ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, minimum
xsan SB SEL SN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
xsbn SN INJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
xsip S SB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four mux gates, 40 ps
xsin S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four mux gates, 40 ps
.ends ring_select

.subckt ring VCTRL BAND2 BAND1 BAND0 INJ3 INJ2 INJ1 INJ0 SEL REFP REFN IBRG
+ R0 R1 R2 R3 R4 R5 R6 R7 VDD VSS

* starving bias and band switches
xbias VCTRL BAND2 BAND1 BAND0 IBRG NB NB2 NB1 NB0 VDD VSS ring_bias

* injection select, s = sel and inj
xsel0 SEL INJ0 S0 SB0 VDD VSS ring_select
xsel1 SEL INJ1 S1 SB1 VDD VSS ring_select
xsel2 SEL INJ2 S2 SB2 VDD VSS ring_select
xsel3 SEL INJ3 S3 SB3 VDD VSS ring_select

* stage 0, one quarter per injection bit
xq00 R7 R3 REFP REFN S0 SB0 NB2 NB1 NB0 NB R4 R0 VDD VSS ring_quarter
xq01 R7 R3 REFP REFN S1 SB1 NB2 NB1 NB0 NB R4 R0 VDD VSS ring_quarter
xq02 R7 R3 REFP REFN S2 SB2 NB2 NB1 NB0 NB R4 R0 VDD VSS ring_quarter
xq03 R7 R3 REFP REFN S3 SB3 NB2 NB1 NB0 NB R4 R0 VDD VSS ring_quarter

* stages 1 to 3, muxes on the feedback
* One instance of four quarters each (m=4), because their muxes never switch. It halves the
* transistor count of the loop deck.
xq1 R0 R4 R0 R4 VSS VDD NB2 NB1 NB0 NB R5 R1 VDD VSS ring_quarter m=4
xq2 R1 R5 R1 R5 VSS VDD NB2 NB1 NB0 NB R6 R2 VDD VSS ring_quarter m=4
xq3 R2 R6 R2 R6 VSS VDD NB2 NB1 NB0 NB R7 R3 VDD VSS ring_quarter m=4

* the reference gates of stage 0 hang on REFP and REFN, so r7 and r3 get their drain load here
xdr7n R7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, off, as xtrn
xdr7p R7 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ dummy, off, as xtrp
xdr3n R3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, off, as xtrn
xdr3p R3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ dummy, off, as xtrp
.ends ring
