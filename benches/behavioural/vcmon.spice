* behavioural control-voltage monitor

.subckt vcmon VCTRL IBMON PD VLOW VHIGH VDD VSS
.param vlow_trip=0.55 vhigh_trip=1.15 width=5m
cvctrl VCTRL VSS 5f

* the monitor diode as a resistor, so that the bias's sink sees a load
rmon VDD IBMON 100k

bvrefl VREFL VSS V = {vlow_trip}
bvrefh VREFH VSS V = {vhigh_trip}
blow VLOW VSS V = V(VDD,VSS)*0.5*(1+tanh((V(VREFL,VSS)-V(VCTRL,VSS))/{width}))
bhigh VHIGH VSS V = V(VDD,VSS)*0.5*(1+tanh((V(VCTRL,VSS)-V(VREFH,VSS))/{width}))
.ends vcmon
