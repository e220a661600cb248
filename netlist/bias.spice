* beta-multiplier bias with start-up and power-down

.subckt bias PD IBCP IBRG VDD VSS

* core
xmn1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.001 as=2.001 pd=14.38 ps=14.38 $ gm/id 15 at 10 uA, long for matching
xmn2 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=1 m=4 ad=2.001 as=2.001 pd=14.38 ps=14.38 $ 4 units of xmn1, sets the beta-multiplier ratio
xr1 NS VSS VSS sky130_fd_pr__res_high_po w=1 l=17.6 $ trimmed by ngspice for 10 uA at tt
xmp1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=11.5 l=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 $ gm/id 11 at 10 uA
xmp2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=11.5 l=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 $ same as xmp1

* outputs
xmo1 IBCP NG VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.001 as=2.001 pd=14.38 ps=14.38 $ copy of xmn1, 10 uA to the pump
xmo2 IBRG NG VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.001 as=2.001 pd=14.38 ps=14.38 $ copy of xmn1, 10 uA to the ring

* start-up
* ST is pulled high while NG is low, and xmsk then pulls PG down until the core conducts.
* The pull-up is gated by PD and xmsp clamps ST in power-down, so start-up never fights PD.
xmsu ST PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xmsd ST NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers xmsu once NG is up
xmsk PG ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current a few uA
xmsp ST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* power-down
xmin PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmip PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xmpp PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls the pmos gates to VDD
xmpn NG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls the nmos gates to VSS
.ends bias
