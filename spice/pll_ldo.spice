* pll_ldo: ring supply regulator, vreg = 2 * vref
.subckt pll_ldo vdd vss en vref ib vreg
xcore vdd vss en vref ib vreg vreg pll_ldo_core
.ends pll_ldo

* The divider's top is a port of its own, so that the regulator bench can open the loop there.
.subckt pll_ldo_core vdd vss en vref ib vreg sense

* enable
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias from ib, on a switched source rail
xsw vsw enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small drop at 20 uA
xbd ib ib vsw vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit diode, long for match
xbm nt ib vsw vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; half of the tail
xbc vcg ib vsw vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half unit
xcg vcg vcg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode gate near the flat-over-corners point
xccg vcg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* The bias current carries supply ripple from pll_bias, so the tail gate is filtered at 0.8 MHz.
* The filter is shorted for the first 0.3 us after en rises, so the amplifier starts at once.
xrnt nt ntf vss sky130_fd_pr__res_high_po w=0.35 l=200
xcnt ntf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbyp nt fast ntf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdl en dly vss sky130_fd_pr__res_high_po w=0.35 l=430 ; 400 kOhm
xcdl dly vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
xfn fast dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp fast dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long to limit crossover current
xtail tail ntf vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 20 uA, weak inversion for headroom

* error amplifier
xin1 s1 vref tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; wide, vref is only 0.7 V
xin2 s2 fb tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; wide, vref is only 0.7 V
xcs1 a vcg s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; hides the pair's drain capacitance
xcs2 x1 vcg s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; hides the pair's drain capacitance
xl1 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; loads tie node a to vdd, for supply rejection
xl2 a x1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xra a ra vss sky130_fd_pr__res_high_po w=0.35 l=130 ; narrow for low capacitance, sets first-stage gain at high frequency
xcla ra x1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; lag, keeps dc gain

* driver and pass mirror, 1:50
xdp nd a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W/L of the loads, small gate on node a
xdn nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a quarter of xdrv
xdrv pg nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 40 uA at balance
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.3 ad=2.78 as=2.78 pd=19.78 ps=19.78 ; one fiftieth of the pass
xpass vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.3 ad=139.2 as=139.2 pd=960.58 ps=960.58 ; wide, so it stays saturated with 0.31 V across it at 1.71 V

* feedback divider
xrf1 sense fb vss sky130_fd_pr__res_high_po w=0.69 l=200 ; 100 kOhm, 7 uA
xrf2 fb vss vss sky130_fd_pr__res_high_po w=0.69 l=200
xcff sense fb sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6 ; matches the input pair capacitance at fb, so the divider stays flat

* output capacitor, 1.35 nF in 0.15 mm2
* The gate array is 340 units of 20 by 20 um, each with a series resistance near
* 30 ohm, and two MIM tiles lie over it on metal 3 and 4. The same 1.35 nF in MIM
* alone would take 0.68 mm2.
xco vss vreg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=340
xcm1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=270 l=270
xcm2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=270 l=270

* off state
xoffg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffa a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffd nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xofft ntf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffc vcg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdis vreg enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; takes vreg below 50 mV within 2.5 us of en falling

* wire loads
cw_pg pg vss 20f ; 150 um of met2 along the pass array
cw_fb fb vss 3f ; 30 um of met1
cw_vreg vreg vss 40f ; 400 um of met3 to the ring
.ends pll_ldo_core
