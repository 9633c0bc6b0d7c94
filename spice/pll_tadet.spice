* pll_tadet time amplifier and PFD

* gates

.subckt pll_tadet_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
* pfet twice the nfet for even edges unless sized otherwise
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pll_tadet_inv

.subckt pll_tadet_nand2 a b y vdd vss wn=0.84 wp=0.84
* stacked nfets doubled to match the single pfet
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pll_tadet_nand2

.subckt pll_tadet_nand3 a b c y vdd vss
* static decode and set gating, three stacked nfets at 1.5x
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends pll_tadet_nand3

.subckt pll_tadet_nor3 a b c y vdd vss
* three stacked pfets at 3 um to keep the reset release fast
xmpa y a p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb p1 b p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc p2 c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pll_tadet_nor3

* edge capture, set once per rising edge and held until reset
* The set pulse is gated by rstb, so an edge inside reset is dropped rather than
* left half-latched when reset ends.

.subckt pll_tadet_edge clk rstb q vdd vss
xd1 clk d1 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.3  ; long l stretches the set pulse
xd2 d1 d2 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.3
xd3 d2 d3 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.3
xset clk d3 rstb setb vdd vss pll_tadet_nand3  ; no set while in reset
xlq setb qn q vdd vss pll_tadet_nand2  ; default sizes, light loads
xlqn q rstb qn vdd vss pll_tadet_nand2
.ends pll_tadet_edge

* ramp leg, three stacked devices of one width and length

.subckt pll_tadet_leg x arm hold vdd vss w=1
xma x arm n1 vss sky130_fd_pr__nfet_01v8 w={w} l=0.3 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xmb n1 hold n2 vss sky130_fd_pr__nfet_01v8 w={w} l=0.3 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xmc n2 vdd vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.3 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends pll_tadet_leg

* leg with its own arm gate, so an unselected leg stays off and isolated from x

.subckt pll_tadet_gleg x arm sel hold vdd vss w=1 wn=1 wp=2
xg arm sel armb vdd vss pll_tadet_nand2
xd armb armg vdd vss pll_tadet_inv wn={wn} wp={wp}
xl x armg hold vdd vss pll_tadet_leg w={w}
.ends pll_tadet_gleg

* one half of the time amplifier
* The slow leg runs from the channel's own edge until reset. The fast leg of the
* selected code adds to it until bothb falls, a fixed delay after the later edge,
* so the late channel also gets a short fast window and that window cancels.

.subckt pll_tadet_half arm bothb rstb g0 g1 g2 g3 g4 g5 g6 g7 out vdd vss
xslow x arm vdd vdd vdd vss pll_tadet_gleg w=1 wn=0.84 wp=1.68    ; unit leg, 3 x l=0.3 for a flat current
xf0 x arm g0 bothb vdd vss pll_tadet_gleg w=1.73 wn=0.84 wp=1.68  ; A = 3*1.213^code, widths fitted in simulation
xf1 x arm g1 bothb vdd vss pll_tadet_gleg w=2.33 wn=0.84 wp=1.68
xf2 x arm g2 bothb vdd vss pll_tadet_gleg w=3.00 wn=1 wp=2
xf3 x arm g3 bothb vdd vss pll_tadet_gleg w=3.80 wn=1 wp=2
xf4 x arm g4 bothb vdd vss pll_tadet_gleg w=4.82 wn=1.5 wp=3
xf5 x arm g5 bothb vdd vss pll_tadet_gleg w=6.03 wn=1.5 wp=3
xf6 x arm g6 bothb vdd vss pll_tadet_gleg w=7.65 wn=2 wp=4
xf7 x arm g7 bothb vdd vss pll_tadet_gleg w=9.82 wn=2 wp=4
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11   ; slow ramp near 2.5 ns, room for 12 x 150 ps
xpre x rstb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; wide, x settles to 0.1 mV inside reset
cw_x x vss 3f  ; 30 um of met1

* threshold and output
xs1 x s1 vdd vss pll_tadet_inv wn=0.84 wp=1.68  ; small, keeps the load on x low
xs2 s1 s2 vdd vss pll_tadet_inv wn=1.68 wp=3.36  ; sharpens the slow threshold crossing
xs3 s2 out vdd vss pll_tadet_inv wn=1.68 wp=3.36  ; drives the bypass select
.ends pll_tadet_half

.subckt pll_tadet vdd vss ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb

* input buffers
xbr1 ref refb vdd vss pll_tadet_inv wn=1 wp=2      ; light load on the source impedance
xbr2 refb ckr vdd vss pll_tadet_inv wn=2 wp=4      ; sharp edge into the set pulse
xbf1 fb fbb vdd vss pll_tadet_inv wn=1 wp=2      ; same as the ref side for matched delay
xbf2 fbb ckf vdd vss pll_tadet_inv wn=2 wp=4

* edge capture
xer ckr rstb qr vdd vss pll_tadet_edge
xef ckf rstb qf vdd vss pll_tadet_edge

* arm drivers
xar1 qr ar1 vdd vss pll_tadet_inv wn=1 wp=2     ; light load on the latch
xar2 ar1 armr vdd vss pll_tadet_inv wn=2 wp=4   ; nine gate inputs
xaf1 qf af1 vdd vss pll_tadet_inv wn=1 wp=2
xaf2 af1 armf vdd vss pll_tadet_inv wn=2 wp=4
cw_armr armr vss 4f  ; 40 um of met1
cw_armf armf vss 4f  ; 40 um of met1

* both-arrived line
* Two stages more than the arm path, so bothb falls after the later fast leg is
* fully on and the late channel sees a whole fast window.
xbo0 qr qf bo0 vdd vss pll_tadet_nand2
xbo1 bo0 bo1 vdd vss pll_tadet_inv wn=0.84 wp=1.68  ; taper to the bothb driver
xbo2 bo1 bo2 vdd vss pll_tadet_inv wn=0.84 wp=1.68
xbo3 bo2 bo3 vdd vss pll_tadet_inv wn=2 wp=4
xbo4 bo3 bothb vdd vss pll_tadet_inv wn=10 wp=20  ; drives eighteen leg gates
cw_bothb bothb vss 6f  ; 60 um of met1

* gain decoder
xgi0 ta_gain0 gb0 vdd vss pll_tadet_inv  ; static, minimum size
xgi1 ta_gain1 gb1 vdd vss pll_tadet_inv
xgi2 ta_gain2 gb2 vdd vss pll_tadet_inv
xdn0 gb2 gb1 gb0 dn0 vdd vss pll_tadet_nand3
xdn1 gb2 gb1 ta_gain0 dn1 vdd vss pll_tadet_nand3
xdn2 gb2 ta_gain1 gb0 dn2 vdd vss pll_tadet_nand3
xdn3 gb2 ta_gain1 ta_gain0 dn3 vdd vss pll_tadet_nand3
xdn4 ta_gain2 gb1 gb0 dn4 vdd vss pll_tadet_nand3
xdn5 ta_gain2 gb1 ta_gain0 dn5 vdd vss pll_tadet_nand3
xdn6 ta_gain2 ta_gain1 gb0 dn6 vdd vss pll_tadet_nand3
xdn7 ta_gain2 ta_gain1 ta_gain0 dn7 vdd vss pll_tadet_nand3
xdi0 dn0 g0 vdd vss pll_tadet_inv  ; static select, minimum size
xdi1 dn1 g1 vdd vss pll_tadet_inv
xdi2 dn2 g2 vdd vss pll_tadet_inv
xdi3 dn3 g3 vdd vss pll_tadet_inv
xdi4 dn4 g4 vdd vss pll_tadet_inv
xdi5 dn5 g5 vdd vss pll_tadet_inv
xdi6 dn6 g6 vdd vss pll_tadet_inv
xdi7 dn7 g7 vdd vss pll_tadet_inv

* time amplifier halves
xhr armr bothb rstb g0 g1 g2 g3 g4 g5 g6 g7 tr vdd vss pll_tadet_half
xhf armf bothb rstb g0 g1 g2 g3 g4 g5 g6 g7 tf vdd vss pll_tadet_half

* bypass select
xen ta_en enb vdd vss pll_tadet_inv  ; static, minimum size
xmr1 tr ta_en mr1 vdd vss pll_tadet_nand2  ; same gates on both sides for matched delay
xmr2 qr enb mr2 vdd vss pll_tadet_nand2
xmr3 mr1 mr2 cr vdd vss pll_tadet_nand2
xmf1 tf ta_en mf1 vdd vss pll_tadet_nand2
xmf2 qf enb mf2 vdd vss pll_tadet_nand2
xmf3 mf1 mf2 cf vdd vss pll_tadet_nand2

* reset
* r1 is the PFD reset delay that sets the minimum pulse on both outputs. r2 holds
* reset about 1 ns longer, so x is back at vdd before the next edge is armed.
xra cr cf rs0 vdd vss pll_tadet_nand2  ; default sizes, the MIM load sets the delay
xrb rs0 rs1 vdd vss pll_tadet_inv
xrc rs1 rs2 vdd vss pll_tadet_inv
xrd rs2 r1 vdd vss pll_tadet_inv wn=0.84 wp=1.68
xcr1 rs1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; about 8 fF, sets the reset delay
xst1 r1 st1 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.5  ; long l for delay
xst2 st1 st2 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.5
xst3 st2 st3 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.5
xst4 st3 r2 vdd vss pll_tadet_inv wn=0.42 wp=0.84 l=0.5
xcst1 st1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; about 50 fF stretch load
xcst3 st3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrn r1 r2 pfd_rst rn vdd vss pll_tadet_nor3
xrp1 rn rp1 vdd vss pll_tadet_inv wn=1 wp=2      ; taper to the rstb driver
xrp2 rp1 rstb vdd vss pll_tadet_inv wn=6 wp=12    ; precharge gates and latches
cw_rstb rstb vss 5f  ; 50 um of met1

* outputs to the pump switches
* rn ends both pulses one reset delay after the later one starts and holds them
* low through the stretch, so the pump sees a short overlap and not the whole
* recharge of x.
xou1 cr rn u1 vdd vss pll_tadet_nand2  ; up and dn paths identical
xou2 u1 up vdd vss pll_tadet_inv wn=1.68 wp=3.36  ; 5 fF pump gate and wire in about 30 ps
xou3 u1 u2 vdd vss pll_tadet_inv wn=0.84 wp=1.68  ; complement one stage later
xou4 u2 upb vdd vss pll_tadet_inv wn=1.68 wp=3.36
xod1 cf rn d1 vdd vss pll_tadet_nand2
xod2 d1 dn vdd vss pll_tadet_inv wn=1.68 wp=3.36
xod3 d1 d2 vdd vss pll_tadet_inv wn=0.84 wp=1.68
xod4 d2 dnb vdd vss pll_tadet_inv wn=1.68 wp=3.36
cw_up up vss 3f  ; 30 um of met1 to the pump
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
.ends pll_tadet
