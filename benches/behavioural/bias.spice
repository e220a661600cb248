* behavioural bias

.subckt bias PD IBCP IBRG IBMON VDD VSS
.param ib=10u

* sinks fade out near VSS so an open port is not driven negative
bcp IBCP VSS I = {ib}*0.5*(1-tanh((V(PD,VSS)-0.5*V(VDD,VSS))/0.05))*tanh(max(V(IBCP,VSS),0)/0.1)
brg IBRG VSS I = {ib}*0.5*(1-tanh((V(PD,VSS)-0.5*V(VDD,VSS))/0.05))*tanh(max(V(IBRG,VSS),0)/0.1)
bmn IBMON VSS I = 0.5*{ib}*0.5*(1-tanh((V(PD,VSS)-0.5*V(VDD,VSS))/0.05))*tanh(max(V(IBMON,VSS),0)/0.1)
.ends bias
