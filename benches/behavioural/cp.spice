* behavioural charge pump

.subckt cp UP UPB DN DNB IBCP ICP1 ICP0 HOLD PD VCTRL ZERO VMID VDD VSS
.param iunit=20u rhold=1k rbypass=1k vmid=0.85

* diode load at the bias port
rdiode VDD IBCP 60k

blvl lup VSS V = 0.5*(1+tanh((V(UP,VSS)-0.5*V(VDD,VSS))/0.05))
bldn ldn VSS V = 0.5*(1+tanh((V(DN,VSS)-0.5*V(VDD,VSS))/0.05))
blhd lhold VSS V = 0.5*(1+tanh((V(HOLD,VSS)-0.5*V(VDD,VSS))/0.05))
bcode code VSS V = 1+2*0.5*(1+tanh((V(ICP1,VSS)-0.5*V(VDD,VSS))/0.05))+0.5*(1+tanh((V(ICP0,VSS)-0.5*V(VDD,VSS))/0.05))

* pump currents with soft compliance near the rails
bsrc VSS VCTRL I = {iunit}*V(code)*(1-V(lhold))*(V(lup)*tanh(max(V(VDD,VCTRL),0)/0.15)-V(ldn)*tanh(max(V(VCTRL,VSS),0)/0.15))

* window centre, and hold drives the control node to it with R1 bypassed
bmid VMID VSS V = {vmid}
bhold VCTRL VSS I = V(lhold)*(V(VCTRL,VSS)-V(VMID,VSS))/{rhold}
bzero VCTRL ZERO I = V(lhold)*V(VCTRL,ZERO)/{rbypass}
.ends cp
