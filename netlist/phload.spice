* gate load on an output phase, to give every phase buffer the divider's clock-input load

.subckt phload IN VDD VSS wn=1 wp=1
xn VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ gate only, width set per phase
xp VDD IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ gate only, width set per phase
.ends phload
