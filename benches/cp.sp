charge pump with its bias and loop filter: current, mismatch, leakage, VMID, hold settling

.csparam vdd={vdd}

* blocks
xbias PD IBCP IBRG IBMON VDDB VSS bias
xcp UP UPB DN DNB IBCP ICP1 ICP0 HOLD PD VPUMP ZERO VMID VDDC VSS cp
vpump VPUMP VCTRL 0
xlpf VCTRL ZERO VSS lpf
cw_ibcp IBCP VSS 5f
cw_vctrl VCTRL VSS 10f
cw_zero ZERO VSS 5f
* the ring converter's gates and the wire to the ring
cw_vmid VMID VSS 10f
cvmid_load VMID VSS 20f
xring_load IBRG IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon_load IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one supply, sensed separately for the power figures
vss VSS 0 0
vdd VDD 0 {vdd}
vsense_bias VDD VDDB 0
vsense_cp VDD VDDC 0
vpd PD 0 0
vicp1 ICP1 0 0
vicp0 ICP0 0 {vdd}

* detector outputs, 250 ps pulses every 6.4 ns after 450 ns, through 500 ohm with 50 ps edges
vupd UPD 0 dc 0 pulse(0 {vdd} 450n 50p 50p 250p 6.4n)
vupbd UPBD 0 dc {vdd} pulse({vdd} 0 450n 50p 50p 250p 6.4n)
vdnd DND 0 dc 0 pulse(0 {vdd} 450n 50p 50p 250p 6.4n)
vdnbd DNBD 0 dc {vdd} pulse({vdd} 0 450n 50p 50p 250p 6.4n)
rup UPD UP 500
rupb UPBD UPB 500
rdn DND DN 500
rdnb DNBD DNB 500
cup UP VSS 2f
cupb UPB VSS 2f
cdn DN VSS 2f
cdnb DNB VSS 2f

* VCTRL forced through a switch: closed for the dc analyses and each transient's operating point,
* which also sets C1, and open from 20 ns while HOLD drives the filter
vforce VF 0 dc 0.85
vctl CTL 0 dc 1 pwl(0 1 20n 1 20.1n 0)
sforce VCTRL VF CTL 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e12
vhold HOLD 0 dc 0 pwl(0 0 20n 0 20.05n {vdd} 420n {vdd} 420.05n 0)

.control
set noaskquit

* supply power and VMID, both switches off, code 01
op
let cp_power_mw = i(vsense_cp) * vdd * 1e3
let bias_power_mw = i(vsense_bias) * vdd * 1e3
let vmid_v = v(vmid)
echo "cp_power_mw = $&cp_power_mw"
echo "bias_power_mw = $&bias_power_mw"
echo "vmid_v = $&vmid_v"

* VMID over the supply range at the corner's temperature
dc vdd 1.71 1.89 0.09
let vm = v(vmid)
let vmid_1v71_v = vm[0]
let vmid_1v80_v = vm[1]
let vmid_1v89_v = vm[2]
let vm = vm - 0.85
let vmid_error_mv = 1e3 * max(vecmax(vm), -vecmin(vm))
echo "vmid_1v71_v = $&vmid_1v71_v"
echo "vmid_1v80_v = $&vmid_1v80_v"
echo "vmid_1v89_v = $&vmid_1v89_v"
echo "vmid_error_mv = $&vmid_error_mv"

* pump current at every code, VCTRL at 0.85 V
alter vicp0 dc = 0
alter vupd dc = vdd
alter vupbd dc = 0
op
let icp_up_ua_00 = i(vforce) * 1e6
echo "icp_up_ua_00 = $&icp_up_ua_00"
alter vicp1 dc = vdd
op
let icp_up_ua_10 = i(vforce) * 1e6
echo "icp_up_ua_10 = $&icp_up_ua_10"
alter vicp0 dc = vdd
op
let icp_up_ua_11 = i(vforce) * 1e6
echo "icp_up_ua_11 = $&icp_up_ua_11"
alter vupd dc = 0
alter vupbd dc = vdd
alter vdnd dc = vdd
alter vdnbd dc = 0
op
let icp_dn_ua_11 = -i(vforce) * 1e6
echo "icp_dn_ua_11 = $&icp_dn_ua_11"
alter vicp0 dc = 0
op
let icp_dn_ua_10 = -i(vforce) * 1e6
echo "icp_dn_ua_10 = $&icp_dn_ua_10"
alter vicp1 dc = 0
op
let icp_dn_ua_00 = -i(vforce) * 1e6
echo "icp_dn_ua_00 = $&icp_dn_ua_00"

* code 01 over the control window: down, up, both off
alter vicp0 dc = vdd
dc vforce 0.5 1.2 0.01
let dn = -i(vforce)
set down_plot = $curplot
alter vdnd dc = 0
alter vdnbd dc = vdd
alter vupd dc = vdd
alter vupbd dc = 0
dc vforce 0.5 1.2 0.01
let up = i(vforce)
set up_plot = $curplot
alter vupd dc = 0
alter vupbd dc = vdd
dc vforce 0.5 1.2 0.01
let off = i(vforce)
set window_plot = $curplot
let up = {$up_plot}.up
let icp_up_min_ua = vecmin(up) * 1e6
let icp_up_max_ua = vecmax(up) * 1e6
let icp_dn_min_ua = vecmin({$down_plot}.dn) * 1e6
let icp_dn_max_ua = vecmax({$down_plot}.dn) * 1e6
let mismatch = 200 * (up - {$down_plot}.dn) / (up + {$down_plot}.dn)
let mismatch_max_pct = vecmax(abs(mismatch))
let leakage_na = vecmax(abs(off)) * 1e9
let icp_up_0v5_ua = up[0] * 1e6
let icp_up_1v2_ua = up[70] * 1e6
let icp_dn_0v5_ua = {$down_plot}.dn[0] * 1e6
let icp_dn_1v2_ua = {$down_plot}.dn[70] * 1e6
echo "icp_up_0v5_ua = $&icp_up_0v5_ua"
echo "icp_up_1v2_ua = $&icp_up_1v2_ua"
echo "icp_dn_0v5_ua = $&icp_dn_0v5_ua"
echo "icp_dn_1v2_ua = $&icp_dn_1v2_ua"
echo "icp_up_min_ua = $&icp_up_min_ua"
echo "icp_up_max_ua = $&icp_up_max_ua"
echo "icp_dn_min_ua = $&icp_dn_min_ua"
echo "icp_dn_max_ua = $&icp_dn_max_ua"
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "leakage_na = $&leakage_na"

* hold from 0.5 V: HOLD from 20 ns to 420 ns
alter vforce dc = 0.5
tran 0.1n 440n
let vmid = v(vmid)
let err_vctrl = abs(v(vctrl) - vmid)
let err_c1 = abs(v(zero) - vmid)
meas tran t_vctrl_low when err_vctrl=0.01 cross=last from=20n to=419n
meas tran t_c1_low when err_c1=0.01 cross=last from=20n to=419n
meas tran c1_low_200 find err_c1 at=220n
meas tran vctrl_low_200 find err_vctrl at=220n
let hold_vctrl_rise_ns = (t_vctrl_low - 20n) * 1e9
let hold_c1_rise_ns = (t_c1_low - 20n) * 1e9
let hold_c1_error_200ns_rise_mv = c1_low_200 * 1e3
let hold_vctrl_error_200ns_rise_mv = vctrl_low_200 * 1e3
echo "hold_vctrl_rise_ns = $&hold_vctrl_rise_ns"
echo "hold_c1_rise_ns = $&hold_c1_rise_ns"
echo "hold_c1_error_200ns_rise_mv = $&hold_c1_error_200ns_rise_mv"
echo "hold_vctrl_error_200ns_rise_mv = $&hold_vctrl_error_200ns_rise_mv"
set rise_plot = $curplot

* hold from 1.2 V, then 20 locked cycles of 250 ps pulses from 450 ns
alter vforce dc = 1.2
tran 0.1n 600n
let vmid = v(vmid)
let err_vctrl = abs(v(vctrl) - vmid)
let err_c1 = abs(v(zero) - vmid)
meas tran hold_vmid_v find vmid at=410n
meas tran t_vctrl_high when err_vctrl=0.01 cross=last from=20n to=419n
meas tran t_c1_high when err_c1=0.01 cross=last from=20n to=419n
meas tran c1_high_200 find err_c1 at=220n
meas tran vctrl_high_200 find err_vctrl at=220n
meas tran hold_peak_v min v(vctrl) from=20n to=419n
let hold_vctrl_fall_ns = (t_vctrl_high - 20n) * 1e9
let hold_c1_fall_ns = (t_c1_high - 20n) * 1e9
let hold_c1_error_200ns_fall_mv = c1_high_200 * 1e3
let hold_vctrl_error_200ns_fall_mv = vctrl_high_200 * 1e3
let hold_undershoot_mv = (hold_vmid_v - hold_peak_v) * 1e3
let hold_times = vector(4)
let hold_times[0] = {$rise_plot}.hold_vctrl_rise_ns
let hold_times[1] = {$rise_plot}.hold_c1_rise_ns
let hold_times[2] = hold_vctrl_fall_ns
let hold_times[3] = hold_c1_fall_ns
let hold_settle_ns = vecmax(hold_times)
echo "hold_vmid_v = $&hold_vmid_v"
echo "hold_vctrl_fall_ns = $&hold_vctrl_fall_ns"
echo "hold_c1_fall_ns = $&hold_c1_fall_ns"
echo "hold_c1_error_200ns_fall_mv = $&hold_c1_error_200ns_fall_mv"
echo "hold_vctrl_error_200ns_fall_mv = $&hold_vctrl_error_200ns_fall_mv"
echo "hold_undershoot_mv = $&hold_undershoot_mv"
echo "hold_settle_ns = $&hold_settle_ns"
* pump charge of 20 cycles with both switches pulsed together
meas tran qnet integ i(vpump) from=460n to=588n
let idle_error = v(xcp.idle) - v(vctrl)
meas tran idle_error_max max idle_error from=460n to=588n
meas tran idle_error_min min idle_error from=460n to=588n
let pulse_offset_ps = qnet / 20 / ({$window_plot}.icp_up_min_ua * 1e-6) * 1e12
let idle_error_max_mv = idle_error_max * 1e3
let idle_error_min_mv = idle_error_min * 1e3
echo "pulse_offset_ps = $&pulse_offset_ps"
echo "idle_error_max_mv = $&idle_error_max_mv"
echo "idle_error_min_mv = $&idle_error_min_mv"
.endc
.end
