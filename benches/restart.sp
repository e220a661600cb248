restart: PD falls at 20 ns from the power-down operating point, and the bias and then the ring start

.csparam supply={vdd}
.include $ROOT/benches/pd_core.inc

.control
set noaskquit
let vh = supply / 2
* The run stops 30 ns after PH0's first rise, because the full core costs about a CPU second for
* every nanosecond that the ring runs.
stop when v(ph0) > $&vh
tran 20p 2u
let t_first = time[length(time) - 1]
let t_end = t_first + 30n
delete all
stop when time > $&t_end
resume
let t_pd = 20.1n
let t4 = -1
let t8 = -1
meas tran t4 when v(ph0)=$&vh rise=4 from=$&t_pd
meas tran t8 when v(ph0)=$&vh rise=8 from=$&t_pd
let ring_start_ns = (t4 - t_pd) * 1e9
let ring_restart_mhz = 4 / (t8 - t4) * 1e-6
echo "ring_start_ns = $&ring_start_ns"
echo "ring_restart_mhz = $&ring_restart_mhz"
.endc
.end
