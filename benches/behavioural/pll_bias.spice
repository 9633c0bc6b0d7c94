* behavioural bias for loop bring-up
.subckt pll_bias vdd vss pd ib_ldo ib_cp ib_lpf ib_vco vref vlo vmid vhi
vref vref vss 0.7
vlo vlo vss 0.6
vmid vmid vss 0.9
vhi vhi vss 1.2
rldo ib_ldo vss 100k
rcp ib_cp vss 100k
rlpf ib_lpf vss 100k
rvco ib_vco vss 100k
.ends pll_bias
