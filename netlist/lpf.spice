* loop filter: series R1 and C1 with shunt C2

.subckt lpf VCTRL ZERO VSS
xr1 VCTRL ZERO VSS sky130_fd_pr__res_high_po w=1 l=31.2 $ 10.5 kohm, crossover 3 MHz at 200 MHz/V
* met3 bottom plates (c1) go to VSS, so their substrate capacitance is shorted and only the top
* plates load VCTRL and ZERO
xc1 ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=25 mult=25 $ 20.3 pF, zero at crossover / 4
* C2 is half the 3 x crossover value: the ring's gain reaches 520 MHz/V at ff_cold, where the
* crossover lands near 8 MHz, and the pole must stay well above it there
xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 0.91 pF, pole at 6 x the 3 MHz crossover
.ends lpf
