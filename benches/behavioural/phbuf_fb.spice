* behavioural phase buffer of R7, with the divider's feedback clock CKW beside PH7

.subckt phbuf_fb IN OUT CKW VDD VSS
.param td_ph=70p
cin IN VSS 2f
bsq sq VSS V = V(VDD,VSS)*0.5*(1+tanh((V(IN,VSS)-0.5*V(VDD,VSS))/0.25))
rdeld sq dl_rc 1k
cdeld dl_rc VSS {td_ph/0.693/1k}
bdeld dl VSS V = V(VDD,VSS)*0.5*(1+tanh((V(dl_rc,VSS)-0.5*V(VDD,VSS))/(0.05*V(VDD,VSS))))
bout OUT VSS V = V(dl,VSS)
bckw CKW VSS V = V(dl,VSS)
.ends phbuf_fb
