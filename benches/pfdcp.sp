detector and pump offset against the stage-0 injection edge
* band and control voltage of 625 MHz from the ring bench at each corner (signoff sim ring), told
* apart by the supply: tt band 1 at 0.665 V, ss_hot band 1 at 0.990 V, ff_cold band 0 at 0.880 V
.param vc625={vdd < 1.75 ? 0.990 : (vdd > 1.85 ? 0.880 : 0.665)}
.param band2=0
.param band1=0
.param band0={vdd > 1.85 ? 0 : 1}
.param tdly=1n
.param inj=1
.param tring=1.6n
.param tref=6.4n

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vtref tref_val 0 {tref}

* reference, 50 ohm source with 100 ps edges
vref refsrc 0 pulse(0 {vdd} {tdly} 100p 100p {tref/2-100p} {tref})
rref refsrc REF_IN 50
xrefbuf REF_IN REF_PFD REF_LOG REFP REFN vdd 0 refbuf
cw_refp REFP 0 8f
cw_refn REFN 0 8f
cw_ref_pfd REF_PFD 0 4f
xlogn rl REF_LOG 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlogp rl REF_LOG vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector, pump, filter held at the 625 MHz control voltage
xpfd REF_PFD FB UP UPB DN DNB vdd 0 pfd
cw_up UP 0 2f
cw_upb UPB 0 2f
cw_dn DN 0 2f
cw_dnb DNB 0 2f
xbias 0 IBCP IBRG vdd 0 bias
cw_ibcp IBCP 0 5f
vicp1 icp1 0 0
vicp0 icp0 vdd 0
xcp UP UPB DN DNB IBCP icp1 icp0 0 VCP vdd 0 cp
* ammeter: pump current into the filter
vpump VCP VCTRL 0
xlpf VCTRL 0 lpf
cw_vctrl VCTRL 0 10f
.ic v(VCTRL)={vc625} v(xlpf.zero)={vc625}

* ring starving bias and band switches, as the ring makes them (ring_bias, ring_select and
* ring_quarter are inner cells of ring)
.include netlist/ring.spice
vband2 BAND2 0 {band2*vdd}
vband1 BAND1 0 {band1*vdd}
vband0 BAND0 0 {band0*vdd}
xrbias VCTRL BAND2 BAND1 BAND0 IBRG NB NB2 NB1 NB0 vdd 0 ring_bias
cw_ibrg IBRG 0 5f

* ring phases 2/6 and 0/4 at 625 MHz, source impedance, then the ring's own stage as driver
vr2 s2 0 pulse({vdd} 0 {0.25*tring} 100p 100p {tring/2-100p} {tring})
vr6 s6 0 pulse(0 {vdd} {0.25*tring} 100p 100p {tring/2-100p} {tring})
vr0 s0 0 pulse({vdd} 0 0 100p 100p {tring/2-100p} {tring})
vr4 s4 0 pulse(0 {vdd} 0 100p 100p {tring/2-100p} {tring})
rr2 s2 R2S 500
rr6 s6 R6S 500
rr0 s0 R0S 500
rr4 s4 R4S 500
xd30 R2S R6S R2S R6S 0 vdd NB2 NB1 NB0 NB R7 R3 vdd 0 ring_quarter
xd31 R2S R6S R2S R6S 0 vdd NB2 NB1 NB0 NB R7 R3 vdd 0 ring_quarter
xd32 R2S R6S R2S R6S 0 vdd NB2 NB1 NB0 NB R7 R3 vdd 0 ring_quarter
xd33 R2S R6S R2S R6S 0 vdd NB2 NB1 NB0 NB R7 R3 vdd 0 ring_quarter
xd10 R0S R4S R0S R4S 0 vdd NB2 NB1 NB0 NB R5 R1 vdd 0 ring_quarter
xd11 R0S R4S R0S R4S 0 vdd NB2 NB1 NB0 NB R5 R1 vdd 0 ring_quarter
xd12 R0S R4S R0S R4S 0 vdd NB2 NB1 NB0 NB R5 R1 vdd 0 ring_quarter
xd13 R0S R4S R0S R4S 0 vdd NB2 NB1 NB0 NB R5 R1 vdd 0 ring_quarter

* injection select for the four stage-0 quarters
vinj INJ 0 {inj*vdd}
xsel0 SEL INJ S0 SB0 vdd 0 ring_select
xsel1 SEL INJ S1 SB1 vdd 0 ring_select
xsel2 SEL INJ S2 SB2 vdd 0 ring_select
xsel3 SEL INJ S3 SB3 vdd 0 ring_select
cw_sel SEL 0 8f

* stage 0, the four quarters under test
xq00 R7 R3 REFP REFN S0 SB0 NB2 NB1 NB0 NB R4 R0 vdd 0 ring_quarter
xq01 R7 R3 REFP REFN S1 SB1 NB2 NB1 NB0 NB R4 R0 vdd 0 ring_quarter
xq02 R7 R3 REFP REFN S2 SB2 NB2 NB1 NB0 NB R4 R0 vdd 0 ring_quarter
xq03 R7 R3 REFP REFN S3 SB3 NB2 NB1 NB0 NB R4 R0 vdd 0 ring_quarter

* stage-0 output load: stage 1 and the phase buffers
xl10 R0 R4 R0 R4 0 vdd NB2 NB1 NB0 NB L5 L1 vdd 0 ring_quarter
xl11 R0 R4 R0 R4 0 vdd NB2 NB1 NB0 NB L5 L1 vdd 0 ring_quarter
xl12 R0 R4 R0 R4 0 vdd NB2 NB1 NB0 NB L5 L1 vdd 0 ring_quarter
xl13 R0 R4 R0 R4 0 vdd NB2 NB1 NB0 NB L5 L1 vdd 0 ring_quarter
xphl5 L5 PL5 vdd 0 phbuf
xphl1 L1 PL1 vdd 0 phbuf
cpl5 PL5 0 20f
cpl1 PL1 0 20f
cw_l5 L5 0 3f
cw_l1 L1 0 3f

* phase buffers and their 20 fF loads on the driven and measured nodes
xph0 R0 PH0 vdd 0 phbuf
xph1 R1 PH1 vdd 0 phbuf
xph3 R3 PH3 vdd 0 phbuf
xph4 R4 PH4 vdd 0 phbuf
xph5 R5 PH5 vdd 0 phbuf
xph7 R7 PH7 vdd 0 phbuf
cpad0 PH0 0 20f
cpad1 PH1 0 20f
cpad3 PH3 0 20f
cpad4 PH4 0 20f
cpad5 PH5 0 20f
cpad7 PH7 0 20f
cw_r0 R0 0 3f
cw_r1 R1 0 3f
cw_r3 R3 0 3f
cw_r4 R4 0 3f
cw_r5 R5 0 3f
cw_r7 R7 0 3f
cw_ph5 PH5 0 4f
cw_ph7 PH7 0 4f

* feedback divider, out of reset after 2 ns
vrst RSTB 0 pwl(0 0 2n 0 2.1n {vdd})
xdiv PH5 PH7 RSTB FB SEL DIV8 vdd 0 div
cw_fb FB 0 4f
xd8n d8 DIV8 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd8p d8 DIV8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set ok = 1
let tref = 6.4n

* coarse: line the reference up with the enabled feedback edge
set d0 = 1e-9
alterparam tdly = $d0
alterparam inj = 1
reset
tran 20p 28n
let vh = v(half)[0]
let tfb = -1
meas tran tfb when v(FB)=$&vh rise=3
let tlo = tfb - tref/2
let thi = tfb + tref/2
let tpfd = -1
meas tran tpfd when v(REF_PFD)=$&vh rise=1 from=$&tlo to=$&thi
let q = 1
meas tran q integ i(vpump) from=$&tlo to=$&thi
if tfb lt 0 or tpfd lt 0 or q eq 1
  set ok = 0
end
set s_tfb = "$&tfb"
set s_tpfd = "$&tpfd"
set s_q = "$&q"
let da = 1e-9 + tfb - tpfd
while da lt 0.5n
  let da = da + tref
end
while da gt tref + 0.5n
  let da = da - tref
end
set da = "$&da"

* two points a little apart, then secant steps to zero net charge
alterparam tdly = $da
alterparam inj = 1
reset
tran 20p 28n
let vh = v(half)[0]
let tfb = -1
meas tran tfb when v(FB)=$&vh rise=3
let tlo = tfb - tref/2
let thi = tfb + tref/2
let tpfd = -1
meas tran tpfd when v(REF_PFD)=$&vh rise=1 from=$&tlo to=$&thi
let q = 1
meas tran q integ i(vpump) from=$&tlo to=$&thi
if tfb lt 0 or tpfd lt 0 or q eq 1
  set ok = 0
end
set s_tfb = "$&tfb"
set s_tpfd = "$&tpfd"
set s_q = "$&q"
set qa = "$&q"
let db = $da + 20p
set db = "$&db"
alterparam tdly = $db
alterparam inj = 1
reset
tran 20p 28n
let vh = v(half)[0]
let tfb = -1
meas tran tfb when v(FB)=$&vh rise=3
let tlo = tfb - tref/2
let thi = tfb + tref/2
let tpfd = -1
meas tran tpfd when v(REF_PFD)=$&vh rise=1 from=$&tlo to=$&thi
let q = 1
meas tran q integ i(vpump) from=$&tlo to=$&thi
if tfb lt 0 or tpfd lt 0 or q eq 1
  set ok = 0
end
set s_tfb = "$&tfb"
set s_tpfd = "$&tpfd"
set s_q = "$&q"
let qb = q
let qa = $qa
if qb eq qa
  set ok = 0
  let qb = qa + 1e-15
end
let d1 = $db - qb*($db - $da)/(qb - qa)
set qb = "$&qb"
set d1 = "$&d1"
alterparam tdly = $d1
alterparam inj = 1
reset
tran 20p 28n
let vh = v(half)[0]
let tfb = -1
meas tran tfb when v(FB)=$&vh rise=3
let tlo = tfb - tref/2
let thi = tfb + tref/2
let tpfd = -1
meas tran tpfd when v(REF_PFD)=$&vh rise=1 from=$&tlo to=$&thi
let q = 1
meas tran q integ i(vpump) from=$&tlo to=$&thi
if tfb lt 0 or tpfd lt 0 or q eq 1
  set ok = 0
end
set s_tfb = "$&tfb"
set s_tpfd = "$&tpfd"
set s_q = "$&q"
let q1 = q
let qb = $qb
if q1 eq qb
  set ok = 0
  let q1 = qb + 1e-15
end
let dnull = $d1 - q1*($d1 - $db)/(q1 - qb)
set dnull = "$&dnull"

* at the null, every quarter on REFP while SEL is high
alterparam tdly = $dnull
alterparam inj = 1
reset
tran 20p 28n
let vh = v(half)[0]
let tfb = -1
meas tran tfb when v(FB)=$&vh rise=3
let tlo = tfb - tref/2
let thi = tfb + tref/2
let tpfd = -1
meas tran tpfd when v(REF_PFD)=$&vh rise=1 from=$&tlo to=$&thi
let q = 1
meas tran q integ i(vpump) from=$&tlo to=$&thi
if tfb lt 0 or tpfd lt 0 or q eq 1
  set ok = 0
end
set s_tfb = "$&tfb"
set s_tpfd = "$&tpfd"
set s_q = "$&q"
let qnull = q
* the ring edge inside the select window, and the reference edge near it
let tsel = -1
let tr7 = -1
let trefp = -1
let tout_ref = -1
let tlo_sel = tfb - 1.6n
meas tran tsel when v(SEL)=$&vh rise=1 from=$&tlo_sel to=$&tfb
let thi7 = tsel + 0.8n
meas tran tr7 when v(R7)=$&vh rise=1 from=$&tsel to=$&thi7
let tlo_in = tsel - 3.2n
let thi_in = tsel + 3.2n
meas tran trefp when v(REFP)=$&vh rise=1 from=$&tlo_in to=$&thi_in
let tlo_out = tr7 - 0.8n
let thi_out = tr7 + 0.8n
meas tran tout_ref when v(R4)=$&vh fall=1 from=$&tlo_out to=$&thi_out
if tsel lt 0 or tr7 lt 0 or trefp lt 0 or tout_ref lt 0
  set ok = 0
end
set qnull = "$&qnull"
set tr7 = "$&tr7"
set trefp = "$&trefp"
set tout_ref = "$&tout_ref"

* same delay, every quarter on the feedback
alterparam tdly = $dnull
alterparam inj = 0
reset
tran 20p 28n
let vh = v(half)[0]
let tfb = -1
meas tran tfb when v(FB)=$&vh rise=3
let tlo = tfb - tref/2
let thi = tfb + tref/2
let tpfd = -1
meas tran tpfd when v(REF_PFD)=$&vh rise=1 from=$&tlo to=$&thi
let q = 1
meas tran q integ i(vpump) from=$&tlo to=$&thi
if tfb lt 0 or tpfd lt 0 or q eq 1
  set ok = 0
end
set s_tfb = "$&tfb"
set s_tpfd = "$&tpfd"
set s_q = "$&q"
let tsel = -1
let tr7_fb = -1
let tout_fb = -1
let tlo_sel = tfb - 1.6n
meas tran tsel when v(SEL)=$&vh rise=1 from=$&tlo_sel to=$&tfb
let thi7 = tsel + 0.8n
meas tran tr7_fb when v(R7)=$&vh rise=1 from=$&tsel to=$&thi7
let tlo_out = tr7_fb - 0.8n
let thi_out = tr7_fb + 0.8n
meas tran tout_fb when v(R4)=$&vh fall=1 from=$&tlo_out to=$&thi_out
if tsel lt 0 or tr7_fb lt 0 or tout_fb lt 0
  set ok = 0
end

if $ok eq 1
  let static_phase_error_ps = ($tout_ref - tout_fb)*1e12
  let delta_mux_inputs_ps = ($trefp - $tr7)*1e12
  let net_charge_fc = $qnull*1e15
  let ring_edge_shift_ps = ($tr7 - tr7_fb)*1e12
  echo static_phase_error_ps = $&static_phase_error_ps
  echo delta_mux_inputs_ps = $&delta_mux_inputs_ps
  echo net_charge_fc = $&net_charge_fc
  echo ring_edge_shift_ps = $&ring_edge_shift_ps
else
  echo pfdcp: a measure failed, no figures
end
.endc
.end

