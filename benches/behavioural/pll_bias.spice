* behavioural bias for loop bring-up
.subckt pll_bias vdd vss pd ib_ldo ib_cp ib_lpf ib_vco vref vlo vmid vhi
vref vref vss 0.7
vlo vlo vss 0.6
vmid vmid vss 0.9
vhi vhi vss 1.2
.ends pll_bias
