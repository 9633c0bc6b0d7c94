* behavioural phase buffers for loop bring-up
.subckt pll_phbuf vdd vss ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap
aadc [ck0 ck4] [d0 d4] adc_model
.model adc_model adc_bridge(in_low=0.7 in_high=0.7 rise_delay=1e-13 fall_delay=1e-13)
adac [d0 d0 d4 d4 d0] [clk_q0 clk_q90 clk_q180 clk_q270 divtap] dac_model
.model dac_model dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends pll_phbuf
