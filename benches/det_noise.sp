* detector and pump timing noise at the detector input, and the reference buffer's supply sensitivity

* The noise is an estimate from .noise at the bias points, taken as white at 1 MHz and sampled
* once a reference period. The pump runs with up and dn both on, as in the reset overlap, and
* its current noise is gated by the overlap's share of the period and referred through the
* measured A*Icp. A copy of one TA input device, its gate at the TA's own bias and its drain
* held, gives the current noise of a channel. Charge noise in phase 1 reaches the output
* multiplied by the gain, like the input skew, and charge noise in phase 2 is not, so a
* channel's input-referred variance is Si/2*(T1 + T2/A^2)/I^2, with T1 and T2 the phase
* lengths of the transient. Sense resistors are noiseless. The codes default to tt's trim
* codes from the detector bench (ta_gain 4, icp 7). With ta_enable = 0 the detector is a plain
* PFD and the TA term is left out. The TA's input device is copied at its bias 50 ps before
* phase 1 ends.

.param ta_code = 4
.param icp_code = 7
.param ta_enable = 1
.csparam ta_code = {ta_code}
.csparam icp_code = {icp_code}
.csparam ta_enable = {ta_enable}
.csparam fref = 50e6
.param edge = 100p
.param skew = 50p

* supply 50 mV high for the second edge only, for the buffer's sensitivity
vsup vdd 0 pwl(0 {vdd} 14n {vdd} 16n {vdd + 0.05} 34n {vdd + 0.05} 36n {vdd})
vpd pd 0 0
vta_en ta_en 0 {vdd*ta_enable}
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

* reference edges every 20 ns from 2 ns, 100 ps edges through 100 Ohm; feedback with them at
* 2 and 22 ns, 50 ps early at 42 ns and 50 ps late at 62 ns
vrefclk ref_s 0 pulse(0 {vdd} {2n - edge/2} {edge} {edge} {10n - edge} 20n)
rref ref_s ref 100
vfbclk fb_s 0 pwl(0 0
+ {2n - edge/2} 0 {2n + edge/2} {vdd} {12n - edge/2} {vdd} {12n + edge/2} 0
+ {22n - edge/2} 0 {22n + edge/2} {vdd} {32n - edge/2} {vdd} {32n + edge/2} 0
+ {42n - skew - edge/2} 0 {42n - skew + edge/2} {vdd} {52n - edge/2} {vdd} {52n + edge/2} 0
+ {62n + skew - edge/2} 0 {62n + skew + edge/2} {vdd} {72n - edge/2} {vdd} {72n + edge/2} 0)
rfb fb_s fb 100

xbias vdd 0 pd ib_ldo ib_cp ib_lpf ib_on vref vlo vmid vhi pll_bias
xload_ldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; the regulator's diode

* detector driving its pump and filter, for the overlap width, the phases, the gain and the
* buffer delay
xtadet vdd 0 ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl pll_cp
xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
vhold hold 0 0.9
rhold hold vctrl 1
.ic v(xlpf.c1n)=0.9

* pump with up and dn on, vctrl held at vmid through 1 kOhm, which senses its noise current
xcp_on vdd 0 vdd 0 vdd 0 icp0 icp1 icp2 icp3 ib_on vctrl_on pll_cp
vhold_on hold_on 0 0.9 ac 1
rsense_on hold_on vctrl_on 1k noisy=0

* pump with up alone, for Icp, from a bias of its own
xbias_up vdd 0 pd ib_ldo_up ib_up ib_lpf_up ib_vco_up vref_up vlo_up vmid_up vhi_up pll_bias
xload_up ib_ldo_up ib_ldo_up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
xcp_up vdd 0 vdd 0 0 vdd icp0 icp1 icp2 icp3 ib_up vctrl_up pll_cp
vhold_up vctrl_up 0 0.9

* copy of a TA input device, gate and drain set from the transient, drain sensed through 1 kOhm
vgate_copy gate_copy 0 0.8
vdrain_copy drain_src 0 0.7 ac 1
rsense_copy drain_src drain_copy 1k noisy=0
xm1_copy drain_copy gate_copy 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* overlap width, phases, gain and reference buffer delay
tran 2p 80n 0 50p
let half = v(vdd)[0]/2
let half_up = half + 0.025
meas tran overlap_s trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
if ta_enable = 1
  meas tran phase1_s trig v(xtadet.armr) val=$&half rise=1 targ v(xtadet.ph2) val=$&half rise=1
  meas tran phase2_s trig v(xtadet.ph2) val=$&half rise=1 targ v(xtadet.tr) val=$&half rise=1
  meas tran phase1_stop when v(xtadet.ph1)=$&half fall=1
  let phase1_end = phase1_stop - 50p
  meas tran gate_v find v(xtadet.xhr.g) at=$&phase1_end
  meas tran drain_v find v(xtadet.xhr.t) at=$&phase1_end
else
  * bypassed, the PFD resets before the TA fires
  let phase1_s = 0
  let phase2_s = 0
  let gate_v = 0.9
  let drain_v = 0.6
end
meas tran buffer_low trig v(ref) val=$&half rise=1 targ v(xtadet.ckr) val=$&half rise=1
meas tran buffer_high trig v(ref) val=$&half rise=2 targ v(xtadet.ckr) val=$&half_up rise=2
meas tran up_early trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran dn_early trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
meas tran up_late trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
meas tran dn_late trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
let refbuf_delay_per_v = (buffer_high - buffer_low)/0.05
let gain = ((up_late - dn_late) - (up_early - dn_early))/100p
let duty = overlap_s*fref
print refbuf_delay_per_v overlap_s phase1_s phase2_s gain

* Icp from the up-only pump
op
let icp_a = abs(i(vhold_up))
print icp_a

* current noise at 1 MHz of the pump and of one TA input device, referred to the detector input
noise v(vctrl_on) vhold_on dec 1 1meg 1meg
let pump_a2_per_hz = (onoise_spectrum/1k)^2
let det_noise_cp_s2_per_hz = pump_a2_per_hz*tran1.duty/(tran1.gain*op1.icp_a*fref)^2
let gate_copy_v = tran1.gate_v
let drain_copy_v = tran1.drain_v
alter vgate_copy dc = $&gate_copy_v
alter vdrain_copy dc = $&drain_copy_v
op
let input_a = abs(i(vdrain_copy))
noise v(drain_copy) vdrain_copy dec 1 1meg 1meg
let input_a2_per_hz = (onoise_spectrum/1k)^2
let channel_s2 = input_a2_per_hz/2*(tran1.phase1_s + tran1.phase2_s/tran1.gain^2)/op2.input_a^2
let det_noise_ta_s2_per_hz = ta_enable*2*(2*channel_s2)/fref
let det_noise_s2_per_hz = det_noise_ta_s2_per_hz + noise1.det_noise_cp_s2_per_hz
let det_noise_cp_s2_per_hz = noise1.det_noise_cp_s2_per_hz
let det_noise_fs_per_rthz = 1e15*sqrt(det_noise_s2_per_hz)
let input_copy_a = op2.input_a
print input_copy_a input_a2_per_hz det_noise_cp_s2_per_hz det_noise_ta_s2_per_hz det_noise_s2_per_hz det_noise_fs_per_rthz
.endc

.end
