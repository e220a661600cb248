* behavioural missing-reference detector

.subckt refmon REF_LOG IBMON PD REFOK VDD VSS
.param t_out=20n td_pulse=200p
cref REF_LOG VSS 2f
rmon VDD IBMON 100k

* pulse on each rising edge
bra ra VSS V = 0.5*(1+tanh((V(REF_LOG,VSS)-0.5*V(VDD,VSS))/0.05))
rrad ra rad_rc 1k
crad rad_rc VSS {td_pulse/0.693/1k}
brad rad VSS V = 0.5*(1+tanh((V(rad_rc,VSS)-0.5)/0.05))
bpulse pulse VSS V = V(ra)*(1-V(rad))

* timer node, 1 V after t_out and emptied within the pulse, its charge fading above 1.5 V
ctim CT VSS 1p
rtim CT VSS 1g
bcharge VSS CT I = {1p/t_out}*0.5*(1-tanh((V(CT)-1.5)/0.05))
bempty CT VSS I = V(pulse)*V(CT)/20

brefok REFOK VSS V = V(VDD,VSS)*0.5*(1-tanh((V(CT)-1)/0.02))
.ends refmon
