* behavioural reference buffer

.subckt refbuf REF_IN PD REFT REF_PFD REF_LOG REFP REFN VDD VSS
.param td_buf=60p td_tap=100p td_log=80p
cin REF_IN VSS 5f

* squared input, 40 ps edges from the 100 ps source
bsq sq VSS V = V(VDD,VSS)*0.5*(1+tanh((V(REF_IN,VSS)-0.5*V(VDD,VSS))/0.25))

* delays as rc stages, squared again
rbufd sq p_rc 1k
cbufd p_rc VSS {td_buf/0.693/1k}
bbufd p VSS V = V(VDD,VSS)*0.5*(1+tanh((V(p_rc,VSS)-0.5*V(VDD,VSS))/(0.05*V(VDD,VSS))))
bp REFP VSS V = V(p,VSS)
bn REFN VSS V = V(VDD,VSS)-V(p,VSS)

* detector copy of REFT delayed by the phase buffer and feedback gate
creft REFT VSS 2f
btap tapin VSS V = V(REFT,VSS)
rtapd tapin tap_rc 1k
ctapd tap_rc VSS {td_tap/0.693/1k}
btapd tap VSS V = V(VDD,VSS)*0.5*(1+tanh((V(tap_rc,VSS)-0.5*V(VDD,VSS))/(0.05*V(VDD,VSS))))
bpfd REF_PFD VSS V = V(tap,VSS)

rlogd sq lg_rc 1k
clogd lg_rc VSS {td_log/0.693/1k}
blogd lg VSS V = V(VDD,VSS)*0.5*(1+tanh((V(lg_rc,VSS)-0.5*V(VDD,VSS))/(0.05*V(VDD,VSS))))
blog REF_LOG VSS V = V(lg,VSS)
.ends refbuf
