divider at ring speed
.param fring=1.4g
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
xdut ph5 ckw ph3 ph0 vdd rstb fb sel div8 vdd 0 div
* next stages: both detector inputs on FB (a heavier load than in use), mux select wiring, one logic gate
xload fb fb vdd upl upbl dnl dnbl vdd 0 pfd
csel sel 0 30f
xn8 d8l div8 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp8 d8l div8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.tran {tper/50} {76*tper}
.control
run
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
.endc
.end
