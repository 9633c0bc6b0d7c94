* pll_cp current-steering charge pump

.subckt pll_cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 ib vctrl

* pmos reference at ib, 8 units of 1.25 uA
xmpr pr1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; long for mirror accuracy
xmprc ib vbpc pr1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; cascode, same as the outputs

* pmos cascode bias
* The resistor leaves about 0.2 V across the source devices, so the cascodes still hold
* at vctrl = 1.3 V with a 1.71 V supply.
xmpb pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  ; unit density, tracks the reference vsg
xrpb pb1 vbpc vss sky130_fd_pr__res_high_po w=0.35 l=79.5  ; 80 kOhm
xmnpb vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  ; 2.5 uA sink

* nmos reference
xmpn pn1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; long for mirror accuracy
xmpnc vbn vbpc pn1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; cascode
xmnr nr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8  ; long for mirror accuracy
xmnrc vbn vbnc nr1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8  ; cascode, same as the outputs

* nmos cascode bias
xmpnb pn2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  ; 2.5 uA
xmpnbc vbnc vbpc pn2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  ; cascode
xrnb vbnc nb1 vss sky130_fd_pr__res_high_po w=0.35 l=79.5  ; 80 kOhm, about 0.2 V of sink vds
xmnb nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  ; unit density, tracks the reference vgs

* up sources, binary weighted
xmpu0 pu0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  ; unit
xmpu0c pu pcg0 pu0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  ; cascode
xmpu1 pu1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  ; 2 units
xmpu1c pu pcg1 pu1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  ; cascode
xmpu2 pu2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4  ; 4 units
xmpu2c pu pcg2 pu2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4  ; cascode
xmpu3 pu3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; 8 units
xmpu3c pu pcg3 pu3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; cascode

* down sinks, binary weighted
xmnd0 nd0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  ; unit
xmnd0c pdn ncg0 nd0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  ; cascode
xmnd1 nd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  ; 2 units
xmnd1c pdn ncg1 nd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  ; cascode
xmnd2 nd2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  ; 4 units
xmnd2c pdn ncg2 nd2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  ; cascode
xmnd3 nd3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8  ; 8 units
xmnd3c pdn ncg3 nd3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8  ; cascode

* code gating
* A bit that is off has its cascode gates pulled to the rail, so nothing switches in the signal path.
xcg0 vdd vss icp0 vbpc vbnc pcg0 ncg0 pll_cp_gate
xcg1 vdd vss icp1 vbpc vbnc pcg1 ncg1 pll_cp_gate
xcg2 vdd vss icp2 vbpc vbnc pcg2 ncg2 pll_cp_gate
xcg3 vdd vss icp3 vbpc vbnc pcg3 ncg3 pll_cp_gate

* steering switches
* The nmos halves are low-threshold, so each gate conducts well at mid-rail. With regular
* devices neither half was strongly on near vctrl = 0.9 V, and the up and down sides switched
* unequally there.
xmsu1 vctrl upb pu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small for low injection
xmsu2 vctrl up pu vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; on at mid-rail, equal to the pmos
xmsu3 dump up pu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches the vctrl side
xmsu4 dump upb pu vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches the vctrl side
xmsd1 vctrl dn pdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; on at mid-rail, equal to the pmos
xmsd2 vctrl dnb pdn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small for low injection
xmsd3 dump dnb pdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches the vctrl side
xmsd4 dump dn pdn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches the vctrl side

* node matching
* pu carries the pmos cascode drains and pdn the nmos ones. Each node gets an off copy of the
* other's drains, so both hold the same junctions and overlaps at every vctrl.
xmpu_match pu vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15  ; as the nmos cascodes
xmpdn_match pdn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15  ; as the pmos cascodes

* dump node
xbuf vdd vss vctrl dump ib vbpc vbn pll_cp_buffer
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF holds dump through a single up or down pulse

* wire loads
cw_vctrl vctrl 0 4f  ; 40 um of met2 to the filter
cw_pu pu 0 2f  ; 20 um of met1
cw_pdn pdn 0 2f  ; 20 um of met1
cw_dump dump 0 3f  ; 30 um of met1
cw_ib ib 0 8f  ; 80 um of met2 from the bias
.ends pll_cp

* cascode gate select for one code bit
.subckt pll_cp_gate vdd vss bit vbpc vbnc pcg ncg
xminvp bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; static, minimum
xminvn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; static, minimum
xmpp pcg bit vbpc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; vbpc is low, so an nmos passes it
xmpo pcg bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off: cascode gate to vdd
xmnp ncg bit vbnc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; pass
xmno ncg bitb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; off: cascode gate to vss
.ends pll_cp_gate

* replica buffer, folded cascode with an lvt pair
.subckt pll_cp_buffer vdd vss inp out ib vbpc vbn
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12  ; 15 uA tail, near the largest pump current
xm1 f1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4  ; lvt and wide, so the input reaches 0.5 V
xm2 f2 out tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4  ; lvt and wide, so the input reaches 0.5 V
xmp1 f1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12  ; 15 uA
xmp2 f2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12  ; 15 uA
xmc1 g1 vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6  ; fold cascode
xmc2 out vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6  ; fold cascode
xmn1 g1 g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6  ; long for gain
xmn2 out g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6  ; long for gain
.ends pll_cp_buffer
