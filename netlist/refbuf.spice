* reference buffer: injection pair, detector replica tap and logic copy

.subckt refbuf REF_IN REFT REF_PFD REF_LOG REFP REFN VDD VSS
* input stage
xnin X REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives both legs, 50 ohm source
xpin X REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives both legs, 50 ohm source
* true and complement legs, the pass gate standing in for one inverter
xntg T VDD X VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ matches the complement leg inverter
xptg T VSS X VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the complement leg inverter
xnc Y X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement leg, fanout 4
xpc Y X VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ complement leg, fanout 4
xnxa Y T VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak cross pair aligns the crossings
xpxa Y T VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak cross pair aligns the crossings
xnxb T Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak cross pair aligns the crossings
xpxb T Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak cross pair aligns the crossings
xnya REFN REFP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output cross pair, a quarter of the driver
xpya REFN REFP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ output cross pair, a quarter of the driver
xnyb REFP REFN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output cross pair, a quarter of the driver
xpyb REFP REFN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ output cross pair, a quarter of the driver
xnop REFP T VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ four selected mux legs and wire, 52 ps edge at ss
xpop REFP T VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ four selected mux legs and wire, 52 ps edge at ss
xnon REFN Y VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ four selected mux legs and wire, 52 ps edge at ss
xpon REFN Y VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ four selected mux legs and wire, 52 ps edge at ss
* logic copy
xnlog REF_LOG X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one small gate
xplog REF_LOG X VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one small gate
* replica of the phase buffer
xrn1 TAP_MID REFT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the ring node
xrp1 TAP_MID REFT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, 1.7 fF input
xrn2 TAP TAP_MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 3.3 into 24 fF, 56 ps fall
xrp2 TAP TAP_MID VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 2.5x n, 62 ps rise at tt
xcpad TAP VSS sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 $ 33 fF, the 24 fF phase load and wire and 9 fF (15 ps at tt) that put the pump's null on the injection's neutral point
xrldn VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ PH7's dummy load
xrldp VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PH7's dummy load
* replica of the divider load on ckw
xrnckw TAP_CKWB TAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverted ckw, one flop clock
xrpckw TAP_CKWB TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverted ckw, one flop clock
xrdn VSS TAP_CKWB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock gates of the retiming flop
xrdp VDD TAP_CKWB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock gates of the retiming flop
* replica of the feedback gate, enable tied high
xrpga TAP_FBN TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the one gate on ckw
xrpgb TAP_FBN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the one gate on ckw
xrnga TAP_FBN TAP TAP_S VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the one gate on ckw, clock on top
xrngb TAP_S VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the one gate on ckw
xrng REF_PFD TAP_FBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfd input and wire
xrpg REF_PFD TAP_FBN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfd input and wire
.ends refbuf
