divider at ring speed, and the ring at its fastest
* The first run clocks the divider at 1.4 GHz from sources through the phase buffers and checks its
* counts and its timing, while the ring runs beside it at its fastest: band 7 with VCTRL at the
* supply, where a pump that has lost the divider's edges would leave it. The runs after park the
* ring with its PD, and step the sources' frequency from the ring's up in 25 % steps to twice it,
* or down in 10 % steps to 0.7 times it where the divider fails at the ring's, to find the highest
* frequency at which the divider still counts. The runs are short and few, because the parked ring
* stays in the matrix.
.param fring=1.4g
.param ringpd=0
.param tper={1/fring}
.param tedge={0.1/fring}
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vfreq freq 0 {fring}
* ring-speed phases 5 and 7 a quarter period apart, 3 opposite to 7 and 0 three eighths after 5,
* through the source impedance and the phase buffers
v5 s5 0 pulse(0 {vdd} {2*tper} {tedge} {tedge} {tper/2-tedge} {tper})
v7 s7 0 pulse(0 {vdd} {2.25*tper} {tedge} {tedge} {tper/2-tedge} {tper})
r5 s5 r5 200
r7 s7 r7 200
v3 s3 0 pulse({vdd} 0 {2.25*tper} {tedge} {tedge} {tper/2-tedge} {tper})
r3 s3 r3 200
v0 s0 0 pulse(0 {vdd} {2.375*tper} {tedge} {tedge} {tper/2-tedge} {tper})
r0 s0 r0 200
xph5 r5 ph5 vdd 0 phbuf
xph7 r7 ph7 ckw vdd 0 phbuf_fb
xph3 r3 ph3 vdd 0 phbuf
xph0 r0 ph0 vdd 0 phbuf
cpad5 ph5 0 20f
cpad7 ph7 0 20f
cpad3 ph3 0 20f
cpad0 ph0 0 20f
cw_ph5 ph5 0 4f
cw_ph7 ph7 0 4f
cw_ckw ckw 0 4f
cw_ph3 ph3 0 4f
cw_ph0 ph0 0 4f
vrst rstb 0 pwl(0 0 {6*tper} 0 {6*tper+100p} {vdd})
xdut ph5 ckw ph3 ph0 vdd rstb 0 fb sel div8 vdd 0 div
* next stages: both detector inputs on FB (a heavier load than in use), mux select wiring, one logic gate
xload fb fb vdd upl upbl dnl dnbl vdd 0 pfd
csel sel 0 30f
xn8 d8l div8 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp8 d8l div8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the ring at its fastest, wired as in trellis_core: its bias, the pump for VMID (idle, its output
* held at the supply), the eight phase buffers with their loads and a divider of its own
vpdr pdr 0 {ringpd*vdd}
vvc vctrl_r 0 {vdd}
xbias_r pdr ibcp_r ibrg_r ibmon_r vdd 0 bias
xmon_r ibmon_r ibmon_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp_r 0 vdd 0 vdd ibcp_r 0 vdd 0 pdr vctrl_r zero_r vmid_r vdd 0 cp
xring_r vctrl_r vmid_r vdd vdd vdd 0 0 0 0 0 0 vdd ibrg_r pdr
+ r0_r r1_r r2_r r3_r r4_r r5_r r6_r r7_r reft_r vdd 0 ring
xp0_r r0_r p0_r vdd 0 phbuf
xp1_r r1_r p1_r vdd 0 phbuf
xp2_r r2_r p2_r vdd 0 phbuf
xp3_r r3_r p3_r vdd 0 phbuf
xp4_r r4_r p4_r vdd 0 phbuf
xp5_r r5_r p5_r vdd 0 phbuf
xp6_r r6_r p6_r vdd 0 phbuf
xp7_r r7_r p7_r ckw_r vdd 0 phbuf_fb
xdiv_r p5_r ckw_r p3_r p0_r vdd vdd pdr fb_r sel_r div8_r vdd 0 div
xl0_r p0_r vdd 0 phload wn=2 wp=2
xl1_r p1_r vdd 0 phload wn=4 wp=4
xl2_r p2_r vdd 0 phload wn=4 wp=4
xl3_r p3_r vdd 0 phload wn=0.5 wp=0.5
xl4_r p4_r vdd 0 phload wn=4 wp=4
xl6_r p6_r vdd 0 phload wn=4 wp=4
xl7_r p7_r vdd 0 phload wn=4 wp=4
cpad0_r p0_r 0 20f
cpad1_r p1_r 0 20f
cpad2_r p2_r 0 20f
cpad3_r p3_r 0 20f
cpad4_r p4_r 0 20f
cpad5_r p5_r 0 20f
cpad6_r p6_r 0 20f
cpad7_r p7_r 0 20f
cw_r0 r0_r 0 3f
cw_r1 r1_r 0 3f
cw_r2 r2_r 0 3f
cw_r3 r3_r 0 3f
cw_r4 r4_r 0 3f
cw_r5 r5_r 0 3f
cw_r6 r6_r 0 3f
cw_r7 r7_r 0 3f
cw_reft reft_r 0 3f
xlpf_r vctrl_r zero_r 0 lpf
cw_vmid_r vmid_r 0 10f
cw_ibrg_r ibrg_r 0 5f
cw_fb_r fb_r 0 4f
cw_sel_r sel_r 0 8f
* start from a travelling-wave pattern, held only for the operating point
.ic v(r0_r)={vdd} v(r1_r)={vdd} v(r2_r)=0 v(r3_r)=0 v(r4_r)=0 v(r5_r)=0 v(r6_r)={vdd} v(r7_r)={vdd}
.options klu
.control
set noaskquit
let tp = 1/1.4g
let tstep = tp/50
let tstop = 76*tp
tran $&tstep $&tstop
let vh = v(half)[0]
let tp = 1/v(freq)[0]
let t0 = 9.75*tp
let t1 = t0 + 64*tp
let ok = 1

* edges at three levels, so a runt or a glitch shows as a count mismatch
foreach sig fb sel div8
  let want = 16
  if '$sig' eq 'div8'
    let want = 8
  end
  foreach share 0.2 0.5 0.8
    let lev = 2*vh*$share
    let k = 1
    let cnt = 0
    while k le want + 4
      let tx = -1
      meas tran tx when v($sig)=$&lev rise=$&k from=$&t0 to=$&t1
      if tx gt 0
        let cnt = k
      end
      let k = k + 1
    end
    if cnt ne want
      echo "$sig has $&cnt rising edges at $share vdd, $&want expected"
      if '$sig' ne 'sel'
        let ok = 0
      end
    end
  end
  if '$sig' eq 'fb'
    let fb_edges = cnt
  end
  if '$sig' eq 'sel'
    let sel_edges = cnt
  end
  if '$sig' eq 'div8'
    let div8_edges = cnt
  end
end
echo fb_edges = $&fb_edges
echo sel_edges = $&sel_edges
echo div8_edges = $&div8_edges

* held in reset with the clocks running
let rst_end = 6*tp
let fb_in_reset = 1
let sel_in_reset = 1
meas tran fb_in_reset max v(fb) from=$&tp to=$&rst_end
meas tran sel_in_reset max v(sel) from=$&tp to=$&rst_end
if fb_in_reset gt 0.2*vh or sel_in_reset gt 0.2*vh
  echo "fb or sel moved in reset"
  let ok = 0
end

* feedback edge against ckw, select window against cks
let tfb = -1
let tfb_last = -1
meas tran tfb when v(fb)=$&vh rise=1 from=$&t0 to=$&t1
meas tran tfb_last when v(fb)=$&vh rise=16 from=$&t0 to=$&t1
* a whole period back, so an FB that follows the wrong ck edge still gives its delay
let tlo = tfb - tp
let tck = -1
meas tran tck when v(ckw)=$&vh rise=1 from=$&tlo to=$&tfb
let tsel_lo = tck - tp
let tsel_rise = -1
let tsel_fall = -1
let tcks_rise = -1
let tcks_fall = -1
meas tran tsel_rise when v(sel)=$&vh rise=1 from=$&tsel_lo to=$&tck
meas tran tsel_fall when v(sel)=$&vh fall=1 from=$&tck to=$&t1
meas tran tcks_rise when v(ph3)=$&vh rise=1 from=$&tsel_lo to=$&tck
let ten = -1
meas tran ten when v(xdut.en)=$&vh rise=1 from=$&tsel_lo to=$&tfb
meas tran tcks_fall when v(ph3)=$&vh fall=1 from=$&tck to=$&t1
let sel_ok = 1
if tfb lt 0 or tfb_last lt 0 or tck lt 0 or ten lt 0
  echo "a feedback timing measure failed"
  let ok = 0
end
if tsel_rise lt 0 or tsel_fall lt 0 or tcks_rise lt 0 or tcks_fall lt 0
  echo "a select timing measure failed"
  let sel_ok = 0
end
let fb_delay_ps = (tfb - tck)*1e12
let fb_spacing_error_ps = (tfb_last - tfb - 60*tp)*1e12
let enable_lead_ps = (tck - ten)*1e12
let sel_lead_ps = (tck - tsel_rise)*1e12
let sel_lag_ps = (tsel_fall - tck)*1e12
let sel_rise_after_cks_ps = (tsel_rise - tcks_rise)*1e12
let sel_fall_after_cks_ps = (tsel_fall - tcks_fall)*1e12
if fb_delay_ps lt 0 or fb_delay_ps gt 0.25*tp*1e12 or abs(fb_spacing_error_ps) gt 0.01*tp*1e12
  let ok = 0
end
if enable_lead_ps lt 0.05*tp*1e12
  let ok = 0
end
if sel_lead_ps lt 0.05*tp*1e12 or sel_lag_ps lt 0.05*tp*1e12 or sel_edges ne 16
  let sel_ok = 0
end
echo fb_delay_ps = $&fb_delay_ps
echo fb_spacing_error_ps = $&fb_spacing_error_ps
echo enable_lead_ps = $&enable_lead_ps
echo sel_lead_ps = $&sel_lead_ps
echo sel_lag_ps = $&sel_lag_ps
echo sel_rise_after_cks_ps = $&sel_rise_after_cks_ps
echo sel_fall_after_cks_ps = $&sel_fall_after_cks_ps
echo div_ok = $&ok
echo sel_window_ok = $&sel_ok

* the ring's frequency over 16 cycles of R0 after 20 ns, and its own divider's FB over four of its
* periods, which must be 16 ring periods
let tr0 = 20n
let tra = -1
let trb = -1
meas tran tra when v(r0_r)=$&vh rise=1 from=$&tr0
meas tran trb when v(r0_r)=$&vh rise=17 from=$&tr0
let tfra = -1
let tfrb = -1
meas tran tfra when v(fb_r)=$&vh rise=1 from=$&tr0
meas tran tfrb when v(fb_r)=$&vh rise=5 from=$&tr0
let ring_fmax_mhz = -1
let ring_div_ok = 0
if tra gt 0 and trb gt tra
  let pring = (trb - tra)/16
  let ring_fmax_mhz = 1e-6/pring
  if tfra gt 0 and tfrb gt tfra
    if abs((tfrb - tfra)/(16*pring) - 1) lt 0.01
      let ring_div_ok = 1
    end
  end
end
echo ring_fmax_mhz = $&ring_fmax_mhz
echo ring_div_ok = $&ring_div_ok

* the sources' frequency stepped from the ring's, with the ring parked; a step counts where FB and
* DIV8 give their edge counts at 20, 50 and 80 % of the supply and FB stays low in reset. The
* state between runs is kept in variables, because each run's vectors go with its plot.
let fring_base = ring_fmax_mhz*1e6
if fring_base le 0
  let fring_base = 1.4g
end
set vhv = $&vh
set fbase = $&fring_base
set fmax_pass = -1
set fmin_fail = -1
set kstep = 0
set fstep = 0.25
set dir = 1
set going = 1
alterparam ringpd = 1
while $going > 0
  destroy all
  let fnow = $fbase*(1 + $fstep*$kstep)
  alterparam fring = $&fnow
  reset
  let tp = 1/fnow
  let tstep = tp/40
  let tstop = 41*tp
  set fnowv = $&fnow
  set tpv = $&tp
  tran $&tstep $&tstop
  let tp = $tpv
  let fnow = $fnowv
  let t0 = 8.75*tp
  let t1 = t0 + 32*tp
  let counts = 1
  foreach sig fb div8
    let want = 8
    if '$sig' eq 'div8'
      let want = 4
    end
    foreach share 0.2 0.5 0.8
      let lev = 2*$vhv*$share
      let k = 1
      let cnt = 0
      while k le want + 4
        let tx = -1
        meas tran tx when v($sig)=$&lev rise=$&k from=$&t0 to=$&t1
        if tx gt 0
          let cnt = k
        end
        let k = k + 1
      end
      if cnt ne want
        let counts = 0
      end
    end
  end
  let rst_end = 6*tp
  let fb_in_reset = 1
  meas tran fb_in_reset max v(fb) from=$&tp to=$&rst_end
  if fb_in_reset gt 0.2*$vhv
    let counts = 0
  end
  let fnow_mhz = fnow*1e-6
  echo "step at $&fnow_mhz MHz: counts $&counts"
  let kk = $kstep
  if counts eq 1
    if fnow gt $fmax_pass
      set fmax_pass = $&fnow
    end
    if $dir lt 0
      set going = 0
    end
    let kk = kk + 1
    if kk gt 4
      set going = 0
    end
  else
    if $fmin_fail lt 0 or fnow lt $fmin_fail
      set fmin_fail = $&fnow
    end
    if $dir gt 0 and kk gt 0
      set going = 0
    end
    set dir = -1
    set fstep = 0.1
    let kk = kk - 1
    if kk lt -3
      set going = 0
    end
  end
  set kstep = $&kk
end
destroy all
let div_fmax_mhz = $fmax_pass*1e-6
let div_first_fail_mhz = -1
if $fmin_fail gt 0
  let div_first_fail_mhz = $fmin_fail*1e-6
end
let div_margin_pct = -100
if $fmax_pass gt 0 and $fbase gt 0
  let div_margin_pct = 100*($fmax_pass/$fbase - 1)
end
echo div_fmax_mhz = $&div_fmax_mhz
echo div_first_fail_mhz = $&div_first_fail_mhz
echo div_margin_pct = $&div_margin_pct
.endc
.end
