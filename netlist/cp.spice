* current-steering charge pump with replica-biased idle buffer

.subckt cp UP UPB DN DNB IBCP ICP1 ICP0 HOLD PD VCTRL ZERO VMID VDD VSS

* pmos reference and copies
xmpr PR IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 12 at 10 uA a unit, long for matching
xmprc IBCP PC PR VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, gm/id 14 at 10 uA a unit
xmpa PA IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 12 at 10 uA a unit, long for matching
xmpac NB PC PA VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, gm/id 14 at 10 uA a unit
xmpb PB IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 12 at 10 uA a unit, long for matching
xmpbc NC PC PB VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, gm/id 14 at 10 uA a unit
xmpcb PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets about 0.25 V across the pmos mirror

* nmos reference and copy
xmnr NR NB VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 13.6 at 10 uA a unit, long for matching
xmnrc NB NC NR VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, gm/id 17 at 10 uA a unit
xmna NA NB VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 13.6 at 10 uA a unit, long for matching
xmnac PC NC NA VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, gm/id 17 at 10 uA a unit
* xmnk keeps current in xmpcb, because the cascode bias loop otherwise has a second state
* with PC at VDD and every cascode off. It is the pump's one path that IBCP does not stop, so PD
* turns it off.
xmnk PC PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA, long and narrow
xmpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmncb NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets about 0.2 V across the nmos mirror

* source slices
xmps0 PS0 IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 12 at 10 uA a unit, long for matching
xmps0c SP PC PS0 VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.5 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, gm/id 14 at 10 uA a unit
xmps1 PS1 IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 12 at 10 uA a unit, long for matching
xmps1c SP PC0 PS1 VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.5 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, gm/id 14 at 10 uA a unit
xmps2 PS2 IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 12 at 10 uA a unit, long for matching
xmps2c SP PC1 PS2 VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.5 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, gm/id 14 at 10 uA a unit

* sink slices
xmns0 NS0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.0 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 13.6 at 10 uA a unit, long for matching
xmns0c SN NC NS0 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, gm/id 17 at 10 uA a unit
xmns1 NS1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.0 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 13.6 at 10 uA a unit, long for matching
xmns1c SN NC0 NS1 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, gm/id 17 at 10 uA a unit
xmns2 NS2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.0 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 13.6 at 10 uA a unit, long for matching
xmns2c SN NC1 NS2 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, gm/id 17 at 10 uA a unit

* slice enables
xmie0n ICPB0 ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmie0p ICPB0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xmgp0 PC0 ICP0 PC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the cascode bias, gate only
xmgp0u PC0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the slice off, gate only
xmgn0 NC0 ICP0 NC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the cascode bias, gate only
xmgn0d NC0 ICPB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the slice off, gate only
xmie1n ICPB1 ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmie1p ICPB1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xmgp1 PC1 ICP1 PC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the cascode bias, gate only
xmgp1u PC1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the slice off, gate only
xmgn1 NC1 ICP1 NC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the cascode bias, gate only
xmgn1d NC1 ICPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the slice off, gate only

* steering switches
xmup VCTRL UPB SP VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 V drop budget at 80 uA and 1.71 V
xmupi IDLE UP SP VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 V drop budget at 80 uA and 1.71 V
xmdn VCTRL DN SN VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ saturates above 1 V, triode drop 10 mV at 80 uA
xmdni IDLE DNB SN VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ saturates above 1 V, triode drop 10 mV at 80 uA

* window centre
* IBCP is a bias current whose product with a res_high_po is flat over temperature, so one unit
* of it through xrm sets VMID from a ratio of resistors and not from the supply.
xmpv PV IBCP VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one mirror unit, 10 uA
xmpvc VMID PC PV VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, gm/id 14 at 10 uA a unit
xrm VMID VSS VSS sky130_fd_pr__res_high_po w=1 l=252.5 $ 83 kohm, 0.85 V at 10.3 uA
xcm VMID VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF, filters kickback with a 40 ns time constant

* R1 bypass while HOLD is high, so that the buffer drives C1 directly
xmzn VCTRL HOLD ZERO VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for drive with its source near VMID
xmzp VCTRL HOLDB ZERO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, carries the bypass where xmzn is weak at 1.71 V

* buffer input select and hold switch
* The buffer always senses IDLE. Under HOLD no dc current crosses xmhdn and xmhdp, and the switch
* resistance then isolates the filter's 22 pF from the buffer's output, which keeps it stable.
xmhn HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmhp HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
xmsvn INP HOLDB VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate only, minimum
xmsvp INP HOLD VCTRL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate only, minimum
xmsmn INP HOLD VMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate only, minimum
xmsmp INP HOLDB VMID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate only, minimum
xmhdn VCTRL HOLD IDLE VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt, keeps its drive with VCTRL at VMID at 1.71 V
xmhdp VCTRL HOLDB IDLE VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt, conducts at VMID where xmhdn has lost its drive to the body effect at 1.71 V

* buffer bias
* xmbt and xmbp hang on a gate line of their own. On IBCP, the charge that IDLE's swing couples
* through xmbp's gate-drain capacitance moved xmpv and so VMID: 3.7 mV down 40 ns after a 190 mV
* step of VCTRL, 0.1 % of the ring's frequency for about 200 ns (scratch run at tt, schematic).
xmnb KB NB VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit of the nmos copy, 10 uA
xmnbc BB NC KB VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, as xmnac
xmbr PBR BB VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the line's reference, one unit as xmpr, takes the kick at 1/gm of 8 kohm
xmbrc BB PC PBR VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, as xmprc, so the line sits where IBCP does

* buffer
xmbt TS BB VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA tail, four units, slews the 3 pF miller capacitor at 13 V/us
xmbi1 O1 INP TS TS sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA each, lvt for inputs up to 1.2 V
xmbi2 OM IDLE TS TS sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA each, lvt for inputs up to 1.2 V
xmbl1 OM OM VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1.0 m=2 mult=2 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ two load units, gm/id 10 at 10 uA a unit
xmbl2 O1 OM VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1.0 m=2 mult=2 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ two load units, gm/id 10 at 10 uA a unit
xmbo IDLE O1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1.0 m=20 mult=20 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ twenty load units, 200 uA matched to xmbp
xmbp IDLE BB VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=1.0 m=20 mult=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 200 uA, slews C1 and C2 under HOLD within 0.1 us
xrz IDLE CZ VSS sky130_fd_pr__res_high_po w=1 l=6 $ about 2 kohm nulling resistor
xcc O1 CZ sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF miller capacitor, for C1 and C2 behind the hold switch
.ends cp
