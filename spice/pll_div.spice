* pll_div feedback divider and count prescaler

* gates, sized at the instance

.subckt pll_div_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
.ends pll_div_inv

.subckt pll_div_nand2 y a b vdd vss wn=0.42 wp=0.42
xmna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
.ends pll_div_nand2

.subckt pll_div_nand3 y a b c vdd vss wn=0.6 wp=0.42
xmna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
.ends pll_div_nand3

* y = not(a.b + c.d)
.subckt pll_div_aoi22 y a b c d vdd vss wn=0.42 wp=0.84
xmna y a nab vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmnb nab b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmnc y c ncd vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmnd ncd d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; wn set by the instance
xmpa top a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
xmpb top b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
xmpc y c top vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
xmpd y d top vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; wp set by the instance
.ends pll_div_aoi22

* TSPC flip-flops, rising edge, q = d. qb dips while it should stay high at a
* rising edge, so every signal is taken from the buffered q.
.subckt pll_div_dff d ck q qb vdd vss
* input stage, transparent while ck is low
xm1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two stacked pfets pull x up in half a period
xm2 x ck a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xm1
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; single device, half of the stack
* precharged stage
xm4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; precharge in the low phase only
xm5 y x b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; fast discharge keeps the qb dip short
xm6 b1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xm5
* output stage
xm7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; rise matched to the two-stack fall
xm8 qb ck c1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; weaker than the y stage, limits the dip
xm9 c1 y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; same as xm8
* buffered output
xm10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x for p mobility
xm11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, filters the qb dip
.ends pll_div_dff

* stronger output stage for fb
.subckt pll_div_dffo d ck q qb vdd vss
* input stage, transparent while ck is low
xm1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two stacked pfets pull x up in half a period
xm2 x ck a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xm1
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; single device, half of the stack
* precharged stage
xm4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; precharge in the low phase only
xm5 y x b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; fast discharge keeps the qb dip short
xm6 b1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xm5
* output stage
xm7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; rise matched to the two-stack fall
xm8 qb ck c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; fast fall, fb rises through it
xm9 c1 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xm8
* buffered output
xm10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; drives 6 fF in about 30 ps
xm11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; half of xm10
.ends pll_div_dffo

* static set to q = 1
.subckt pll_div_dffs d ck s q qb vdd vss
* input stage, transparent while ck is low
xm1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two stacked pfets pull x up in half a period
xm2 x ck a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xm1
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; single device, half of the stack
* precharged stage
xm4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; precharge in the low phase only
xm5 y x b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; fast discharge keeps the qb dip short
xm6 b1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xm5
* output stage
xm7 qb y p1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; wider to offset the series set device
xm12 p1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; opens the pull-up while set
xm8 qb ck c1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; weaker than the y stage, limits the dip
xm9 c1 y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; same as xm8
xm13 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds qb low while set, static
* buffered output
xm10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x for p mobility
xm11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, filters the qb dip
.ends pll_div_dffs

* static clear to q = 0, with keeper
.subckt pll_div_dffc d ck cb q qb vdd vss
* input stage, transparent while ck is low
xm1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two stacked pfets pull x up in half a period
xm2 x ck a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xm1
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; single device, half of the stack
* precharged stage
xm4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; precharge in the low phase only
xm5 y x b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; fast discharge keeps the qb dip short
xm6 b1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as xm5
* output stage
xm7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the plain flop
xm8 qb ck c1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; three-stack, so wider
xm9 c1 y c2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; same as xm8
xm12 c2 cb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; opens the pull-down while clear
xm13 qb cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds qb high while clear, static
* buffered output
xm10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x for p mobility
xm11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, filters the qb dip
* The count state is held for microseconds with the clock stopped, so a weak
* feedback inverter keeps qb static. Its pull-down opens during clear, which
* otherwise loses to the keeper at ss and -40 C.
xm14 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak keeper, long channel
xm15 qb q k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak keeper, long channel
xm16 k1 cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, in series with the keeper
.ends pll_div_dffc

* static latch, open while ck is low
.subckt pll_div_latch d ck ckb q vdd vss
xm1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x for p mobility
xm2 n ck a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; same as xm1
xm3 n ckb b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
xm4 b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
xm5 e q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback, minimum
xm6 n ckb e vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback, minimum
xm7 n ck f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback, minimum
xm8 f q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; feedback, minimum
xm9 q n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives the gating nand
xm10 q n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
.ends pll_div_latch

* 2/3 cell with set-to-start, ck is the previous cell's q2 output
.subckt pll_div_cell ck p modin s ckout modout vdd vss
* q2b = not q2. The flop holds the inverse so that the clock it gives the next
* cell never carries the qb dip.
xpm pm modout p vdd vss pll_div_nand2 wn=0.42 wp=0.42  ; off the fast path
xdq dq q2b pm vdd vss pll_div_nand2 wn=0.42 wp=0.42  ; one period to settle
xq2 dq ck s q2b q2raw vdd vss pll_div_dffs
xck q2b ckout vdd vss pll_div_inv wn=0.84 wp=1.68  ; drives the next cell clock
xmn mn ckout modin vdd vss pll_div_nand2 wn=0.42 wp=0.42  ; one period to settle
xmd mn dm vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xm dm ck s modout mraw vdd vss pll_div_dffs
cw_ckout ckout vss 1f  ; 10 um of met1
.ends pll_div_cell

.subckt pll_div vdd vss ckin div_rst n0 n1 n2 n3 n4 cnt_en cnt_clr fb cnt_ck cnt_lsb0 cnt_lsb1 cnt_lsb2

* clock buffer
xcb1 ckin ckb vdd vss pll_div_inv wn=0.84 wp=1.68  ; small load on the tap
xcb2 ckb ck vdd vss pll_div_inv wn=2 wp=4  ; seven flops, the latch and the gate
cw_ck ck vss 4f  ; 40 um of met1
cw_ckb ckb vss 1f  ; 10 um of met1
cw_ckf ckf vss 0.5f  ; 5 um of met1

* reset synchronizer
xrin div_rst div_rstb vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xr1 div_rstb ck r1b r1raw vdd vss pll_div_dff
xr2 r1b ck r2b r2raw vdd vss pll_div_dff
xr3 r2b ck r3b r3raw vdd vss pll_div_dff
xrst r2b rst vdd vss pll_div_inv wn=0.84 wp=1.68  ; fans out to four cells
xrstb rst rstb vdd vss pll_div_inv wn=0.84 wp=1.68  ; same as xrst
cw_rst rst vss 2f  ; 20 um of met1

* first cell on ckin, reset by logic because its clock keeps running
xpm0 pm0 m0 n0 vdd vss pll_div_nand2 wn=0.6 wp=0.6  ; in the 1 ns loop
xdq0 dq0 q2b0 pm0 rstb vdd vss pll_div_nand3 wn=0.8 wp=0.6  ; in the 1 ns loop
xq20 dq0 ck q2b0 q2raw0 vdd vss pll_div_dff
xck1 q2b0 ck1 vdd vss pll_div_inv wn=0.84 wp=1.68  ; drives the second cell clock
xmn0 mn0 ck1 m1 vdd vss pll_div_nand2 wn=0.6 wp=0.6  ; in the 1 ns loop
xmd0 dm0 mn0 rstb vdd vss pll_div_nand2 wn=0.6 wp=0.6  ; in the 1 ns loop
xm0 dm0 ck m0 m0raw vdd vss pll_div_dff
cw_ck1 ck1 vss 1f  ; 10 um of met1

* cells 2 to 4; the fourth is bypassed for n4 = 0 by holding modin of the third.
* Their clocks stop while rst is high, so rst sets their state statically.
xc1 ck1 n1 m2 rst ck2 m1 vdd vss pll_div_cell
xc2 ck2 n2 modin2 rst ck3 m2 vdd vss pll_div_cell
xc3 ck3 n3 vdd rst ck4 m3 vdd vss pll_div_cell
xm3b m3 m3b vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xext modin2 m3b n4 vdd vss pll_div_nand2 wn=0.42 wp=0.42  ; modin2 = m3 or not n4

* fb retiming on its own clock branch. The flop holds fb itself, so fb rises
* straight from the output stage, and the qb dip shows on fb as about 60 mV.
xcbf ckb ckf vdd vss pll_div_inv wn=1 wp=2  ; one flop, short fb delay
xfdn fbdn m0 r3b vdd vss pll_div_nand2 wn=0.42 wp=0.42  ; masks the start state
xfd fbdn fbd vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xfb fbd ckf fb fbraw vdd vss pll_div_dffo
cw_fb fb vss 1f  ; 10 um of met1

* count gate: two flops for cnt_en, which is asynchronous, then a latch so that
* the gated clock only starts or stops while ck is low
xs1 cnt_en ck e1 e1raw vdd vss pll_div_dff
xs2 e1 ck e2 e2raw vdd vss pll_div_dff
xlat e2 ck ckb eg vdd vss pll_div_latch
xgn gckb ck eg vdd vss pll_div_nand2 wn=1 wp=1  ; gated clock, fast edge
xgi gckb gck vdd vss pll_div_inv wn=1.5 wp=3  ; five flops
cw_gck gck vss 2f  ; 20 um of met1

* clear
xclb cnt_clr clrb vdd vss pll_div_inv wn=0.84 wp=0.84  ; five clear gates

* Johnson counter, 0000 1000 1100 1110 1111 0111 0011 0001
xj3n j3 j3b vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xj0 j3b gck clrb j0 j0raw vdd vss pll_div_dffc
xj1 j0 gck clrb j1 j1raw vdd vss pll_div_dffc
xj2 j1 gck clrb j2 j2raw vdd vss pll_div_dffc
xj3 j2 gck clrb j3 j3raw vdd vss pll_div_dffc

* wrap flag, set on the 7-to-0 step and kept until clear
xwn w wb vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xj2n j2 j2b vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xs7 s7b j3 j2b vdd vss pll_div_nand2 wn=0.42 wp=0.42  ; minimum
xwd wd wb s7b vdd vss pll_div_nand2 wn=0.42 wp=0.42  ; minimum
xw wd gck clrb w wraw vdd vss pll_div_dffc

* cnt_ck = wrap and not j3, both from clean q outputs
xkn ckn w j3b vdd vss pll_div_nand2 wn=0.42 wp=0.42  ; minimum
xko ckn cnt_ck vdd vss pll_div_inv wn=0.42 wp=0.84  ; one kit flop clock, 2 fF
cw_cnt_ck cnt_ck vss 2f  ; 20 um of met1 to the logic

* binary state
xj0n j0 j0b vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xj1n j1 j1b vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xl2 j3b cnt_lsb2 vdd vss pll_div_inv wn=0.42 wp=0.84  ; 2 fF logic input
xl1 cnt_lsb1 j1 j3 j1b j3b vdd vss pll_div_aoi22 wn=0.42 wp=0.84  ; 2 fF logic input
xx01 x01 j0 j1 j0b j1b vdd vss pll_div_aoi22 wn=0.42 wp=0.84  ; minimum
xx23 x23 j2 j3 j2b j3b vdd vss pll_div_aoi22 wn=0.42 wp=0.84  ; minimum
xx01n x01 x01b vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xx23n x23 x23b vdd vss pll_div_inv wn=0.42 wp=0.84  ; minimum
xl0 cnt_lsb0 x01 x23 x01b x23b vdd vss pll_div_aoi22 wn=0.42 wp=0.84  ; 2 fF logic input
cw_lsb cnt_lsb0 vss 2f  ; 20 um of met1 to the logic
cw_lsb1 cnt_lsb1 vss 2f  ; 20 um of met1 to the logic
cw_lsb2 cnt_lsb2 vss 2f  ; 20 um of met1 to the logic

.ends pll_div
