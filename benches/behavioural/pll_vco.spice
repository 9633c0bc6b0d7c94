* behavioural ring oscillator for loop bring-up
.subckt pll_vco vdd vreg vss vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
.param fcenter=800e6 kfrac=0.15 vcenter=0.9
aosc vctrl osc_d osc_model
.model osc_model d_osc(cntl_array=[0.1 1.7] freq_array=[{fcenter*(1+kfrac*(0.1-vcenter))} {fcenter*(1+kfrac*(1.7-vcenter))}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)
ainv osc_d osc_db inv_model
.model inv_model d_inverter(rise_delay=1e-13 fall_delay=1e-13)
adac [osc_d osc_db] [ck0 ck4] dac_model
.model dac_model dac_bridge(out_low=0 out_high=1.4 t_rise=60e-12 t_fall=60e-12)
rck1 ck1 ck0 1k
rck2 ck2 ck0 1k
rck3 ck3 ck0 1k
rck5 ck5 ck4 1k
rck6 ck6 ck4 1k
rck7 ck7 ck4 1k
.ends pll_vco
