* behavioural eight-phase ring with realignment

.subckt ring VCTRL VMID BAND2 BAND1 BAND0 INJ3 INJ2 INJ1 INJ0 SEL REFP REFN IBRG PD
+ R0 R1 R2 R3 R4 R5 R6 R7 REFT VDD VSS
.param fnom=0.625 fmid=0.625 fstep=0.05 kvco=0.2 vmid=0.85 sharp=15 window=0.1

* diode load at the bias port, and input loads
rdiode VDD IBRG 60k
cinp REFP VSS 2f
cinn REFN VSS 2f
csel SEL VSS 2f
cvmid VMID VSS 1f

* the replica stage's output is REFP itself here
breft REFT VSS V = V(REFP,VSS)

* tuning in GHz, band 4 at vmid gives fmid
bband band VSS V = 4*0.5*(1+tanh((V(BAND2,VSS)-0.5*V(VDD,VSS))/0.05))
+ +2*0.5*(1+tanh((V(BAND1,VSS)-0.5*V(VDD,VSS))/0.05))+0.5*(1+tanh((V(BAND0,VSS)-0.5*V(VDD,VSS))/0.05))
bfreq freq VSS V = max({fmid}+{fstep}*(V(band)-4)+{kvco}*(V(VCTRL,VSS)-{vmid}), 0.05)

* injection strength: k of four quarters gives beta k/4, capped below 1
bcount count VSS V = 0.5*(1+tanh((V(INJ0,VSS)-0.5*V(VDD,VSS))/0.05))+0.5*(1+tanh((V(INJ1,VSS)-0.5*V(VDD,VSS))/0.05))
+ +0.5*(1+tanh((V(INJ2,VSS)-0.5*V(VDD,VSS))/0.05))+0.5*(1+tanh((V(INJ3,VSS)-0.5*V(VDD,VSS))/0.05))
bgain gain VSS V = -ln(1-min(V(count)/4, 0.99))/{window}

* time since REFP rose, in ns, cleared while REFP is low
blr lr VSS V = 0.5*(1+tanh((V(REFP,VSS)-0.5*V(VDD,VSS))/0.05))
ctim tim VSS 1n
btim VSS tim I = 1n*(1e9*V(lr)-(1-V(lr))*V(tim)/10p)

* realignment window: first 100 ps after REFP rises, while SEL is high
bwin win VSS V = V(lr)*0.5*(1+tanh(({window}-V(tim))/0.005))*0.5*(1+tanh((V(SEL,VSS)-0.5*V(VDD,VSS))/0.05))

* phase in cycles against a free fnom clock, held at zero in the operating point because the
* drive has no DC path; the pull relaxes the R7 error, wrapped to half a cycle, to 1-beta over the
* window, and is written inline so the wrap never jumps outside the window
cphi phi VSS 1n
rphi phi VSS 1e12
bphi VSS phi I = (time > 0 ? 1 : 0)*((V(freq)-{fnom})-(V(win) > 1e-6 ? V(gain)*V(win)
+ *({fnom}*1e9*time+V(phi)-0.875-V(freq)*V(tim)-floor({fnom}*1e9*time+V(phi)-0.375-V(freq)*V(tim))) : 0))

br0 R0 VSS V = V(VDD,VSS)*0.5*(1+tanh({sharp}*sin(6.283185307179586*({fnom}*1e9*time+V(phi)))))
br1 R1 VSS V = V(VDD,VSS)*0.5*(1+tanh({sharp}*sin(6.283185307179586*({fnom}*1e9*time+V(phi)-0.125))))
br2 R2 VSS V = V(VDD,VSS)*0.5*(1+tanh({sharp}*sin(6.283185307179586*({fnom}*1e9*time+V(phi)-0.25))))
br3 R3 VSS V = V(VDD,VSS)*0.5*(1+tanh({sharp}*sin(6.283185307179586*({fnom}*1e9*time+V(phi)-0.375))))
br4 R4 VSS V = V(VDD,VSS)*0.5*(1+tanh({sharp}*sin(6.283185307179586*({fnom}*1e9*time+V(phi)-0.5))))
br5 R5 VSS V = V(VDD,VSS)*0.5*(1+tanh({sharp}*sin(6.283185307179586*({fnom}*1e9*time+V(phi)-0.625))))
br6 R6 VSS V = V(VDD,VSS)*0.5*(1+tanh({sharp}*sin(6.283185307179586*({fnom}*1e9*time+V(phi)-0.75))))
br7 R7 VSS V = V(VDD,VSS)*0.5*(1+tanh({sharp}*sin(6.283185307179586*({fnom}*1e9*time+V(phi)-0.875))))
.ends ring
