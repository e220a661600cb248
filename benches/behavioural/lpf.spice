* behavioural loop filter

.subckt lpf VCTRL ZERO VSS
r1 VCTRL ZERO 11k
c1 ZERO VSS 19p
c2 VCTRL VSS 1.6p
.ends lpf
