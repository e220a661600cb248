* behavioural phase load: the gate capacitance of the dummy, about 1.8 fF a micron of width

.subckt phload IN VDD VSS wn=1 wp=1
cg IN VSS {1.8e-15 * (wn + wp)}
.ends phload
