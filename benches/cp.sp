charge pump with its bias and loop filter: current, mismatch, leakage, hold slew

.csparam vdd={vdd}

* blocks
xbias PD IBCP IBRG VDDB VSS bias
xcp UP UPB DN DNB IBCP ICP1 ICP0 HOLD VPUMP VDDC VSS cp
vpump VPUMP VCTRL 0
xlpf VCTRL VSS lpf
cw_ibcp IBCP VSS 5f
cw_vctrl VCTRL VSS 10f
xring_load IBRG IBRG VDDB VDDB sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* supplies, separate for the power figures
vss VSS 0 0
vddb VDDB 0 {vdd}
vddc VDDC 0 {vdd}
vpd PD 0 0
vicp1 ICP1 0 0
vicp0 ICP0 0 {vdd}

* detector outputs, 250 ps pulses every 6.4 ns after 4.25 us, through 500 ohm with 50 ps edges
vupd UPD 0 dc 0 pulse(0 {vdd} 4250n 50p 50p 250p 6.4n)
vupbd UPBD 0 dc {vdd} pulse({vdd} 0 4250n 50p 50p 250p 6.4n)
vdnd DND 0 dc 0 pulse(0 {vdd} 4250n 50p 50p 250p 6.4n)
vdnbd DNBD 0 dc {vdd} pulse({vdd} 0 4250n 50p 50p 250p 6.4n)
rup UPD UP 500
rupb UPBD UPB 500
rdn DND DN 500
rdnb DNBD DNB 500
cup UP VSS 2f
cupb UPB VSS 2f
cdn DN VSS 2f
cdnb DNB VSS 2f

* VCTRL forced through a switch: closed for the dc sweeps, open while HOLD drives the filter
vforce VF 0 dc 0.85 pwl(0 0.5 1600n 0.5 1620n 1.2 4150n 1.2 4180n 0.85)
vctl CTL 0 dc 1 pwl(0 1 20n 1 20.1n 0 1620n 0 1620.1n 1 2600n 1 2600.1n 0 4200n 0 4200.1n 1)
sforce VCTRL VF CTL 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e12
vhold HOLD 0 dc 0 pwl(0 0 20n 0 20.05n {vdd} 1620n {vdd} 1620.05n 0 2600n 0 2600.05n {vdd} 4200n {vdd} 4200.05n 0)

.control
set noaskquit

* supply power, both switches off, code 01
op
let cp_power_mw = -i(vddc) * vdd * 1e3
let bias_power_mw = -i(vddb) * vdd * 1e3
echo "cp_power_mw = $&cp_power_mw"
echo "bias_power_mw = $&bias_power_mw"
let ibcp_ua = @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "ibcp_ua = $&ibcp_ua"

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
echo "icp_up_min_ua = $&icp_up_min_ua"
echo "icp_up_max_ua = $&icp_up_max_ua"
echo "icp_dn_min_ua = $&icp_dn_min_ua"
echo "icp_dn_max_ua = $&icp_dn_max_ua"
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "leakage_na = $&leakage_na"

* hold from 0.5 V at 20 ns and from 1.2 V at 2.6 us, then 20 locked cycles of 250 ps pulses
tran 0.1n 4450n
let vmid = v(xcp.vmid)
let err_vctrl = v(vctrl) - vmid
let err_c1 = v(xlpf.zero) - vmid
meas tran hold_vmid_v find vmid at=1600n
meas tran t_vctrl_low when err_vctrl=-0.01 cross=last from=20n to=1610n
meas tran t_c1_low when err_c1=-0.01 cross=last from=20n to=1610n
meas tran t_vctrl_high when err_vctrl=0.01 cross=last from=2600n to=4190n
meas tran t_c1_high when err_c1=0.01 cross=last from=2600n to=4190n
meas tran c1_low_200 find err_c1 at=220n
meas tran c1_high_200 find err_c1 at=2800n
meas tran hold_peak_v max v(vctrl) from=20n to=1610n
let hold_vctrl_rise_ns = (t_vctrl_low - 20n) * 1e9
let hold_c1_rise_ns = (t_c1_low - 20n) * 1e9
let hold_vctrl_fall_ns = (t_vctrl_high - 2600n) * 1e9
let hold_c1_fall_ns = (t_c1_high - 2600n) * 1e9
let hold_overshoot_mv = (hold_peak_v - hold_vmid_v) * 1e3
echo "hold_vmid_v = $&hold_vmid_v"
echo "hold_vctrl_rise_ns = $&hold_vctrl_rise_ns"
echo "hold_c1_rise_ns = $&hold_c1_rise_ns"
echo "hold_vctrl_fall_ns = $&hold_vctrl_fall_ns"
echo "hold_c1_fall_ns = $&hold_c1_fall_ns"
echo "hold_overshoot_mv = $&hold_overshoot_mv"
let hold_c1_error_200ns_rise_mv = c1_low_200 * 1e3
let hold_c1_error_200ns_fall_mv = c1_high_200 * 1e3
echo "hold_c1_error_200ns_rise_mv = $&hold_c1_error_200ns_rise_mv"
echo "hold_c1_error_200ns_fall_mv = $&hold_c1_error_200ns_fall_mv"
* pump charge alone, the filter still settles from the hold
meas tran qnet integ i(vpump) from=4300n to=4428n
let idle_error = v(xcp.idle) - v(vctrl)
meas tran idle_error_max max idle_error from=4300n to=4428n
meas tran idle_error_min min idle_error from=4300n to=4428n
let pulse_offset_ps = qnet / 20 / ({$window_plot}.icp_up_min_ua * 1e-6) * 1e12
let idle_error_max_mv = idle_error_max * 1e3
let idle_error_min_mv = idle_error_min * 1e3
echo "pulse_offset_ps = $&pulse_offset_ps"
echo "idle_error_max_mv = $&idle_error_max_mv"
echo "idle_error_min_mv = $&idle_error_min_mv"
.endc
.end
