* control-voltage monitor, VCTRL against two taps of a resistor string fed from IBMON

.subckt vcmon VCTRL IBMON PD VLOW VHIGH VDD VSS
* monitor current and threshold string
xmd IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, half of IBMON, equal to the one in refmon
xms VREFH IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the diode, 2.5 uA into the string
xrh VREFH VREFL VSS sky130_fd_pr__res_high_po w=0.5 l=349 $ 0.6 V more at 2.5 uA, trimmed for the 1.15 V trip at tt
xrl VREFL VSS VSS sky130_fd_pr__res_high_po w=0.5 l=321 $ 0.55 V at 2.5 uA, trimmed for the 0.55 V trip at tt

* low comparator, pmos pair for the low common mode
xmtl TL IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the diode, 0.625 uA tail
xmil1 DL1 VCTRL TL TL sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 17, gate only on VCTRL
xmil2 DL2 VREFL TL TL sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 17
xmll1 DL1 DL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror load, gm/id 18
xmll2 DL2 DL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror load, gm/id 18

* high comparator, nmos pair for the high common mode
xmbp NB IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.625 uA into the tail diode
xmbn NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail diode
xmth TH NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.625 uA tail
xmih1 DH1 VCTRL TH VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 20, gate only on VCTRL
xmih2 DH2 VREFH TH VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 20
xmlh1 DH1 DH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt load keeps the pair saturated at 1.71 V
xmlh2 DH2 DH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt load keeps the pair saturated at 1.71 V

* second stages, each a copy of its mirror load against a copy of half the tail, so that they
* switch where the pair balances and the first stage's systematic offset drops out
xmsl1 L1 IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of the diode, 0.31 uA
xmsl2 L1 DL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as xmll2
xmsh1 H1 DH2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmlh2
xmsh2 H1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xmth, 0.31 uA

* flag drivers
xnl2 L2 L1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpl2 L2 L1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnl3 VLOW L2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic input and wire
xpl3 VLOW L2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic input and wire
xnh2 VHIGH H1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic input and wire
xph2 VHIGH H1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic input and wire

* power-down: both flags held low while IBMON is off
xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xzl L1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, VLOW low
xzh H1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, VHIGH low
.ends vcmon
