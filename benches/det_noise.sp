* detector and pump timing noise at the detector input, and the reference buffer's supply sensitivity

* The noise is an estimate from .noise at the bias points, taken as white at 1 MHz. The pump runs
* with up and dn both on, as in the reset overlap, and its current noise is gated by the overlap's
* share of the period and referred through A*Icp. A copy of the TA's slow leg, its ramp node held
* at half supply, gives the current noise of a channel as it crosses threshold; over the ramp time
* and divided by the leg current it gives each channel's timing noise, referred through A. Both
* are sampled once a reference period. The codes default to tt's trim codes from the detector
* bench (ta_gain 5, icp 7); a bench at another corner sets them with .param lines after these.

.param ta_code = 5
.param icp_code = 7
.csparam ta_code = {ta_code}
.csparam icp_code = {icp_code}
.csparam fref = 50e6
.param edge = 100p

vsup vdd 0 pwl(0 {vdd} 7n {vdd} 9n {vdd + 0.05})
vpd pd 0 0
vta_en ta_en 0 {vdd}
vg0 ta_gain0 0 {vdd*(ta_code - 2*floor(ta_code/2))}
vg1 ta_gain1 0 {vdd*(floor(ta_code/2) - 2*floor(ta_code/4))}
vg2 ta_gain2 0 {vdd*floor(ta_code/4)}
vi0 icp0 0 {vdd*(icp_code - 2*floor(icp_code/2))}
vi1 icp1 0 {vdd*(floor(icp_code/2) - 2*floor(icp_code/4))}
vi2 icp2 0 {vdd*(floor(icp_code/4) - 2*floor(icp_code/8))}
vi3 icp3 0 {vdd*floor(icp_code/8)}
vpre pre_en 0 0
vsel0 pre_sel0 0 {vdd}
vsel1 pre_sel1 0 0
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0)
rrst rst_s pfd_rst 1k

* reference and feedback edges together at 2 ns at vdd and at 12 ns at vdd + 50 mV, 100 ps edges
* through 100 Ohm
vrefclk ref_s 0 pulse(0 {vdd} {2n - edge/2} {edge} {edge} {5n - edge} 10n)
rref ref_s ref 100
vfbclk fb_s 0 pulse(0 {vdd} {2n - edge/2} {edge} {edge} {5n - edge} 10n)
rfb fb_s fb 100

xbias vdd 0 pd ib_ldo ib_cp ib_lpf ib_on vref vlo vmid vhi pll_bias
xload_ldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; the regulator's diode

* detector driving its pump and filter, for the overlap width and the buffer delay
xtadet vdd 0 ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl pll_cp
xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
vhold hold 0 0.9
rhold hold vctrl 1
.ic v(xlpf.c1n)=0.9

* pump with up and dn on, vctrl held at vmid through 1 kOhm, which senses its noise current
xcp_on vdd 0 vdd 0 vdd 0 icp0 icp1 icp2 icp3 ib_on vctrl_on pll_cp
vhold_on hold_on 0 0.9 ac 1
rsense_on hold_on vctrl_on 1k

* one slow leg of the TA with its ramp node held at half supply through 1 kOhm
xleg ramp vdd vdd vdd 0 pll_tadet_leg w=1
vramp ramp_s 0 {vdd/2} ac 1
rsense_ramp ramp_s ramp 1k

.control
set num_threads=1

* overlap width, ramp time, slow leg current and reference buffer delay
tran 2p 15n 0 50p
let half = v(vdd)[0]/2
let half_up = half + 0.025
meas tran overlap_s trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran ramp_s trig v(xtadet.armr) val=$&half rise=1 targ v(xtadet.tr) val=$&half rise=1
meas tran buffer_low trig v(ref) val=$&half rise=1 targ v(xtadet.ckr) val=$&half rise=1
meas tran buffer_high trig v(ref) val=$&half rise=2 targ v(xtadet.ckr) val=$&half_up rise=2
let slow_a = -i(vramp)[0]
let refbuf_delay_per_v = (buffer_high - buffer_low)/0.05
let gain = 3*1.213^ta_code
let icp_a = icp_code*1.25u
let duty = overlap_s*fref
print refbuf_delay_per_v overlap_s ramp_s slow_a

* current noise at 1 MHz of the pump and of one slow leg, referred to the detector input
noise v(vctrl_on) vhold_on dec 1 1meg 1meg
let pump_a2_per_hz = (onoise_spectrum/1k)^2
let det_noise_cp_s2_per_hz = pump_a2_per_hz*tran1.duty/(tran1.gain*tran1.icp_a*fref)^2
noise v(ramp) vramp dec 1 1meg 1meg
let leg_a2_per_hz = (onoise_spectrum/1k)^2
let channel_s2 = leg_a2_per_hz/2*tran1.ramp_s/tran1.slow_a^2
let det_noise_ta_s2_per_hz = 2*(2*channel_s2/tran1.gain^2)/fref
let det_noise_s2_per_hz = det_noise_ta_s2_per_hz + noise1.det_noise_cp_s2_per_hz
let det_noise_cp_s2_per_hz = noise1.det_noise_cp_s2_per_hz
print leg_a2_per_hz det_noise_cp_s2_per_hz det_noise_ta_s2_per_hz det_noise_s2_per_hz
.endc

.end
