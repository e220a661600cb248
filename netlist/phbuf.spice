* phase buffer: ring node to one output phase, same polarity
*
* Each buffer has a second output stage on MID. In phbuf_fb, R7's buffer, it clocks the
* divider's feedback gate (CKW), so FB no longer moves with the user's load on PH7. Here it
* drives a copy of CKW's gate load, so that every MID, and so every phase, carries the same load.

.subckt phbuf IN OUT VDD VSS
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the ring node
xp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, 1.7 fF input
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 3.3 into 24 fF, 56 ps fall
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 2.5x n, 62 ps rise at tt
xn3 AUX MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as phbuf_fb's feedback stage
xp3 AUX MID VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as phbuf_fb's feedback stage
* the divider's gates on CKW: its local inverter and the feedback nand's clock input
xln VSS AUX VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate only, xnckw and xnga
xlp VDD AUX VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate only, xpckw and xpga
.ends phbuf
