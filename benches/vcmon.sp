control-voltage monitor trip points by a slow VCTRL ramp
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
vhalf half 0 {vdd/2}
vpd pd 0 0
xbias pd ibcp ibrg ibmon vdd 0 bias
xcp_load ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xring_load ibrg ibrg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the other monitor on IBMON, as in the core, with its reference stopped
vref_log ref_log 0 0
xpartner ref_log ibmon 0 refok vdd 0 refmon
cw_ibmon ibmon 0 5f
* VCTRL held mid-window, then up past the top threshold and down past the bottom one, 18 uV/ns
vramp vsrc 0 pwl(0 0.85 1u 0.85 26u 1.3 76u 0.4 81u 0.4 86u 0.85)
rvc vsrc vctrl 10k
cw_vctrl vctrl 0 10f
xdut vctrl ibmon 0 vlow vhigh vddm 0 vcmon
* next stages: one logic gate on each flag
xnl lb vlow 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl lb vlow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh hb vhigh 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xph hb vhigh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vlow vlow 0 10f
cw_vhigh vhigh 0 10f
.tran 10n 86u 0 50n
.control
run
let vh = v(half)[0]
let supply = v(vdd)[0]

* flag edges and VCTRL at each
let t_hi_up = -1
let t_hi_dn = -1
let t_lo_up = -1
let t_lo_dn = -1
meas tran t_hi_up when v(vhigh)=$&vh rise=1 from=1u to=76u
meas tran t_hi_dn when v(vhigh)=$&vh fall=1 from=26u to=76u
meas tran t_lo_up when v(vlow)=$&vh rise=1 from=26u to=81u
meas tran t_lo_dn when v(vlow)=$&vh fall=1 from=76u to=86u
let vhigh_trip_v = -1
let vhigh_release_v = -1
let vlow_trip_v = -1
let vlow_release_v = -1
if t_hi_up gt 0
  meas tran vhigh_trip_v find v(vctrl) at=$&t_hi_up
end
if t_hi_dn gt 0
  meas tran vhigh_release_v find v(vctrl) at=$&t_hi_dn
end
if t_lo_up gt 0
  meas tran vlow_trip_v find v(vctrl) at=$&t_lo_up
end
if t_lo_dn gt 0
  meas tran vlow_release_v find v(vctrl) at=$&t_lo_dn
end

* thresholds at the string taps, and the supply with VCTRL mid-window
let idd = 0
let vrefl = 0
let vrefh = 0
meas tran idd avg i(vddm) from=0.5u to=1u
meas tran vrefl avg v(xdut.vrefl) from=0.5u to=1u
meas tran vrefh avg v(xdut.vrefh) from=0.5u to=1u
let power_uw = -idd*supply*1e6
let vrefl_v = vrefl
let vrefh_v = vrefh
let hysteresis_low_mv = (vlow_release_v - vlow_trip_v)*1e3
let hysteresis_high_mv = (vhigh_trip_v - vhigh_release_v)*1e3
let offset_low_mv = (vlow_trip_v - vrefl)*1e3
let offset_high_mv = (vhigh_trip_v - vrefh)*1e3
echo vlow_trip_v = $&vlow_trip_v
echo vhigh_trip_v = $&vhigh_trip_v
echo power_uw = $&power_uw
echo vrefl_v = $&vrefl_v
echo vrefh_v = $&vrefh_v
echo offset_low_mv = $&offset_low_mv
echo offset_high_mv = $&offset_high_mv
echo hysteresis_low_mv = $&hysteresis_low_mv
echo hysteresis_high_mv = $&hysteresis_high_mv
.endc
.end
