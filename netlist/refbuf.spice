* reference buffer: injection pair, detector replica tap and logic copy

.subckt refbuf REF_IN PD REFT REF_PFD REF_LOG REFP REFN VDD VSS
* input stage, a nor with PD, so in power-down X sits low and REF_IN moves only the logic copy
xnin X REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives both legs, 50 ohm source
xpin X REF_IN XS VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice the lone inverter's 12 um, for the stack
xpis XS PD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ static, as wide as xpin so the stack keeps the edge
xnis X PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, overpowers the cross pair's 2 um pfet holding T, and through the pass gate X, high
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
* logic copy, straight from REF_IN and not gated by PD: the logic's clock, clk78, must run while
* the logic holds PD high, or the sequencer could never leave power-down
xnli XL REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one small gate, 1.5 um on the 30 um of REF_IN
xpli XL REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one small gate, 1.5 um on the 30 um of REF_IN
xnlog REF_LOG XL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one small gate
xplog REF_LOG XL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one small gate
* replica of R7's phase buffer, phbuf_fb: the detector's reference comes from the copy of its
* feedback stage, loaded as CKW is, and the copy of its output stage carries a phase's gate load
xrn1 TAP_MID REFT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as phbuf's first stage
xrp1 TAP_MID REFT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as phbuf's first stage
xrn2 TAP_OUT TAP_MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as phbuf's output stage
xrp2 TAP_OUT TAP_MID VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ as phbuf's output stage
xrldn VSS TAP_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a phase's 8 um of gate, as PH7's phload
xrldp VDD TAP_OUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a phase's 8 um of gate, as PH7's phload
xrn3 TAP TAP_MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as phbuf_fb's feedback stage
xrp3 TAP TAP_MID VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as phbuf_fb's feedback stage
* TAP carries CKW's load: the estimated wire, the divider's local inverter and the feedback gate
cw_tap TAP VSS 4f
* trim, gate load as the rest: REF_PFD later by about 18 ps at tt, so the pump's null with
* injection at beta 1/2 sits on that injection's neutral point (+9.6, +17.8 and +21.8 ps from it
* at tt, ss_hot and ff_cold without the trim)
xrtn VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate only, trim
xrtp VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ gate only, trim
* replica of the divider load on ckw
xrnckw TAP_CKWB TAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverted ckw, one flop clock
xrpckw TAP_CKWB TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverted ckw, one flop clock
xrdn VSS TAP_CKWB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock gates of the retiming flop
xrdp VDD TAP_CKWB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock gates of the retiming flop
* replica of the feedback gate, enable tied high
xrpga TAP_FBN TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the one gate on ckw
xrpgb TAP_FBN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the one gate on ckw
xrnga TAP_FBN TAP TAP_S VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the one gate on ckw, clock on top
xrngb TAP_S VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the one gate on ckw
xrng REF_PFD TAP_FBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfd input and wire
xrpg REF_PFD TAP_FBN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfd input and wire
.ends refbuf
