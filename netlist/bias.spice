* current reference of two cores with opposite temperature slopes and a start-up

.subckt bias PD IBCP IBRG IBMON VDD VSS

* core A, weak-inversion beta multiplier, 5.4 uA rising with temperature
xmn1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 5.4 uA
xmn2 PA NA NS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units of xmn1, n vt ln 8 across xra
xra NS VSS VSS sky130_fd_pr__res_high_po w=1 l=42 $ 14 kohm, 76 mV at 5.4 uA
xmp1 NA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.0 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 um for supply rejection with little gate load
xmp2 PA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.0 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xmp1

* core B, vgs over r, 10.5 uA falling with temperature
xmb1 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, vgs sets 0.58 V across xrb
xrb X VSS VSS sky130_fd_pr__res_high_po w=1 l=170 $ 56 kohm
xmb2 PB Y X VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vgs keeps Y under VDD minus the pmos drop
xmp3 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.0 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xmp2 for twice the current
xmp4 Y PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.0 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as xmp3

* ring sum, 44 % from core A for the flattest current over temperature
xmra NR PA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.36 l=2 ad=1.8444 as=1.8444 pd=13.3 ps=13.3 $ 4.3 uA of core A
xmrb NR PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.39 l=2 ad=2.4331 as=2.4331 pd=17.36 ps=17.36 $ 5.5 uA of core B
xmnr KR NR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit, 5 uA each
xmnrc NR NR KR VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt cascode on the same gate, about 0.2 V across xmnr

* pump sum, 36 % from core A so that its current times a res_high_po is flat
xmca NC PA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.24 l=2 ad=1.5196 as=1.5196 pd=11.06 ps=11.06 $ 3.6 uA of core A
xmcb NC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.87 l=2 ad=2.8623 as=2.8623 pd=20.32 ps=20.32 $ 6.4 uA of core B
xmnc KC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit, 5 uA each
xmncc NC NC KC VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cascode as xmnrc

* outputs
xmo1 K1 NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 10 uA to the pump
xmo1c IBCP NC K1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode of xmo1
xmo2 K2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 10 uA to the ring
xmo2c IBRG NR K2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode of xmo2
xmo3 K3 NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of the pump sum, so the monitors' trip voltages are flat
xmo3c IBMON NC K3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode of xmo3

* start-up
* STA and STB are pulled high while their core is off, and the kick devices then pull the pmos
* gates down. Both pull-ups are gated by PD and clamped low in power-down.
xmsua STA PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xmsda STA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, overpowers xmsua with NA in weak inversion
xmska PA STA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current a few uA
xmspa STA PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmsub STB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xmsdb STB Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ senses Y, which sits 1.3 V up once core B conducts
xmskb PB STB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current a few uA
xmspb STB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* power-down
xmin PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmip PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xmppa PA PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls the core A pmos gates to VDD
xmppb PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls the core B pmos gates to VDD
xmpna NA PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls the core A nmos gates to VSS
xmpnb Y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns xmb2 off
xmpnr NR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the ring sum off
xmpnc NC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the pump sum off
* the outputs pulled to VDD, so every pmos mirror they feed is off, not left to leakage
xmpoc IBCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little leakage into IBCP at 125 C
xmpor IBRG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmpoc
xmpom IBMON PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmpoc
.ends bias
