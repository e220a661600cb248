missing-reference detector: reference stopped low, restarted, stopped high, restarted
.param tref=6.4n
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
vhalf half 0 {vdd/2}
vtref tref 0 {tref}
vpd pd 0 0
xbias pd ibcp ibrg ibmon vdd 0 bias
xcp_load ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xring_load ibrg ibrg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the other monitor on IBMON, as in the core, with VCTRL mid-window
vvctrl vctrl 0 0.85
xpartner vctrl ibmon 0 vlow vhigh vdd 0 vcmon
cw_ibmon ibmon 0 5f

* reference gated by two nand gates: ena low stops it low, enb low stops it high
vclk clk 0 pulse(0 {vdd} 5n 50p 50p {tref/2-50p} {tref})
vena ena 0 pwl(0 {vdd} 201n {vdd} 201.1n 0 400n 0 400.1n {vdd})
venb enb 0 pwl(0 {vdd} 601n {vdd} 601.1n 0 800n 0 800.1n {vdd})
xna1 xa clk na1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 na1 ena 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa1 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2 xa ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1 ref_log xa nb1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 nb1 enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 ref_log xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 ref_log enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ref_log ref_log 0 10f
xdut ref_log ibmon 0 refok vddm 0 refmon
* next stages: the logic's input on REF_LOG, the divider's select gate and the detector's reset foot on REFOK
xnl lb ref_log 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl lb ref_log vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns sb refok 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps sb refok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp pb refok 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp pb refok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_refok refok 0 10f
.tran 10p 900n 0 50p
.control
run
let vh = v(half)[0]
let tp = v(tref)[0]
let supply = v(vdd)[0]

* REFOK falls after each stop and rises after each return
let t_fall_low = -1
let t_rise_low = -1
let t_fall_high = -1
let t_rise_high = -1
meas tran t_fall_low when v(refok)=$&vh fall=1 from=150n to=400n
meas tran t_rise_low when v(refok)=$&vh rise=1 from=400n to=600n
meas tran t_fall_high when v(refok)=$&vh fall=1 from=550n to=800n
meas tran t_rise_high when v(refok)=$&vh rise=1 from=800n to=900n

* last reference edge before each stop, first one after each return
let t_last_low = -1
let t_last_high = -1
let t_back_low = -1
let t_back_high = -1
meas tran t_last_low when v(ref_log)=$&vh fall=last from=150n to=400n
meas tran t_last_high when v(ref_log)=$&vh rise=last from=550n to=800n
meas tran t_back_low when v(ref_log)=$&vh cross=1 from=400n to=600n
meas tran t_back_high when v(ref_log)=$&vh cross=1 from=800n to=900n
let stop_detect_low_ns = -1
let stop_detect_high_ns = -1
let recover_low_ref_cycles = -1
let recover_high_ref_cycles = -1
let found = 0
if t_fall_low gt 0 and t_last_low gt 0
  let stop_detect_low_ns = (t_fall_low - t_last_low)*1e9
  let found = found + 1
end
if t_fall_high gt 0 and t_last_high gt 0
  let stop_detect_high_ns = (t_fall_high - t_last_high)*1e9
  let found = found + 1
end
if t_rise_low gt 0 and t_back_low gt 0
  let recover_low_ref_cycles = (t_rise_low - t_back_low)/tp
  let found = found + 1
end
if t_rise_high gt 0 and t_back_high gt 0
  let recover_high_ref_cycles = (t_rise_high - t_back_high)/tp
  let found = found + 1
end
let stop_detect_ns = -1
let recover_ref_cycles = -1
if found eq 4
  let stop_detect_ns = max(stop_detect_low_ns, stop_detect_high_ns)
  let recover_ref_cycles = max(recover_low_ref_cycles, recover_high_ref_cycles)
end

* REFOK steady while the reference runs, the capacitor's margin and the power
let refok_min_first = 0
let refok_min_second = 0
let ct_peak_v = 0
let idd = 0
meas tran refok_min_first min v(refok) from=50n to=200n
meas tran refok_min_second min v(refok) from=420n to=600n
let refok_min_v = min(refok_min_first, refok_min_second)
meas tran ct_peak_v max v(xdut.ct) from=100n to=200n
meas tran idd avg i(vddm) from=100n to=200n
let power_uw = -idd*supply*1e6
echo stop_detect_ns = $&stop_detect_ns
echo stop_detect_low_ns = $&stop_detect_low_ns
echo stop_detect_high_ns = $&stop_detect_high_ns
echo recover_low_ref_cycles = $&recover_low_ref_cycles
echo recover_high_ref_cycles = $&recover_high_ref_cycles
echo recover_ref_cycles = $&recover_ref_cycles
echo refok_min_v = $&refok_min_v
echo ct_peak_v = $&ct_peak_v
echo power_uw = $&power_uw
.endc
.end
