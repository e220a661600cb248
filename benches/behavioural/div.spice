* behavioural divider: counter on CK, FB gate on CKW

.subckt div CK CKW CKS CKE REFOK RSTB PD FB SEL DIV8 VDD VSS
.param td_gate=30p
cck CK VSS 2f
cckw CKW VSS 2f
crstb RSTB VSS 2f
ccks CKS VSS 2f
ccke CKE VSS 2f
crefok REFOK VSS 2f

* counter state changes on CK rising, select state on CK falling, away from the CKW edge
aadc [CK RSTB] [dck drstb] divadc
ainvck dck dckn divinv
ainvrs drstb rst divinv
ainv0 s0 s0n divinv
axor [s1 s0] s1next divxor
as0 s0n dck null rst s0 s0b divdff
as1 s1next dck null rst s1 s1b divdff
aen3 [s1 s0] en3 divand
aen2 [s1 s0n] en2 divand
asel en2 dckn null rst ensel enselb divdff
adiv8 div8b s1 null rst div8 div8b divdff
adac [en3 ensel div8] [enfb ensl div8a] divdac

.model divadc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model divdac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model divinv d_inverter(rise_delay=5p fall_delay=5p)
.model divxor d_xor(rise_delay=5p fall_delay=5p)
.model divand d_and(rise_delay=5p fall_delay=5p)
.model divdff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)

* FB is CKW through one enabled gate
bfb fbg VSS V = V(VDD,VSS)*0.5*(1+tanh((V(CKW,VSS)-0.5*V(VDD,VSS))/0.25))*V(enfb)
rfbd fbg fbd_rc 1k
cfbd fbd_rc VSS {td_gate/0.693/1k}
bfbd fbd VSS V = V(VDD,VSS)*0.5*(1+tanh((V(fbd_rc,VSS)-0.5*V(VDD,VSS))/(0.05*V(VDD,VSS))))
bfbo FB VSS V = V(fbd,VSS)

* the window stays on CK here, held low while REFOK is low
bsel SEL VSS V = V(VDD,VSS)*0.5*(1+tanh((V(CK,VSS)-0.5*V(VDD,VSS))/0.25))*V(ensl)
+ *0.5*(1+tanh((V(REFOK,VSS)-0.5*V(VDD,VSS))/0.05))
bdiv8 DIV8 VSS V = V(VDD,VSS)*V(div8a)
.ends div
