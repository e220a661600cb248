* behavioural phase window detector

.subckt lockdet REF FB PD EARLY LATE VDD VSS
.param tau=100p
cref REF VSS 2f
cfb FB VSS 2f

* each input delayed by tau samples the other, then both are retimed on the falling REF edge
aadc [REF FB] [dref dfb] ldadc
adelr dref drefd ldtau
adelf dfb dfbd ldtau
ainv dref drefn ldinv
alate1 dfb drefd null null late1 late1b lddff
aearly1 dref dfbd null null early1 early1b lddff
alate2 late1 drefn null null late2 late2b lddff
aearly2 early1 drefn null null early2 early2b lddff
adac [early2 late2 dref drefd] [earlya latea refa refda] lddac

.model ldadc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model lddac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model ldtau d_buffer(rise_delay={tau} fall_delay={tau})
.model ldinv d_inverter(rise_delay=5p fall_delay=5p)
.model lddff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)

bearly EARLY VSS V = V(VDD,VSS)*V(earlya)
blate LATE VSS V = V(VDD,VSS)*V(latea)

* timing copies for the bench's delay probe
breft REFT VSS V = V(VDD,VSS)*V(refa)
brefd REFD VSS V = V(VDD,VSS)*V(refda)
.ends lockdet
