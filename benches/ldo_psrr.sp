* pll_ldo supply rejection at 2 mA by .ac

* supply with the ac source, controls through 1 kOhm
vsup vdd 0 dc {vdd} ac 1
vpd pd 0 0
ven en_src 0 {vdd}
ren en_src en 1k

* bias and regulator, the ring as 2 mA at 1.40 V
xbias vdd 0 pd ib_ldo ib_cp ib_lpf ib_vco vref vlo vmid vhi pll_bias
xldo vdd 0 en vref ib_ldo vreg pll_ldo
rload vreg 0 700

* receiving ends of the other unit currents and the ladder taps
xrcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrlpf ib_lpf ib_lpf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
clo vlo 0 20f
cmid vmid 0 20f
chi vhi 0 20f

.control
set num_threads=1
ac dec 40 0.5meg 40meg
let rejection = -vdb(vreg)
meas ac psrr_1m_db find rejection at=1e6
meas ac psrr_2m_db find rejection at=2e6
meas ac psrr_3m_db find rejection at=3e6
meas ac psrr_5m_db find rejection at=5e6
meas ac psrr_10m_db find rejection at=10e6
meas ac psrr_20m_db find rejection at=20e6
.endc
.end
