* drawn minimum inverter: switching threshold
.csparam corner_vdd={vdd}
vdd vdd 0 {vdd}
vin a 0 0
xinv a y vdd 0 pll_tadet_inv

.control
dc vin 0 $&corner_vdd 1m
meas dc trip_v find v(a) when v(y)=v(a)
print trip_v
.endc
.end
