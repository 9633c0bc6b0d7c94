* pll_vco supply transfer: vreg step, and a 20 MHz vdd sine through pll_ldo

* The model bench sets sine_check=0 in its copy, because it needs only the step
* figures, and the run then stops at 104 ns, after the settled window.
.param sine_check=1
.csparam sine_check={sine_check}

* supply: 20 mV peak at 20 MHz from 100 ns
vsup vdd 0 sin({vdd} 0.02 20meg 100n)
vpd pd 0 0
ven en_src 0 {vdd}
ren en_src en 1k

* bias and regulator
xbias vdd 0 pd ib_ldo ib_cp ib_lpf ib_vco vref vlo vmid vhi pll_bias
xldo vdd 0 en vref ib_ldo vldo pll_ldo
xrcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrlpf ib_lpf ib_lpf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
clo vlo 0 20f
cmid vmid 0 20f
chi vhi 0 20f

* The step is a source in series with the regulator's output, so the ring sees a
* clean 25 mV step while the regulator keeps its own operating point.
vstep vreg vldo pwl(0 0 30n 0 30.05n 0.025)

* ring near 800 MHz: band 2, vctrl 0.9 V, kick released at 2 ns
vkick kick_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rkick kick_src kick 1k
vband0 band0 0 0
vband1 band1 0 {vdd}
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vtune tune 0 0.9
rtune tune vctrl 1k
xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
cdivtap divtap 0 5f

* start from p = n with kick held
.ic v(ck0)=0.7 v(ck1)=0.7 v(ck2)=0.7 v(ck3)=0.7 v(ck4)=0.7 v(ck5)=0.7 v(ck6)=0.7 v(ck7)=0.7
.options method=trap

.control
set num_threads=1
let tstop = 104n
if sine_check > 0
  let tstop = 220n
end
tran 20p $&tstop 0 20p
let dq = v(ck0) - v(ck4)

* Window frequencies come from whole periods of ck0 - ck4, and the supply in each
* window is the mean of the ring's vreg. Helper measures go to meas.log.

* before the step
meas tran t_a when dq=0 rise=1 from=18n > meas.log
meas tran t_b when dq=0 rise=9 from=18n > meas.log
let f_base = 8 / (t_b - t_a)
meas tran v_base avg v(vreg) from=$&t_a to=$&t_b > meas.log

* 0.3 to 3 ns after the step
unlet t_a t_b
meas tran t_a when dq=0 rise=1 from=30.3n > meas.log
meas tran t_b when dq=0 rise=3 from=30.3n > meas.log
let f_early = 2 / (t_b - t_a)
let t_early = (t_a + t_b) / 2 - 30n
meas tran v_early avg v(vreg) from=$&t_a to=$&t_b > meas.log
let k_early = (f_early / f_base - 1) / (v_early - v_base)

* 4 to 9 ns after the step
unlet t_a t_b
meas tran t_a when dq=0 rise=1 from=34n > meas.log
meas tran t_b when dq=0 rise=5 from=34n > meas.log
let f_late = 4 / (t_b - t_a)
let t_late = (t_a + t_b) / 2 - 30n
meas tran v_late avg v(vreg) from=$&t_a to=$&t_b > meas.log
let k_late = (f_late / f_base - 1) / (v_late - v_base)

* settled, 60 ns after the step
unlet t_a t_b
meas tran t_a when dq=0 rise=1 from=90n > meas.log
meas tran t_b when dq=0 rise=9 from=90n > meas.log
let f_settled = 8 / (t_b - t_a)
meas tran v_settled avg v(vreg) from=$&t_a to=$&t_b > meas.log
let ring_kvreg_per_v = (f_settled / f_base - 1) / (v_settled - v_base)

* One pole from the two early windows, extrapolated back to the step. Where the
* second window has already passed the settled value we still take the decay
* of the distance, and where no decay shows the first window's value stands.
let d_early = abs(k_early - ring_kvreg_per_v)
let d_late = abs(k_late - ring_kvreg_per_v)
if d_early > 1.1 * d_late
  let ring_kvreg_tau_s = (t_late - t_early) / ln(d_early / d_late)
  let ring_kvreg_fast_per_v = ring_kvreg_per_v + (k_early - ring_kvreg_per_v) * exp(t_early / ring_kvreg_tau_s)
else
  let ring_kvreg_tau_s = t_late
  let ring_kvreg_fast_per_v = k_early
end

print ring_kvreg_per_v
print ring_kvreg_fast_per_v
print ring_kvreg_tau_s
print k_early
print k_late

* 20 MHz check: eight 25 ns windows a quarter period apart from 105 ns. A third
* difference of every other window removes a quadratic drift of the regulator
* after the ring started; the mean of sin over half a period is 2/pi of its peak.
if sine_check > 0
  let periods = floor(25n * f_base)
  let f_window = vector(8)
  let v_window = vector(8)
  let k = 0
  while k < 8
    let from = 105n + k * 12.5n
    unlet t_a t_b
    meas tran t_a when dq=0 rise=1 from=$&from > meas.log
    meas tran t_b when dq=0 rise=$&periods from=$&from > meas.log
    let f_window[k] = (periods - 1) / (t_b - t_a)
    meas tran v_mean avg v(vreg) from=$&t_a to=$&t_b > meas.log
    let v_window[k] = v_mean
    let k = k + 1
  end
  let f_cos = (f_window[0] - 3 * f_window[2] + 3 * f_window[4] - f_window[6]) / 8
  let f_sin = (f_window[1] - 3 * f_window[3] + 3 * f_window[5] - f_window[7]) / 8
  let v_cos = (v_window[0] - 3 * v_window[2] + 3 * v_window[4] - v_window[6]) / 8
  let v_sin = (v_window[1] - 3 * v_window[3] + 3 * v_window[5] - v_window[7]) / 8
  let f_ripple = pi / 2 * sqrt(f_cos^2 + f_sin^2) / f_base
  let v_ripple = pi / 2 * sqrt(v_cos^2 + v_sin^2)
  let supply_20m_per_v = f_ripple / 0.02
  let psrr_20m_ring_db = 20 * log10(0.02 / v_ripple)
  let ring_kvreg_20m_per_v = f_ripple / v_ripple

  * the same through the one-pole step model, for comparison with the sine
  let wt = 2 * pi * 20meg * ring_kvreg_tau_s
  let k_real = ring_kvreg_per_v + (ring_kvreg_fast_per_v - ring_kvreg_per_v) * wt^2 / (1 + wt^2)
  let k_imag = (ring_kvreg_fast_per_v - ring_kvreg_per_v) * wt / (1 + wt^2)
  let step_model_20m_per_v = sqrt(k_real^2 + k_imag^2)
  let supply_20m_via_vreg_per_v = step_model_20m_per_v * v_ripple / 0.02

  print supply_20m_per_v
  print psrr_20m_ring_db
  print ring_kvreg_20m_per_v
  print step_model_20m_per_v
  print supply_20m_via_vreg_per_v
end
let ring_f_mhz = f_base / 1e6
print ring_f_mhz
.endc
.end
