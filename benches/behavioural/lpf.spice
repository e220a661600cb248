* behavioural loop filter

.subckt lpf VCTRL VSS
r1 VCTRL mid 11k
c1 mid VSS 19p
c2 VCTRL VSS 1.6p
.ends lpf
