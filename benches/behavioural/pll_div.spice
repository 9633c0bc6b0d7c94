* behavioural divider for loop bring-up, fixed ratio
.subckt pll_div vdd vss ckin div_rst n0 n1 n2 n3 n4 cnt_en cnt_clr fb cnt_ck cnt_lsb0 cnt_lsb1 cnt_lsb2
aadc [ckin div_rst] [ckd rstd] adc_model
.model adc_model adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-13 fall_delay=1e-13)
agate [ckd rstd] gated and_model
.model and_model d_and(rise_delay=1e-13 fall_delay=1e-13)
ainv rstd runs inv_model
.model inv_model d_inverter(rise_delay=1e-13 fall_delay=1e-13)
aand [ckd runs] ckrun and_model
adiv ckrun fbd div_model
.model div_model d_fdiv(div_factor=16 high_cycles=8 i_count=8 rise_delay=100e-12 fall_delay=100e-12)
adac [fbd] [fb] dac_model
.model dac_model dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
rck cnt_ck vss 1meg
rl0 cnt_lsb0 vss 1meg
rl1 cnt_lsb1 vss 1meg
rl2 cnt_lsb2 vss 1meg
.ends pll_div
