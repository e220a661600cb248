* behavioural tristate phase-frequency detector

.subckt pfd REF FB REFOK UP UPB DN DNB VDD VSS
.param td_edge=30p td_rst=190p

* edge pulses: input and its delayed copy
bra ra VSS V = 0.5*(1+tanh((V(REF,VSS)-0.5*V(VDD,VSS))/0.05))
rrad ra rad_rc 1k
crad rad_rc VSS {td_edge/0.693/1k}
brad rad VSS V = 1*0.5*(1+tanh((V(rad_rc,VSS)-0.5*1)/(0.05*1)))
bfa fa VSS V = 0.5*(1+tanh((V(FB,VSS)-0.5*V(VDD,VSS))/0.05))
rfad fa fad_rc 1k
cfad fad_rc VSS {td_edge/0.693/1k}
bfad fad VSS V = 1*0.5*(1+tanh((V(fad_rc,VSS)-0.5*1)/(0.05*1)))
* REFOK low holds both latches clear
bok ok VSS V = 0.5*(1+tanh((V(REFOK,VSS)-0.5*V(VDD,VSS))/0.05))
bsu su VSS V = V(ra)*(1-V(rad))*V(ok)
bsd sd VSS V = V(fa)*(1-V(fad))*V(ok)

* set-reset latches, 10 ps settling, both clear in the operating point
bqu qun VSS V = (time > 0 ? 1 : 0)*0.5*(1+tanh((V(su)+V(qu)*(1-V(rst))-0.5)/0.1))
rqu qun qu 1k
cqu qu VSS 10f
bqd qdn VSS V = (time > 0 ? 1 : 0)*0.5*(1+tanh((V(sd)+V(qd)*(1-V(rst))-0.5)/0.1))
rqd qdn qd 1k
cqd qd VSS 10f

* reset through the delay
band both VSS V = V(qu)*V(qd)
rrstd both rstd_rc 1k
crstd rstd_rc VSS {td_rst/0.693/1k}
brstd rstd VSS V = 1*0.5*(1+tanh((V(rstd_rc,VSS)-0.5*1)/(0.05*1)))
brst rst VSS V = max(0.5*(1+tanh((V(rstd)-0.5)/0.05)), 1-V(ok))

bup UP VSS V = V(VDD,VSS)*V(qu)
bupb UPB VSS V = V(VDD,VSS)*(1-V(qu))
bdn DN VSS V = V(VDD,VSS)*V(qd)
bdnb DNB VSS V = V(VDD,VSS)*(1-V(qd))
.ends pfd
