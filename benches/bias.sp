bias currents over temperature and supply, start-up with the supply ramped over 50 ns, power-down

.csparam supply={vdd}

xbias PD IBCP_BIAS IBRG_BIAS IBMON_BIAS VDDB VSS bias
vsense_cp IBCP IBCP_BIAS 0
vsense_ring IBRG IBRG_BIAS 0
vsense_mon IBMON IBMON_BIAS 0
vsense_bias VDD VDDB 0
* the pump's reference pmos, a ring-side diode and a monitor diode as loads
xpump_load IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xring_load IBRG IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon_load IBMON IBMON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibcp IBCP VSS 5f
cw_ibrg IBRG VSS 5f
cw_ibmon IBMON VSS 5f

vss VSS 0 0
* dc analyses use the dc value; the transient starts from 0 V (uic) and ramps from 10 ns to 60 ns
vdd VDD 0 dc {vdd} pwl(0 0 10n 0 60n {vdd})
* PD high from 1.2 us to 1.7 us
vpd PDS 0 dc 0 pwl(0 0 1200n 0 1200.1n {vdd} 1700n {vdd} 1700.1n 0)
rpd PDS PD 1k

.option method=gear
.control
set noaskquit

* operating point at the corner
op
let ibcp_ua = i(vsense_cp) * 1e6
let ibrg_ua = i(vsense_ring) * 1e6
let ibmon_ua = i(vsense_mon) * 1e6
let supply_ua = i(vsense_bias) * 1e6
let power_mw = i(vsense_bias) * supply * 1e3
echo "ibcp_ua = $&ibcp_ua"
echo "ibrg_ua = $&ibrg_ua"
echo "ibmon_ua = $&ibmon_ua"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"

* supply at the corner's temperature, against 1.8 V
dc vdd 1.71 1.89 0.09
let irg = i(vsense_ring)
let ibrg_1v71_ua = irg[0] * 1e6
let ibrg_1v80_ua = irg[1] * 1e6
let ibrg_1v89_ua = irg[2] * 1e6
let supply_low_pct = 100 * (irg[0] / irg[1] - 1)
let supply_high_pct = 100 * (irg[2] / irg[1] - 1)
let ibrg_supply_drift_pct = max(abs(supply_low_pct), abs(supply_high_pct))
echo "ibrg_1v71_ua = $&ibrg_1v71_ua"
echo "ibrg_1v80_ua = $&ibrg_1v80_ua"
echo "ibrg_1v89_ua = $&ibrg_1v89_ua"
echo "ibrg_supply_low_pct = $&supply_low_pct"
echo "ibrg_supply_high_pct = $&supply_high_pct"
echo "ibrg_supply_drift_pct = $&ibrg_supply_drift_pct"

* start-up, power-down and restart at the corner
tran 0.5n 2300n uic
let icp = i(vsense_cp)
let irt = i(vsense_ring)
meas tran ibcp_final find icp at=1150n
meas tran ibrg_final find irt at=1150n
let settle_error = max(abs(icp / ibcp_final - 1), abs(irt / ibrg_final - 1))
meas tran t_start when settle_error=0.01 cross=last from=10n to=1150n
meas tran t_restart when settle_error=0.01 cross=last from=1700n to=2290n
let startup_us = (t_start - 10n) * 1e6
let restart_us = (t_restart - 1700n) * 1e6
meas tran ibcp_pd avg icp from=1500n to=1690n
meas tran ibrg_pd avg irt from=1500n to=1690n
meas tran idd_pd avg i(vsense_bias) from=1500n to=1690n
let ibcp_pd_na = ibcp_pd * 1e9
let ibrg_pd_na = ibrg_pd * 1e9
let supply_pd_na = idd_pd * 1e9
echo "startup_us = $&startup_us"
echo "restart_us = $&restart_us"
echo "ibcp_pd_na = $&ibcp_pd_na"
echo "ibrg_pd_na = $&ibrg_pd_na"
echo "supply_pd_na = $&supply_pd_na"

* temperature at the corner's supply, against 27 C
dc temp -40 125 1
let irg = i(vsense_ring)
let icp = i(vsense_cp)
let imon = i(vsense_mon)
meas dc ibrg_27 find irg at=27
meas dc ibcp_27 find icp at=27
meas dc ibmon_27 find imon at=27
let ibrg_m40_ua = irg[0] * 1e6
let ibrg_27_ua = ibrg_27 * 1e6
let ibrg_125_ua = irg[165] * 1e6
let drift = 100 * (irg / ibrg_27 - 1)
let ibrg_temp_min_pct = vecmin(drift)
let ibrg_temp_max_pct = vecmax(drift)
let ibrg_temp_drift_pct = vecmax(abs(drift))
let ibcp_temp_drift_pct = vecmax(abs(100 * (icp / ibcp_27 - 1)))
let ibmon_temp_drift_pct = vecmax(abs(100 * (imon / ibmon_27 - 1)))
echo "ibrg_m40_ua = $&ibrg_m40_ua"
echo "ibrg_27_ua = $&ibrg_27_ua"
echo "ibrg_125_ua = $&ibrg_125_ua"
echo "ibrg_temp_min_pct = $&ibrg_temp_min_pct"
echo "ibrg_temp_max_pct = $&ibrg_temp_max_pct"
echo "ibrg_temp_drift_pct = $&ibrg_temp_drift_pct"
echo "ibcp_temp_drift_pct = $&ibcp_temp_drift_pct"
echo "ibmon_temp_drift_pct = $&ibmon_temp_drift_pct"
.endc
.end
