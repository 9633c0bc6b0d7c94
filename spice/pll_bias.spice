* pll_bias: current reference, unit sinks and tap ladder
.subckt pll_bias vdd vss pd ib_ldo ib_cp ib_lpf ib_vco vref vlo vmid vhi

* power-down control
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* core: beta multiplier, K = 4
xcp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide for headroom, long for match
xcp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide for headroom, long for match
xcn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit device
xcn2a pc ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units
xcn2b pc ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn2c pc ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn2d pc ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc pg vcas pc vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds the core drain still
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=35.15 ; sets the unit current
xcpg vdd pg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; pg follows vdd ripple

* start-up: pull pg down until ng rises
xsu1 su1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up
xsu3 sn vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up
xsu4 sn ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; trips well below the core's ng
xsu5 sn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu6 pg sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak kick, little overshoot

* power-down clamps
xoffp pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffn ng pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffb nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* unit sinks, wide-swing cascode
xmp3 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide for headroom, long for match
xmc0 nb vcas nx0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide for low vgs
xmn0 nx0 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for matching
xmp5 vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcb vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter unit sets vcas
xoffc vcas pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc1 ib_ldo vcas nx1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 nx1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 ib_cp vcas nx2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 nx2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 ib_lpf vcas nx3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn3 nx3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4 ib_vco vcas nx4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn4 nx4 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap ladder
* The ladder sits on a diode, whose fall with temperature offsets the resistors' rise
* at the ss and ff corners; the tap differences stay pure I*R for the calibration.
xmp4 vhi pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide for headroom, long for match
xl6 vhi l5 vss sky130_fd_pr__res_high_po w=0.69 l=20.2
xl5 l5 l4 vss sky130_fd_pr__res_high_po w=0.69 l=20.2
xl4 l4 vmid vss sky130_fd_pr__res_high_po w=0.69 l=20.2
xl3 vmid l2 vss sky130_fd_pr__res_high_po w=0.69 l=20.2
xl2 l2 l1 vss sky130_fd_pr__res_high_po w=0.69 l=20.2
xl1 l1 vlo vss sky130_fd_pr__res_high_po w=0.69 l=20.2
xl0 vlo lb vss sky130_fd_pr__res_high_po w=0.69 l=4
xld lb lb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, sets the offset
xclo vlo vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; small, so a tap recovers fast from the preset switch charge
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xchi vhi vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* vref branch, diode plus a small resistor, chosen for the least corner spread
xmp6 vtap pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide for headroom, long for match
xrx vtap rb vss sky130_fd_pr__res_high_po w=0.69 l=14.6
xrd rb rb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; moderate inversion, near-flat over corners

* vref filter, 27 kHz, bypassed for the first 0.7 us after pd falls
xrfl vtap vref vss sky130_fd_pr__res_high_po w=0.35 l=2150 ; 2 MOhm, vref drives gates only
xcfl vref vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 ; 3 pF, the 10 uA branch charges it in 0.2 us
xbyp vtap fast vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdl pdb dly vss sky130_fd_pr__res_high_po w=0.35 l=540 ; 500 kOhm
xcdl dly vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF
xfn fast dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp fast dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long to limit crossover current

* wire loads
cw_pg pg vss 5f ; 50 um of met1 to the mirrors
cw_nb nb vss 5f ; 50 um of met1 to the sinks
cw_vref vref vss 3f ; 30 um of met1 to the regulator
cw_ibldo ib_ldo vss 3f ; 30 um of met1 to the regulator
cw_ibcp ib_cp vss 20f ; 200 um of met2 to the pump
cw_iblpf ib_lpf vss 20f ; 200 um of met2 to the filter
cw_ibvco ib_vco vss 20f ; 200 um of met2 to the oscillator
.ends pll_bias
