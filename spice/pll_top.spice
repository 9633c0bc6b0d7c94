* strobe PLL top level
.subckt pll_top vdd vss ref_clk pd ldo_en kick band0 band1 band2 band3 band4
+ ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst icp0 icp1 icp2 icp3
+ pre_en pre_sel0 pre_sel1 n0 n1 n2 n3 n4 div_rst cnt_en cnt_clr
+ clk_q0 clk_q90 clk_q180 clk_q270 cnt_ck cnt_lsb0 cnt_lsb1 cnt_lsb2 vctrl

* bias and supply
xbias vdd vss pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
xldo vdd vss ldo_en vref ib_ldo vreg pll_ldo

* oscillator and phases
xvco vdd vreg vss vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf

* feedback divider and counter prescaler
xdiv vdd vss divtap div_rst n0 n1 n2 n3 n4 cnt_en cnt_clr fb cnt_ck cnt_lsb0 cnt_lsb1 cnt_lsb2 pll_div

* detector, pump and filter
xtadet vdd vss ref_clk fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet
xcp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl pll_cp
xlpf vdd vss vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
.ends pll_top
