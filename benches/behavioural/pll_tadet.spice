* behavioural detector for loop bring-up: tri-state PFD, unity gain
.subckt pll_tadet vdd vss ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb
aadc [ref fb pfd_rst] [refd fbd rstd] adc_model
.model adc_model adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-13 fall_delay=1e-13)
aup one refd null clrd upd upbd ff_model
adn one fbd null clrd dnd dnbd ff_model
.model ff_model d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
aone one one_model
.model one_model d_pullup
aboth [upd dnd] both and_model
.model and_model d_and(rise_delay=150e-12 fall_delay=1e-13)
aclr [both rstd] clrn or_model
.model or_model d_or(rise_delay=1e-13 fall_delay=1e-13)
abuf clrn clrd buf_model
.model buf_model d_buffer(rise_delay=1e-13 fall_delay=1e-13)
adac [upd upbd dnd dnbd] [up upb dn dnb] dac_model
.model dac_model dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends pll_tadet
