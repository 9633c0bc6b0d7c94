* pll_phbuf: phase buffers

.subckt pll_phbuf vdd vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap

* quadrature outputs
xq0 ck0 clk_q0 vdd vss pll_phbuf_chain
xq90 ck2 clk_q90 vdd vss pll_phbuf_chain
xq180 ck4 clk_q180 vdd vss pll_phbuf_chain
xq270 ck6 clk_q270 vdd vss pll_phbuf_chain

* dummies, loaded like the outputs
xd1 ck1 divtap vdd vss pll_phbuf_chain
xd3 ck3 dummy3 vdd vss pll_phbuf_chain
xd5 ck5 dummy5 vdd vss pll_phbuf_chain
xd7 ck7 dummy7 vdd vss pll_phbuf_chain
xcd1 divtap vss sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74  ; 95 fF, 100 fF less the divider input
xcd3 dummy3 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  ; 100 fF
xcd5 dummy5 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcd7 dummy7 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends pll_phbuf

* Four inverters into 100 fF. The ring swings from about 0.2 V to vreg, so the
* first inverter has equal n and p widths, which puts its threshold near 0.8 V on
* vdd. At an input of vreg its pfet has under 0.5 V of gate drive against a
* threshold near 1 V, so it stays off and a chain draws under 0.5 uA (ff, -40 C).
.subckt pll_phbuf_chain in out vdd vss
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; threshold at the ring's mid swing
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 4 um for offset against the ring edge
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  ; fanout about 2.5 into 100 fF
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
cw_n3 n3 0 2f  ; 20 um of met1
cw_out out 0 5f  ; 50 um of met2 to the pin
.ends pll_phbuf_chain
