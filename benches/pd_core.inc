* trellis_core in power-down with the logic's register values and its loads, for pd.sp and
* restart.sp

.include $ROOT/netlist/trellis_core.spice

* sources
vdd VDD 0 {vdd}
vsense VDD VDDC 0
* REF_IN low through the reference's 50 ohm
vref REFS 0 0
rref REFS REF_IN 50
* the logic's register values: band 3, beta 1/2, pump code 1, HOLD low, and RSTB high, so the
* divider is held by PD alone
vb2 BAND2 0 0
vb1 BAND1 0 {vdd}
vb0 BAND0 0 {vdd}
vi3 INJ3 0 0
vi2 INJ2 0 0
vi1 INJ1 0 {vdd}
vi0 INJ0 0 {vdd}
vicp1 ICP1 0 0
vicp0 ICP0 0 {vdd}
vhold HOLD 0 0
vrstb RSTB 0 {vdd}
* dc value for the operating point; the transient leaves power-down at 20 ns
vpd PDS 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd PDS PD 1k

* device under test
xcore REF_IN BAND2 BAND1 BAND0 INJ3 INJ2 INJ1 INJ0 ICP1 ICP0 HOLD PD RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 REF_LOG DIV8 VCTRL VDDC 0 trellis_core

* loads: 20 fF on each phase, one logic gate on REF_LOG and DIV8
cph0 PH0 0 20f
cph1 PH1 0 20f
cph2 PH2 0 20f
cph3 PH3 0 20f
cph4 PH4 0 20f
cph5 PH5 0 20f
cph6 PH6 0 20f
cph7 PH7 0 20f
xlrn RLB REF_LOG 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlrp RLB REF_LOG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn DLB DIV8 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xldp DLB DIV8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
