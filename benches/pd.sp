power-down: supply current and the level of every block output with PD high

.csparam supply={vdd}
.include $ROOT/benches/pd_core.inc

.control
set noaskquit

* power-down operating point
op
let supply_ua = i(vsense) * 1e6
echo "supply_ua = $&supply_ua"
echo "vctrl_pd_v = $&v(vctrl)"

* every block output: the core's ports, the monitors' flags, the detector, divider, reference
* buffer and ring nodes
let vh = supply / 2
let worst = 0
foreach node ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_log div8 xcore.fb xcore.sel xcore.ckw xcore.refok xcore.vlow xcore.vhigh xcore.early xcore.late xcore.up xcore.upb xcore.dn xcore.dnb xcore.ref_pfd xcore.refp xcore.refn xcore.reft xcore.r0 xcore.r1 xcore.r2 xcore.r3 xcore.r4 xcore.r5 xcore.r6 xcore.r7
  let level = v($node)
  let off_rail = vh - abs(level - vh)
  echo "level $node = $&level"
  if off_rail gt worst
    let worst = off_rail
  end
end
let level_off_rail_mv = worst * 1e3
echo "level_off_rail_mv = $&level_off_rail_mv"
.endc
.end
