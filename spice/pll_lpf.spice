* pll_lpf loop filter and preset buffer

.subckt pll_lpf vdd vss vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib

* filter
xr vctrl c1n vss sky130_fd_pr__res_high_po w=1.41 l=85.6  ; 20 kOhm, wide for matching to the ladder
xc1 c1n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=16  ; 32 pF
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56  ; 0.7 pF

* enable and tap select
xinven en_b pre_en vdd vss pll_lpf_inv
xinvs0 sel0_b pre_sel0 vdd vss pll_lpf_inv
xnorlo take_lo pre_sel0 pre_sel1 vdd vss pll_lpf_nor
xnormid take_mid sel0_b pre_sel1 vdd vss pll_lpf_nor
xinvlo take_lo_b take_lo vdd vss pll_lpf_inv
xinvmid take_mid_b take_mid vdd vss pll_lpf_inv
xinvhi take_hi_b pre_sel1 vdd vss pll_lpf_inv
xtglo vlo inp take_lo take_lo_b vdd vss pll_lpf_tap
xtgmid vmid inp take_mid take_mid_b vdd vss pll_lpf_tap
xtghi vhi inp pre_sel1 take_hi_b vdd vss pll_lpf_tap

* buffer
* The output stage drives c1n directly and is tri-stated when pre_en = 0, so no series switch
* sits in the 32 pF path. A gate switch passes a mid-rail level poorly at 1.71 V because the
* pfet threshold is near 1 V.
xbuf vdd vss inp c1n ib pre_en en_b pll_lpf_buffer

* resistor bypass while presetting
xtgr vctrl c1n pre_en en_b vdd vss pll_lpf_tg

* wire loads
cw_vctrl vctrl 0 6f  ; 60 um of met2 to pump and oscillator
cw_c1n c1n 0 10f  ; 100 um of met2 across the capacitor bank
cw_inp inp 0 3f  ; 30 um of met1
cw_vlo vlo 0 4f  ; 40 um of met2 from the ladder
cw_vmid vmid 0 4f  ; 40 um of met2 from the ladder
cw_vhi vhi 0 4f  ; 40 um of met2 from the ladder
.ends pll_lpf

* preset buffer, folded current-mirror amplifier with an lvt pair
.subckt pll_lpf_buffer vdd vss inp out ib en en_b

* bias
xmref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  ; 10 uA reference, short so the gates charge fast
xmgp vbp en ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; vbp sits near 0.7 V, so an nmos passes it
xmgpo vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off: sources to vdd
xmpn pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  ; 10 uA to the nmos reference
xmnr pn pn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  ; nmos reference, 2.5 uA units for a low tail vds
xmgn vbn en pn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pass
xmgno vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off: sinks to vss
xmpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  ; cascode bias at the reference density
xrpc pc vbpc vss sky130_fd_pr__res_high_po w=0.35 l=79.5  ; 80 kOhm, 0.2 V of source vds
xmnc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  ; 2.5 uA

* input pair
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10  ; 25 uA tail, wide so the input reaches vlo
xm1 f1 out tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2  ; lvt for vlo at 1.71 V, small and short so the taps see little charge
xm2 f2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2  ; lvt for vlo at 1.71 V, small and short so the taps see little charge

* fold
xmp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 m=2  ; 27.5 uA, just above the tail so the fold never starves
xmp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 m=2  ; 27.5 uA, just above the tail so the fold never starves
xmc1 g1 vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4  ; fold cascode
xmc2 g2 vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4  ; fold cascode
xmd1 g1 g1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1  ; 15 uA diode
xmd2 g2 g2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1  ; 15 uA diode

* output mirrors, gain of 10
xmo1 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10  ; 150 uA, long for output resistance
xmph h1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5  ; wide, the pfet threshold is near 1 V
xmpo out h1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5  ; sources up to 275 uA
xmo2 out g2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10  ; sinks up to 275 uA

* off state
xmoff1 g1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output sink off
xmoff2 g2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output sink off
xmoff3 h1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; output source off
.ends pll_lpf_buffer

* resistor bypass switch
.subckt pll_lpf_tg a b on on_b vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; passes vlo and vmid
xmp a on_b b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; passes vhi
.ends pll_lpf_tg

* tap select switch
* The taps are high-impedance ladder nodes, so we keep this switch and the buffer input small.
.subckt pll_lpf_tap a b on on_b vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; gate load only
xmp a on_b b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; gate load only
.ends pll_lpf_tap

.subckt pll_lpf_inv y a vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; static control, minimum
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; static control, minimum
.ends pll_lpf_inv

.subckt pll_lpf_nor y a b vdd vss
xmpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; two in series
xmpb y b m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; two in series
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum
.ends pll_lpf_nor
