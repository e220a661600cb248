* trellisclock core: the leaf blocks and the wire loads between them

.subckt trellis_core REF_IN BAND2 BAND1 BAND0 INJ3 INJ2 INJ1 INJ0 ICP1 ICP0 HOLD PD RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 REF_LOG DIV8 VCTRL VDD VSS

xrefbuf REF_IN PD REFT REF_PFD REF_LOG REFP REFN VDD VSS refbuf
xpfd REF_PFD FB REFOK UP UPB DN DNB VDD VSS pfd
xcp UP UPB DN DNB IBCP ICP1 ICP0 HOLD PD VCTRL ZERO VMID VDD VSS cp
xlpf VCTRL ZERO VSS lpf
xbias PD IBCP IBRG IBMON VDD VSS bias

* monitors for the logic
xlockdet REF_PFD FB PD EARLY LATE VDD VSS lockdet
xvcmon VCTRL IBMON PD VLOW VHIGH VDD VSS vcmon
xrefmon REF_LOG IBMON PD REFOK VDD VSS refmon

xring VCTRL VMID BAND2 BAND1 BAND0 INJ3 INJ2 INJ1 INJ0 SEL REFP REFN IBRG PD
+ R0 R1 R2 R3 R4 R5 R6 R7 REFT VDD VSS ring

xph0 R0 PH0 VDD VSS phbuf
xph1 R1 PH1 VDD VSS phbuf
xph2 R2 PH2 VDD VSS phbuf
xph3 R3 PH3 VDD VSS phbuf
xph4 R4 PH4 VDD VSS phbuf
xph5 R5 PH5 VDD VSS phbuf
xph6 R6 PH6 VDD VSS phbuf
* R7's buffer also clocks the divider's feedback gate, from a stage of its own (CKW), so the
* user's load on PH7 does not move FB
xph7 R7 PH7 CKW VDD VSS phbuf_fb

xdiv PH5 CKW PH3 PH0 REFOK RSTB PD FB SEL DIV8 VDD VSS div

* dummy loads, so every phase drives 8 um of gate, the divider's CK input (PH5, 4 um n and 4 um
* p, no dummy), CKS (PH3, 3 and 4 um) and CKE (PH0, 2 and 2 um) topped up
xload0 PH0 VDD VSS phload wn=2 wp=2
xload1 PH1 VDD VSS phload wn=4 wp=4
xload2 PH2 VDD VSS phload wn=4 wp=4
xload3 PH3 VDD VSS phload wn=0.5 wp=0.5
xload4 PH4 VDD VSS phload wn=4 wp=4
xload6 PH6 VDD VSS phload wn=4 wp=4
xload7 PH7 VDD VSS phload wn=4 wp=4

* estimated wire loads, 0.1 fF/um of minimum metal 2, removed once the blocks are drawn
cw_refp REFP VSS 8f
cw_refn REFN VSS 8f
cw_ref_pfd REF_PFD VSS 4f
cw_fb FB VSS 4f
cw_sel SEL VSS 8f
cw_up UP VSS 2f
cw_upb UPB VSS 2f
cw_dn DN VSS 2f
cw_dnb DNB VSS 2f
cw_vctrl VCTRL VSS 10f
cw_ibcp IBCP VSS 5f
cw_ibrg IBRG VSS 5f
cw_ibmon IBMON VSS 5f
cw_zero ZERO VSS 5f
cw_vmid VMID VSS 10f
cw_r0 R0 VSS 3f
cw_r1 R1 VSS 3f
cw_r2 R2 VSS 3f
cw_r3 R3 VSS 3f
cw_r4 R4 VSS 3f
cw_r5 R5 VSS 3f
cw_r6 R6 VSS 3f
cw_r7 R7 VSS 3f
cw_reft REFT VSS 3f
cw_ph5 PH5 VSS 4f
cw_ph7 PH7 VSS 4f
cw_ckw CKW VSS 4f
cw_ph3 PH3 VSS 4f
cw_ph0 PH0 VSS 4f
cw_ph1 PH1 VSS 4f
cw_ph2 PH2 VSS 4f
cw_ph4 PH4 VSS 4f
cw_ph6 PH6 VSS 4f
cw_refok REFOK VSS 10f
cw_early EARLY VSS 10f
cw_late LATE VSS 10f
cw_vlow VLOW VSS 10f
cw_vhigh VHIGH VSS 10f
.ends trellis_core
