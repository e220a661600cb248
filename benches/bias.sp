bias start-up with the supply ramped over 50 ns, power-down and restart

.csparam supply={vdd}

xbias PD IBCP_BIAS IBRG_BIAS VDDB VSS bias
vsense_cp IBCP IBCP_BIAS 0
vsense_ring IBRG IBRG_BIAS 0
* the pump's reference pmos and a ring-side diode as loads
xpump_load IBCP IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xring_load IBRG IBRG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ibcp IBCP VSS 5f
cw_ibrg IBRG VSS 5f

vss VSS 0 0
* every node starts at 0 V (uic), the supplies ramp from 10 ns to 60 ns
vdd VDD 0 pwl(0 0 10n 0 60n {vdd})
vddb VDDB 0 pwl(0 0 10n 0 60n {vdd})
* PD high from 1.2 us to 1.7 us
vpd PDS 0 pwl(0 0 1200n 0 1200.1n {vdd} 1700n {vdd} 1700.1n 0)
rpd PDS PD 1k

.control
set noaskquit
tran 0.5n 2300n uic
let icp = i(vsense_cp)
let irg = i(vsense_ring)
meas tran ibcp_final find icp at=1150n
meas tran ibrg_final find irg at=1150n
let ibcp_ua = ibcp_final * 1e6
let ibrg_ua = ibrg_final * 1e6
let target = 0.9 * ibcp_final
meas tran t_start when icp=target rise=1 from=10n
meas tran t_restart when icp=target rise=1 from=1700n
let startup_us = (t_start - 10n) * 1e6
let restart_us = (t_restart - 1700n) * 1e6
meas tran ibcp_pd avg icp from=1500n to=1690n
meas tran idd_on avg i(vddb) from=1000n to=1150n
meas tran idd_pd avg i(vddb) from=1500n to=1690n
let power_mw = -idd_on * supply * 1e3
let ibcp_pd_na = ibcp_pd * 1e9
let supply_ua = -idd_on * 1e6
let supply_pd_na = -idd_pd * 1e9
meas tran ibcp_end find icp at=2250n
let restart_error_pct = 100 * (ibcp_end - ibcp_final) / ibcp_final
echo "ibcp_ua = $&ibcp_ua"
echo "ibrg_ua = $&ibrg_ua"
echo "startup_us = $&startup_us"
echo "restart_us = $&restart_us"
echo "ibcp_pd_na = $&ibcp_pd_na"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
echo "supply_pd_na = $&supply_pd_na"
echo "restart_error_pct = $&restart_error_pct"
.endc
.end
