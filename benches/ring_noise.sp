* pll_vco phase noise estimate: impulse sensitivity from charge kicks, device noise by .noise

* The figures are an estimate. We take the impulse sensitivity of node ck0 from
* 20 kicks of 2 fC in one transient, the noise of one ring node's devices by .noise
* with the node held at eight bias points of the cycle, and the sink and bias noise
* by .noise of the ring with its nodes held, referred to vctrl through the
* measured Kvco. The post script combines them for all eight nodes and scales the
* result to 800 MHz. The held ring's vss current also carries the bias branches'
* own noise, which does not move the frequency, so that part errs high.

* bench supplies; the regulator's own noise is not counted here
vsup vdd 0 {vdd}
vring vreg 0 1.4

* ring near 800 MHz: band 2, vctrl 0.9 V, then 0.92 V from 19 ns for Kvco
vkick kick_src kick_shift pwl(0 {vdd} 2n {vdd} 2.1n 0)
vkick_shift kick_shift 0 0
rkick kick_src kick 1k noisy=0
vband0 band0 0 0
vband1 band1 0 {vdd}
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vtune tune 0 dc 0.9 ac 1 pwl(0 0.9 19n 0.9 19.1n 0.92)
rtune tune vctrl 1k noisy=0
xvco vdd vreg vss_ring vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
vsense vss_ring 0 0
hsense sense 0 vsense 1
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
cdivtap divtap 0 5f

* 66.7 uA for 30 ps into ck0 every 9 ns from 40 ns
ikick 0 ck0 pulse(0 66.7u 40n 10p 10p 20p 9n)

* One ring node with every terminal held, for .noise at a bias point of the
* cycle; its noise current reads as a voltage on probe_sense.
xprobe probe_out probe_in probe_opp 0 probe_gnd vreg vdd 0 band0 band1 band2 band3 band4 pll_vco_node
vprobe_out probe_out 0 dc 0.7 ac 1
vprobe_in probe_in 0 0.7
vprobe_opp probe_opp 0 0.7
vprobe_gnd probe_gnd 0 0.3
hprobe probe_sense 0 vprobe_out 1

* Sources that hold the ring's nodes at one bias point for .noise; during the
* transient they hang on 1 TOhm.
vhold0 hold0 0 0.7
rhold0 hold0 ck0 1e12 noisy=0
vhold1 hold1 0 0.7
rhold1 hold1 ck1 1e12 noisy=0
vhold2 hold2 0 0.7
rhold2 hold2 ck2 1e12 noisy=0
vhold3 hold3 0 0.7
rhold3 hold3 ck3 1e12 noisy=0
vhold4 hold4 0 0.7
rhold4 hold4 ck4 1e12 noisy=0
vhold5 hold5 0 0.7
rhold5 hold5 ck5 1e12 noisy=0
vhold6 hold6 0 0.7
rhold6 hold6 ck6 1e12 noisy=0
vhold7 hold7 0 0.7
rhold7 hold7 ck7 1e12 noisy=0

* start from p = n with kick held
.ic v(ck0)=0.7 v(ck1)=0.7 v(ck2)=0.7 v(ck3)=0.7 v(ck4)=0.7 v(ck5)=0.7 v(ck6)=0.7 v(ck7)=0.7
.options method=trap klu

.control
set num_threads=1
set width=200
set nobreak
set noprintscale
tran 20p 222n 0 20p
let dq = v(ck0) - v(ck4)

* Kvco from the periods before and after the vctrl step
meas tran t_a when dq=0 rise=1 from=10n > meas.log
meas tran t_b when dq=0 rise=7 from=10n > meas.log
let f_before = 6 / (t_b - t_a)
meas tran t_a when dq=0 rise=1 from=28n > meas.log
meas tran t_b when dq=0 rise=9 from=28n > meas.log
let period = (t_b - t_a) / 8
let kvco_hz_per_v = (1 / period - f_before) / 0.02

* ck0, its input ck3, its latch input ck4 and vgnd at eight phases from t_a
let bias_out = vector(8)
let bias_in = vector(8)
let bias_opp = vector(8)
let bias_gnd = vector(8)
let i = 0
while i < 8
  let at = t_a + i * period / 8
  meas tran value find v(ck0) at=$&at > meas.log
  let bias_out[i] = value
  meas tran value find v(ck3) at=$&at > meas.log
  let bias_in[i] = value
  meas tran value find v(ck4) at=$&at > meas.log
  let bias_opp[i] = value
  meas tran value find v(xvco.vgnd) at=$&at > meas.log
  let bias_gnd[i] = value
  let i = i + 1
end

* Each kick's phase in the cycle, from the last rising crossing before it, and
* the shift of the fifth crossing after that one against the three periods
* before the kick, which takes out the ring's slow drift
let kick_phase = vector(20)
let kick_shift_s = vector(20)
let j = 0
while j < 20
  let centre = 40n + j * 9n + 20p
  let from = centre - 4 * period
  meas tran t_pre when dq=0 rise=1 from=$&from > meas.log
  meas tran t_a when dq=0 rise=4 from=$&from > meas.log
  meas tran t_b when dq=0 rise=9 from=$&from > meas.log
  let local = (t_a - t_pre) / 3
  let kick_phase[j] = (centre - t_a) / local
  let kick_shift_s[j] = t_b - t_a - 5 * local
  let j = j + 1
end

let ring_f_hz = 1 / period
let kick_charge_c = 66.7u * 30p
print ring_f_hz > ring_noise_scalars.txt
print kvco_hz_per_v >> ring_noise_scalars.txt
print kick_charge_c >> ring_noise_scalars.txt
print kick_phase kick_shift_s > ring_noise_kicks.txt
print bias_out bias_in bias_opp bias_gnd > ring_noise_bias.txt

* sink and bias noise referred to vctrl, with kick low and node k held where
* ck0 was k eighths of a cycle earlier
let value = bias_out[0]
alter @vhold0[dc] = $&value
alter rhold0 = 1e-3
let value = bias_out[7]
alter @vhold1[dc] = $&value
alter rhold1 = 1e-3
let value = bias_out[6]
alter @vhold2[dc] = $&value
alter rhold2 = 1e-3
let value = bias_out[5]
alter @vhold3[dc] = $&value
alter rhold3 = 1e-3
let value = bias_out[4]
alter @vhold4[dc] = $&value
alter rhold4 = 1e-3
let value = bias_out[3]
alter @vhold5[dc] = $&value
alter rhold5 = 1e-3
let value = bias_out[2]
alter @vhold6[dc] = $&value
alter rhold6 = 1e-3
let value = bias_out[1]
alter @vhold7[dc] = $&value
alter rhold7 = 1e-3
let low = -v(vdd)[0]
alter @vkick_shift[dc] = $&low

* KLU runs the transient about a third faster with the same kicks, but it breaks
* .noise, so the noise runs go back to the default solver.
option sparse
noise v(sense) vtune dec 10 1e4 1e9
setplot noise1
wrdata ring_noise_fm.txt inoise_spectrum
setplot tran1

* one ring node's devices at each bias point
let i = 0
while i < 8
  let value = bias_out[i]
  alter @vprobe_out[dc] = $&value
  let value = bias_in[i]
  alter @vprobe_in[dc] = $&value
  let value = bias_opp[i]
  alter @vprobe_opp[dc] = $&value
  let value = bias_gnd[i]
  alter @vprobe_gnd[dc] = $&value
  noise v(probe_sense) vprobe_out dec 10 1e4 1e9
  let spectrum = 3 + 2 * i
  setplot noise$&spectrum
  wrdata ring_noise_node$&i onoise_spectrum
  setplot tran1
  let i = i + 1
end
.endc
.end
