* four-stage pseudo-differential ring, starved on both sides from IBRG plus a VCTRL converter

* a quarter of a stage: mux, driver pair, head and foot of base and band units on each half
.subckt ring_quarter FBA FBB INA INB S SB NB2 NB1 NB0 NB PB2 PB1 PB0 PB OUTA OUTB VDD VSS

* half a mux
xtfnA FBA SB MA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 20 ps into the driver gates
xtfpA FBA S MA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5x tfn, even rise and fall
xtrnA INA S MA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the feedback gate
xtrpA INA SB MA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the feedback gate
* half a dummy mux, the other input into a copy of the driver's gates
* Each of R7, R3, REFT and REFTB then drives one set of driver gates per quarter whatever the
* selects, so neither the detector's edges nor the ring's period move with beta or SEL.
xtdfnA FBA S MDA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xtfnA, opposite select
xtdfpA FBA SB MDA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xtfpA, opposite select
xtdrnA INA SB MDA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xtrnA, opposite select
xtdrpA INA S MDA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xtrpA, opposite select
xddpA VDD MDA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate of xdpA
xddnA VSS MDA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate of xdnA
* half a driver
xdpA OUTA MA HA VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x the starving current at vgs 1.2 v, so the head sets the edge
xdnA OUTA MA FA VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt for headroom at 1.71 v, 3x the starving current
* half a head
xhbA HA PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=5 mult=5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ base, 5 units of a fifth of the head diode, sized for equal rise and fall
xh0A HA PB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ band slice 0, 1 unit
xh1A HA PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=2 mult=2 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ band slice 1, 2 units
xh2A HA PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=4 mult=4 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ band slice 2, 4 units
* half a foot
xfbA FA NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=5 mult=5 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ base, 5 units of the foot diode / 3.2, 20 % steps at band 0
xf0A FA NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ band slice 0, 1 unit
xf1A FA NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=2 mult=2 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ band slice 1, 2 units
xf2A FA NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=4 mult=4 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ band slice 2, 4 units

* half b
xtfnB FBB SB MB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as half a
xtfpB FBB S MB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as half a
xtrnB INB S MB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as half a
xtrpB INB SB MB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as half a
xtdfnB FBB S MDB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as half a
xtdfpB FBB SB MDB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as half a
xtdrnB INB SB MDB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as half a
xtdrpB INB S MDB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as half a
xddpB VDD MDB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as half a
xddnB VSS MDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as half a
xdpB OUTB MB HB VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as half a
xdnB OUTB MB FB VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as half a
xhbB HB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=5 mult=5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ as half a
xh0B HB PB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ as half a
xh1B HB PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=2 mult=2 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ as half a
xh2B HB PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=4 mult=4 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ as half a
xfbB FB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=5 mult=5 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ as half a
xf0B FB NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ as half a
xf1B FB NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=2 mult=2 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ as half a
xf2B FB NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=4 mult=4 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ as half a

* Keepers return to their half's head and foot. Returned to the rails they charge or discharge
* the switching node unstarved, and the head and foot lose control of the frequency.
xkpa OUTA OUTB HA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pair differential
xkna OUTA OUTB FA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pair differential
xkpb OUTB OUTA HB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pair differential
xknb OUTB OUTA FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the pair differential
.ends ring_quarter

* stages 1 to 3: four quarters merged into devices of four times the multiplicity, muxes on
* the feedback and reference gates held off. Multiplicity on the quarter instance itself ran
* 16 % slow against four instances, because ngspice does not scale a stack inside an instance
* of multiplicity m as m parallel stacks. Device multiplicity matches separate devices exactly.
.subckt ring_stage FBA FBB NB2 NB1 NB0 NB PB2 PB1 PB0 PB PD PDB OUTA OUTB VDD VSS

* half a mux
xtfnA FBA VDD MA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four quarters
xtfpA FBA VSS MA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=4 mult=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four quarters
xtrnA FBA VSS MA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four quarters
xtrpA FBA VDD MA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=4 mult=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four quarters
* half a driver
xdpA OUTA MA HA VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four quarters
xdnA OUTA MA FA VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four quarters
* half a head
xhbA HA PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=20 mult=20 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ four quarters
xh0A HA PB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=4 mult=4 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ four quarters
xh1A HA PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=8 mult=8 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ four quarters
xh2A HA PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=16 mult=16 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ four quarters
* half a foot
xfbA FA NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=20 mult=20 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ four quarters
xf0A FA NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=4 mult=4 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ four quarters
xf1A FA NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=8 mult=8 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ four quarters
xf2A FA NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=16 mult=16 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ four quarters

* half b
xtfnB FBB VDD MB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four quarters
xtfpB FBB VSS MB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=4 mult=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four quarters
xtrnB FBB VSS MB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four quarters
xtrpB FBB VDD MB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=4 mult=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four quarters
xdpB OUTB MB HB VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four quarters
xdnB OUTB MB FB VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four quarters
xhbB HB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=20 mult=20 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ four quarters
xh0B HB PB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=4 mult=4 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ four quarters
xh1B HB PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=8 mult=8 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ four quarters
xh2B HB PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.5 m=16 mult=16 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ four quarters
xfbB FB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=20 mult=20 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ four quarters
xf0B FB NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=4 mult=4 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ four quarters
xf1B FB NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=8 mult=8 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ four quarters
xf2B FB NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=16 mult=16 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ four quarters

xkpa OUTA OUTB HA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four quarters
xkna OUTA OUTB FA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four quarters
xkpb OUTB OUTA HB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four quarters
xknb OUTB OUTA FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four quarters

* power-down parking
* OUTA goes high and OUTB low in every stage, a snapshot of the running wave, so the ring leaves
* power-down in its own mode. Each output carries one nfet and one pfet drain, used or not.
xzpA OUTA PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, heads and feet are off
xznA OUTA VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, OUTB's load
xznB OUTB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, heads and feet are off
xzpB OUTB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, OUTA's load
.ends ring_stage


.subckt ring_band BAND NB PB NBK PBK VDD VSS
xib BANDB BAND VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xibn BANDB BAND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
* full gates, because NB and PB both sit near mid-rail at some corner
xgn NB BAND NBK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pass, minimum
xgnp NB BANDB NBK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pass, minimum
xzn NBK BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the feet off
xgp PB BANDB PBK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pass, minimum
xgpn PB BAND PBK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pass, minimum
xzp PBK BAND VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the heads off
.ends ring_band

.subckt ring_bias VCTRL VMID BAND2 BAND1 BAND0 IBRG PD PDB NB NB2 NB1 NB0 PB PB2 PB1 PB0 VDD VSS
* IBRG diode and its filtered copies
* The diode and its copies are 2 um long, so that xpt's drain at TN, up to 0.47 V above xpd's at
* IBRG (-40 C, 1.71 V), moves the tails' current by half as much as at 1 um.
* The copies' gates see IBRG through a low-pass far below the loop's bandwidth, so the bias block's
* noise and the diode's own stay out of NB. A start-up switch shorts the resistor for a few hundred
* ns after IBRG appears, because the filter alone would take microseconds to settle.
xpd IBRG IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=2.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua diode, 0.75 v at ss_hot leaves the bias mirror its headroom; long, see below
xrf IBRG IBRGF VSS sky130_fd_pr__res_high_po w=0.35 l=1097 $ 1 mohm, with xcf and the copies' gates a low-pass near 130 khz
xcf IBRGF VDD sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 $ 0.37 pf, with the 0.85 pf of xpf's and xpt's gates the 1.2 pf that the bias slews at start-up
xsw IBRG FAST IBRGF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its charge is a small step on the filter
xpf NB IBRGF VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=2.0 m=8 mult=8 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 75 ua, with the converter's 30 ua the starving current at VMID
xpt TN IBRGF VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=2.0 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua tail copy, so the converter scales with IBRG
* xtn's drain sits where the tails' drains sit at VMID, below a copy of the pair's input device
* at the pair's current density, so the tails copy it at equal vds at every temperature.
xtn REPLICA TN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail mirror input
xreplica TN VMID REPLICA VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xn1 for twice its current
* start-up switch timing
* xct couples TIMER up with the supply, and xtr recharges it while IBRG carries no current. A copy
* of the tail current discharges it once the filtered line has come down to its operating point,
* and FAST follows TIMER through two inverters.
xsa ALIVE IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=2.0 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpd, 10 ua against xsb1 once IBRG runs
* The sink is two 10 um devices in series, because the kit's model of one 20 um device draws
* hundreds of microamps at ss and 125 C.
xsb1 ALIVE VDD SINK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with xsb2 1.5 to 4.8 ua, holds ALIVE low below about a third of IBRG
xsb2 SINK VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsb1
xtr TIMER ALIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, recharges xct
xtc TIMER TN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 ua, 300 ns on xct
xct TIMER VDD sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 180 ff
xbp TIMEB TIMER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xbn TIMEB TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xfp FAST TIMEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xfn FAST TIMEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
* converter, degenerated pair of split tails
xn1 PV VCTRL S1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and long, keeps the tail in saturation down to 0.5 v
xn2 DUMMY VMID S2 VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=1.0 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xn1
xrs S1 S2 VSS sky130_fd_pr__res_high_po w=0.35 l=43.5 $ 40 kohm, linear over about +-0.5 v around VMID
* The tails take xtn's unit width, because 1 um and 2 um devices differ in threshold in the kit's model.
xt1 S1 TN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua, half the tail on each side of the degeneration
xt2 S2 TN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua, half the tail on each side of the degeneration
xpv PV PV VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of xpd's size
* xn2 drains into a copy of xpv. With its drain at the supply, drain-induced barrier lowering
* gave it 5 % more current than xn1 at VMID.
xdummy DUMMY DUMMY VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpv, so xn2 sees xn1's vds
xpvm NB PV VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3x xpv, 30 ua at VMID, +-20 ua over the window
* foot and head references
* The references and the converter run at twice the current that one diode unit needs, which
* halves the noise power of their own devices referred to VCTRL and doubles the speed of NB and PB.
xnc NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 110 ua at VMID, vgs about 0.75 v at tt
xnp PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xnc
xpc PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 m=2 mult=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 2.5x xnp for the pfet's mobility
* power-down, every foot and head held off, and the converter's tails
xzn NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xzp PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xzt TN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static; xpt's leakage would lift TN and turn the tails on
* band switches
xb0 BAND0 NB PB NB0 PB0 VDD VSS ring_band
xb1 BAND1 NB PB NB1 PB1 VDD VSS ring_band
xb2 BAND2 NB PB NB2 PB2 VDD VSS ring_band
.ends ring_bias

* copy of NB and PB for the replica stages, and their band switches
.subckt ring_rbias NB PB BAND2 BAND1 BAND0 PD PDB NBR NBR2 NBR1 NBR0 PBR PBR2 PBR1 PBR0 VDD VSS
xpr NBR PB VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ one unit of xpc, the foot reference's current
xnr NBR NBR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit of xnc
xnq PBR NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit of xnp
xpq PBR PBR VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ one unit of xpc
xcn NBR VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about the gate load the ring's stages put on NB
xcp PBR VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about the gate load the ring's stages put on PB
xzn NBR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xzp PBR PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xb0 BAND0 NBR PBR NBR0 PBR0 VDD VSS ring_band
xb1 BAND1 NBR PBR NBR1 PBR1 VDD VSS ring_band
xb2 BAND2 NBR PBR NBR2 PBR2 VDD VSS ring_band
.ends ring_rbias

.subckt ring_select SEL INJ S SB VDD VSS
xsap SB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ closes the window, as strong as the stack below
xsbp SB INJ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum
xsan SB SEL SN VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ opens the window, stack of two
xsbn SN INJ VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two
xsip S SB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ eight mux gates, sel to s 150 ps at ss_hot
xsin S SB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ s falls as fast as it rises
.ends ring_select

.subckt ring VCTRL VMID BAND2 BAND1 BAND0 INJ3 INJ2 INJ1 INJ0 SEL REFP REFN IBRG PD
+ R0 R1 R2 R3 R4 R5 R6 R7 REFT VDD VSS

xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xbias VCTRL VMID BAND2 BAND1 BAND0 IBRG PD PDB NB NB2 NB1 NB0 PB PB2 PB1 PB0 VDD VSS ring_bias

* injection select, s = sel and inj
xsel0 SEL INJ0 S0 SB0 VDD VSS ring_select
xsel1 SEL INJ1 S1 SB1 VDD VSS ring_select
xsel2 SEL INJ2 S2 SB2 VDD VSS ring_select
xsel3 SEL INJ3 S3 SB3 VDD VSS ring_select

* reference through two replica stages on a copy of NB and PB
* REFP and REFN from refbuf are far sharper than a ring node, and a stage's edge follows its input
* edge. The second stage sees ring edges at its inputs, so REFT and REFTB match R7 and R3 in slope
* and skew, and REFT taps them for the detector through the same buffer and gate as CKW. With one
* stage the injection's neutral point lay 43 ps from R7 = REFT at tt. On the ring's own bias lines
* the replica kicked every stage once a reference cycle, 12 ps pk-pk of period at beta 0.
xrbias NB PB BAND2 BAND1 BAND0 PD PDB NBR NBR2 NBR1 NBR0 PBR PBR2 PBR1 PBR0 VDD VSS ring_rbias
xrepu REFN REFP NBR2 NBR1 NBR0 NBR PBR2 PBR1 PBR0 PBR PD PDB REFU REFUB VDD VSS ring_stage
xdrui REFU_X REFU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy phase buffer input, as R2's
xdruip REFU_X REFU VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy phase buffer input, as R2's
xdrubi REFUB_X REFUB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy phase buffer input, as R6's
xdrubip REFUB_X REFUB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy phase buffer input, as R6's
xrep REFUB REFU NBR2 NBR1 NBR0 NBR PBR2 PBR1 PBR0 PBR PD PDB REFT REFTB VDD VSS ring_stage
xdrbi REFTB_X REFTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy phase buffer input, as R3's
xdrbip REFTB_X REFTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy phase buffer input, as R3's
* estimated wire loads of the replica nodes, as trellis_core gives R2, R6 and R3, removed once
* the ring is drawn
cw_refu REFU VSS 3f
cw_refub REFUB VSS 3f
cw_reftb REFTB VSS 3f

* stage 0, one quarter per injection bit
xq00 R7 R3 REFT REFTB S0 SB0 NB2 NB1 NB0 NB PB2 PB1 PB0 PB R4 R0 VDD VSS ring_quarter
xq01 R7 R3 REFT REFTB S1 SB1 NB2 NB1 NB0 NB PB2 PB1 PB0 PB R4 R0 VDD VSS ring_quarter
xq02 R7 R3 REFT REFTB S2 SB2 NB2 NB1 NB0 NB PB2 PB1 PB0 PB R4 R0 VDD VSS ring_quarter
xq03 R7 R3 REFT REFTB S3 SB3 NB2 NB1 NB0 NB PB2 PB1 PB0 PB R4 R0 VDD VSS ring_quarter
* stage 0's parking, once for the four quarters, as in ring_stage
xzpA R4 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as ring_stage
xznA R4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as ring_stage
xznB R0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as ring_stage
xzpB R0 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as ring_stage

* stages 1 to 3
xq1 R0 R4 NB2 NB1 NB0 NB PB2 PB1 PB0 PB PD PDB R5 R1 VDD VSS ring_stage
xq2 R1 R5 NB2 NB1 NB0 NB PB2 PB1 PB0 PB PD PDB R6 R2 VDD VSS ring_stage
xq3 R2 R6 NB2 NB1 NB0 NB PB2 PB1 PB0 PB PD PDB R7 R3 VDD VSS ring_stage

.ends ring
