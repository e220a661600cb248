phase window detector, skew of FB against REF stepped by 4 ps each reference cycle
.param tref=6.4n
.param skew_step=4p
.param skew_start=-228p
.param cycles=118
.param tedge=50p
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vtref tref 0 {tref}
* both inputs through the kind of driver that feeds REF_PFD and FB in the core
vr sr 0 pulse({vdd} 0 {10n} {tedge} {tedge} {tref/2-tedge} {tref})
vf sf 0 pulse({vdd} 0 {10n+skew_start} {tedge} {tedge} {0.8n-tedge} {tref+skew_step})
rr sr srr 200
rf sf sff 200
xnr ref srr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr ref srr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf fb sff 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf fb sff vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut ref fb 0 early late vdd 0 lockdet
* next stages: the detector on the same inputs, one logic gate on each flag
xpfd ref fb vdd up upb dn dnb vdd 0 pfd
cw_ref ref 0 4f
cw_fb fb 0 4f
xne eb early 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe eb early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl lb late 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl lb late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_early early 0 10f
cw_late late 0 10f
.tran 10p {10n+cycles*tref+2n} 0 20p
.control
run
let vh = v(half)[0]
let tp = v(tref)[0]
let edges_missing = 0

* skew of each cycle at the cell's pins, flags read just before the next REF edge
let ncyc = 114
let skew = vector(ncyc)
let fe = vector(ncyc)
let fl = vector(ncyc)
let k = 0
while k lt ncyc
  let n = k + 3
  let m = n + 1
  let tr = -1
  let tf = -1
  let trn = -1
  meas tran tr when v(ref)=$&vh rise=$&n
  meas tran tf when v(fb)=$&vh rise=$&n
  meas tran trn when v(ref)=$&vh rise=$&m
  if tr lt 0 or tf lt 0 or trn lt 0
    let edges_missing = edges_missing + 1
  end
  let tread = trn - 100p
  let ve = 0
  let vl = 0
  meas tran ve find v(early) at=$&tread
  meas tran vl find v(late) at=$&tread
  let skew[k] = (tf - tr)*1e12
  let fe[k] = ve gt vh
  let fl[k] = vl gt vh
  let tr = -1
  let tf = -1
  let trn = -1
  let k = k + 1
end

* thresholds: EARLY rises and LATE falls as FB moves from leading to lagging
let tau_early_ps = -1
let tau_late_ps = -1
let k = 1
while k lt ncyc
  let j = k - 1
  if fe[k] and not fe[j] and skew[k] lt 0
    let tau_early_ps = -(skew[k] + skew[j])/2
  end
  if fl[j] and not fl[k] and skew[k] gt 0
    let tau_late_ps = (skew[k] + skew[j])/2
  end
  let k = k + 1
end

* both flags high inside the window and one low outside, 5 ps either side of each threshold
let wrong_cycles = 0
let k = 0
while k lt ncyc
  let inside = skew[k] gt -tau_early_ps + 5 and skew[k] lt tau_late_ps - 5
  let outside = skew[k] lt -tau_early_ps - 5 or skew[k] gt tau_late_ps + 5
  if inside and not (fe[k] and fl[k])
    let wrong_cycles = wrong_cycles + 1
  end
  if outside and fe[k] and fl[k]
    let wrong_cycles = wrong_cycles + 1
  end
  let k = k + 1
end

* flag timing against the falling REF edge, and the delay chain alone
let tlate = -1
let td0 = -1
let td1 = -1
meas tran tlate when v(late)=$&vh cross=1 from=400n
meas tran td0 when v(xdut.reft)=$&vh rise=10
meas tran td1 when v(xdut.refd)=$&vh rise=10
let chain_delay_ps = (td1 - td0)*1e12
let flag_after_ref_fall_ps = -1
let tearly = -1
meas tran tearly when v(early)=$&vh cross=1 from=60n to=300n
if tlate gt 0 and tearly gt 0
  let tfall_late = -1
  let tfall_early = -1
  let tlook = tlate - tp
  meas tran tfall_late when v(ref)=$&vh fall=1 from=$&tlook to=$&tlate
  let tlook = tearly - tp
  meas tran tfall_early when v(ref)=$&vh fall=1 from=$&tlook to=$&tearly
  if tfall_late gt 0 and tfall_early gt 0
    let flag_after_ref_fall_ps = max(tlate - tfall_late, tearly - tfall_early)*1e12
  end
end

if edges_missing gt 0
  let tau_early_ps = -1
  let tau_late_ps = -1
end
let skew_first_ps = skew[0]
let skew_last_ps = skew[ncyc-1]
echo tau_early_ps = $&tau_early_ps
echo tau_late_ps = $&tau_late_ps
echo chain_delay_ps = $&chain_delay_ps
echo flag_after_ref_fall_ps = $&flag_after_ref_fall_ps
echo wrong_cycles = $&wrong_cycles
echo edges_missing = $&edges_missing
echo skew_first_ps = $&skew_first_ps
echo skew_last_ps = $&skew_last_ps
.endc
.end
