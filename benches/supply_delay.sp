* supply sensitivity of divider and phase buffer delays, phase buffer noise

* method
* One transient runs the ring in band 0 at vmid, with the phase buffers and the
* divider at N = 8 on vdd 10 mV low, then steps vdd to 10 mV high at 17 ns.
* The phase buffer delay is ck0 rising through 0.7 V, half of vreg, to clk_q0
* rising through half of the present vdd, averaged over eight edges at each
* level. The divider delay is ck1, the ring node whose dummy chain carries the
* tap, to fb rising, on the first fb edge after reset (low) and the third
* (high), so it holds the dummy chain and the divider. Edges are counted from
* 4 ns, because at ff the divider gives a spurious edge at its release while the
* ring is still starting. Each per-volt figure is
* the high delay less the low one over 20 mV.
* The noise is an estimate from .noise of the clk_q0 chain held at its trip
* point, with the ring off. The chain's input-referred white floor, the least
* density from 10 MHz to 1 GHz, over the square of the ring's slower edge slope
* at that trip point gives the one-sided white timing noise. The later stages
* enter through the small-signal gain, which we take as a small share because
* they are driven by faster edges.
.param kick_end=0.5n release=1n step=17n tstop=38n edge=100p
.param low={vdd - 0.01} high={vdd + 0.01}
.csparam half_low={(vdd - 0.01)/2}
.csparam half_high={(vdd + 0.01)/2}
.csparam step={step}

* supplies
vsupply supply 0 pwl(0 {low} {step} {low} {step + 1n} {high})
rsupply supply vdd 0.5
cdecouple vdd 0 50p
vregulator regulated 0 1.40
rregulator regulated vreg 2
cregulator vreg 0 200p

* vctrl at vmid
vmid mid 0 0.90
rfilter mid vctrl 20k
cfilter vctrl 0 0.7p

* controls: band 2, N = 8, counter idle
vkick kick_source 0 pwl(0 {vdd} {kick_end} {vdd} {kick_end + edge} 0)
rkick kick_source kick 1k
vhigh logic_high 0 {vdd}
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 0 1k
rband3 band3 0 1k
rband4 band4 0 1k
rn3 logic_high n3 1k
rn0 n0 0 1k
rn1 n1 0 1k
rn2 n2 0 1k
rn4 n4 0 1k
rcnt_en cnt_en 0 1k
rcnt_clr logic_high cnt_clr 1k
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rrst rst_source div_rst 1k

* ring, phase buffers and divider
xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
xdiv vdd 0 divtap div_rst n0 n1 n2 n3 n4 cnt_en cnt_clr fb cnt_ck cnt_lsb0 cnt_lsb1 cnt_lsb2 pll_div

* loads
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
cfb fb 0 5f  ; detector input and 20 um of met1
ccnt_ck cnt_ck 0 2f
clsb0 cnt_lsb0 0 2f
clsb1 cnt_lsb1 0 2f
clsb2 cnt_lsb2 0 2f

* probe for .noise
* After the transient the ring is switched off and the probe, 1 TOhm until
* then, drives ck0 through 1 Ohm, so the clk_q0 chain can be held at its trip
* point. A second pll_phbuf for this made KLU four times slower.
vprobe probe 0 dc 0 ac 1
rprobe probe ck0 1e12

* KLU runs the transient about six times faster here, but it breaks .noise
* and falls back on gmin stepping at every point of the sweeps, so the control
* section goes back to the default solver for those.
.options method=trap klu
.tran 1p {tstop} 0 10p

.control
set num_threads=1
run

* phase buffer delay, eight edges at each level
foreach level 0 1
  let t = 8n
  let half = half_low
  if $level > 0
    let t = step + 3n
    let half = half_high
  end
  let total = 0
  let k = 0
  * edge measures go to meas.log, so that only the figures are printed
  while k < 8
    meas tran ring_edge when v(ck0)=0.7 rise=1 td=$&t > meas.log
    meas tran out_edge when v(clk_q0)=$&half rise=1 td=$&ring_edge > meas.log
    let total = total + out_edge - ring_edge
    let t = out_edge
    let k = k + 1
  end
  let phbuf_$level = total/8
end

* ring period before the step
meas tran ring_first when v(ck1)=0.7 rise=1 td=8n
meas tran ring_ninth when v(ck1)=0.7 rise=9 td=8n
let ring_period = (ring_ninth - ring_first)/8

* divider delay from the ring edge that launched fb
meas tran fb_low when v(fb)=$&half_low rise=1 td=4n
meas tran fb_high when v(fb)=$&half_high rise=3 td=4n
if fb_low > step
  echo error: the first fb edge comes after the vdd step
end
if fb_high < step + 3n
  echo error: the third fb edge comes less than 3 ns after the vdd step
end
let t = fb_low - ring_period
meas tran tap_low when v(ck1)=0.7 rise=1 td=$&t
let t = fb_high - ring_period
meas tran tap_high when v(ck1)=0.7 rise=1 td=$&t
let div_delay_per_v = (fb_high - tap_high - fb_low + tap_low)/0.02
let phbuf_delay_per_v = (phbuf_1 - phbuf_0)/0.02
echo phase buffer delay $&phbuf_0 s low, $&phbuf_1 s high
echo divider delay from the ring $&fb_low s minus $&tap_low s low

* trip point of the clk_q0 chain by bisection
* Each op makes a new plot, so the bounds live in string variables.
alter vregulator dc = 0
alter vkick dc = 0
alter rprobe = 1
option sparse
set below = 0.5
set above = 1.1
repeat 12
  let middle = ($below + $above)/2
  set middle_text = "$&middle"
  alter vprobe dc = $middle_text
  op
  if v(clk_q0) > half_low
    set above = $middle_text
  else
    set below = $middle_text
  end
end
set trip = $middle_text

* ring slope at the trip point, slower edge
setplot tran1
let ring_slope = deriv(v(ck0))
meas tran slope_rise find ring_slope when v(ck0)=$trip rise=2 td=8n
meas tran slope_fall find ring_slope when v(ck0)=$trip fall=2 td=8n
let slope = abs(slope_fall)
if slope_rise < slope
  let slope = slope_rise
end
echo trip point $trip V, ring slope $&slope V/s

* input-referred white floor
alter vprobe dc = $trip
noise v(clk_q0) vprobe dec 20 10meg 1g
setplot previous
let input_floor = vecmin(inoise_spectrum)
let phbuf_noise_s2_per_hz = input_floor^2/tran1.slope^2
echo input floor $&input_floor V/rtHz

let div_delay_per_v = tran1.div_delay_per_v
let phbuf_delay_per_v = tran1.phbuf_delay_per_v
print div_delay_per_v
print phbuf_delay_per_v
print phbuf_noise_s2_per_hz
.endc
.end
