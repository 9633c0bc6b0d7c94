* pll_vco: banded pseudo-differential ring

.subckt pll_vco vdd vreg vss vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7

* ring nodes
* Node ck(k) is driven from ck(k+3 mod 8) and latched against ck(k+4). That is
* four pseudo-differential stages with the twist closing the loop, so ck(k) lags
* ck0 by k*45 degrees. The pull-downs share vgnd, which the sink below holds, so
* the sink current rather than vreg sets the frequency.
*
* Every bias node whose devices sit on vreg is decoupled to vreg, and vgnd too,
* so that a fast vreg step moves them as a slow one does. Decoupled to vss they
* lagged vreg by 4 to 5 ns and the ring answered a fast step twice as strongly.
xn0 ck0 ck3 ck4 kick vgnd vreg vdd vss band0 band1 band2 band3 band4 pll_vco_node
xn1 ck1 ck4 ck5 vss vgnd vreg vdd vss band0 band1 band2 band3 band4 pll_vco_node
xn2 ck2 ck5 ck6 vss vgnd vreg vdd vss band0 band1 band2 band3 band4 pll_vco_node
xn3 ck3 ck6 ck7 vss vgnd vreg vdd vss band0 band1 band2 band3 band4 pll_vco_node
xn4 ck4 ck7 ck0 vss vgnd vreg vdd vss band0 band1 band2 band3 band4 pll_vco_node
xn5 ck5 ck0 ck1 vss vgnd vreg vdd vss band0 band1 band2 band3 band4 pll_vco_node
xn6 ck6 ck1 ck2 vss vgnd vreg vdd vss band0 band1 band2 band3 band4 pll_vco_node
xn7 ck7 ck2 ck3 vss vgnd vreg vdd vss band0 band1 band2 band3 band4 pll_vco_node

* start kick
* While kick is high the run switch opens the ring's pull-down path, so every node
* floats up except ck0, which the kick device holds low; ck4 follows high through
* its latch. This gives a differential start without fighting the wide pull-ups.
xmkbn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkbp kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrun vgnd kickb vsink vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6  ; about 15 mV drop at the ring current

* ring current sink
xmsk0 vsink nd vss vss sky130_fd_pr__nfet_01v8 w=290 l=0.5 ad=84.1 as=84.1 pd=580.6 ps=580.6  ; fixed share, wide for low vdsat
xmsk1 vsink vn vss vss sky130_fd_pr__nfet_01v8 w=194 l=0.5 ad=56.26 as=56.26 pd=388.58 ps=388.58  ; vctrl share, Kvco/f near 0.23 /V
xcgnd vgnd vreg sky130_fd_pr__cap_mim_m3_1 w=45 l=45  ; 4 pF, well above the sink drains' own
cw_vgnd vgnd 0 10f  ; 100 um of met2 to the eight nodes

* V to I from vctrl
* The mirror's gate is taken from its drain through the follower xmsf, so vx sits
* a vgs above vg and xmvi stays saturated up to vctrl = 1.3 V, although the pfet
* threshold is near 1 V on a 1.4 V supply. The follower is wide so that its vgs
* stays below the pfet threshold when hot; with a 4 um follower xmpm kept
* sourcing about 15 uA at 125 C with xmvi off, which moved the band up by a tenth.
xmvi vx vctrl vi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; low vt keeps 0.5 V vctrl in range
xrvi vi vss vss sky130_fd_pr__res_high_po w=0.69 l=40
xmpd vx vg vreg vreg sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; wide, low vsg
xmsf vreg vx vg vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; level shift, low vgs
xmsh vg nb vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18  ; follower bias
xmpm vn vg vreg vreg sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; matches xmpd
xmnd vn vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bias core, beta multiplier on vreg
xcpb pb vreg sky130_fd_pr__cap_mim_m3_1 w=70 l=70  ; 10 pF against about 0.4 pF from pb to vss
xmbp1 pb pb vreg vreg sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; wide for headroom, short for speed
xmbp2 nb pb vreg vreg sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmbn2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmbn1 pb nb rb vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.6 ps=256.6  ; 4x xmbn2
xrb rb vss vss sky130_fd_pr__res_high_po w=0.69 l=0.9

* fixed current, a diode voltage over a resistor
* The beta multiplier's current rises by a quarter from 27 to 125 C, and the ring
* with it. The fixed share is instead the voltage of a diode held across xrf1 and
* xrf2 by the amplifier. The diode runs at half its zero-temperature density, so
* the share falls a little when hot and offsets the ring's swing, which shrinks
* as vgnd rises. Both inputs are taken at nine tenths, so that the pair's tail
* keeps 0.13 V at ss and -40 C while its drains sit a pfet vsg below vreg.
xmgp vgr pb vreg vreg sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; copy of the core current
xmgd vgr vgr vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 6 uA a square, zero-temperature point near 12
xrg1 vgr vgd vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg2 vgd vss vss sky130_fd_pr__res_high_po w=0.69 l=180  ; 94 kOhm in all, 9 uA
xma1 xo vgd tl vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xma2 xd sfd tl vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xml1 xd xd vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xml2 xo xd vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt tl nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 3.5 uA
xcc xo vreg sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; 3.2 pF, 66 to 75 degrees over corners
xmo sf xo vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrf1 sf sfd vss sky130_fd_pr__res_high_po w=0.69 l=7.4
xrf2 sfd vss vss sky130_fd_pr__res_high_po w=0.69 l=64  ; 35 kOhm in all, 24 uA at tt
cw_sf sf 0 3f  ; 30 um of met1
cw_xo xo 0 5f  ; 50 um of met1 to xmo and xmo2

* amplifier start-up
* The tail's 3.5 uA slews xo and its 3.2 pF down by 1 V in about 1.5 us, longer
* than POWERUP, so xmsu3 pulls xo down until sf passes a threshold.
xmsu1 su vss vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up
xmsu2 su sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu3 xo su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, off once sf is up

* sink gate driver
* xo sits on xcc, so both pfets keep their vsg through a vreg step. The sink
* gates hang on their own diode at 13 times the fixed current.
xmo2 nd xo vreg vreg sky130_fd_pr__pfet_01v8 w=260 l=0.5 ad=75.4 as=75.4 pd=520.58 ps=520.58  ; 13x xmo
xmnd2 nd nd vss vss sky130_fd_pr__nfet_01v8 w=76 l=0.5 ad=22.04 as=22.04 pd=152.6 ps=152.6  ; mirror reference for xmsk0

* core start-up
xmst1 st vss vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up
xmst2 st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmst3 pb st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pulls 10 pF of pb down within 0.2 us
.ends pll_vco

* One ring node: inverter from the node three ahead, latch inverter from the
* opposite node, kick device, band bank and wire load.
.subckt pll_vco_node out in opp kick vgnd vreg vdd vss b0 b1 b2 b3 b4
xmp out in vreg vreg sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; pfet vt near 1 V at 1.4 V supply
xmn out in vgnd vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmpl out opp vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; latch a sixth of the inverter
xmnl out opp vgnd vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmk out kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; on every node for symmetry
xbank out vreg vdd vss b0 b1 b2 b3 b4 pll_vco_bank
cw_out out 0 3f  ; 30 um of met1
.ends pll_vco_node

* Binary switched MIM bank. Each cap length is 2^i (l + 0.15) - 0.15 so the
* areas are exactly binary after the kit's edge bias. An open switch leaves its
* plate on a weak pull-up to vreg, which keeps the junction reverse biased.
.subckt pll_vco_bank node vreg vdd vss b0 b1 b2 b3 b4
xc0 node x0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=1.64
xc1 node x1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=3.43
xc2 node x2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=7.01
xc3 node x3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=14.17
xc4 node x4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=28.49
xs0 x0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; about 20 ps with its cap
xs1 x1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 x2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 x3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 x4 b4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk0 x0 b0 vreg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long, weak keeper
xk1 x1 b1 vreg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2 x2 b2 vreg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3 x3 b3 vreg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4 x4 b4 vreg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pll_vco_bank
