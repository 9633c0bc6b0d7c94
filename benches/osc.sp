* pll_vco band table, start, supply step and power on pll_ldo

.param t0=100n tband=7.5n edge=0.1n

* supply and controls
vsup vdd 0 {vdd}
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

* A source in series with the regulator's output steps the ring's supply by
* 25 mV from 30 to 90 ns; it also carries the ring's current.
vstep vreg vldo pwl(0 0 30n 0 30.05n 0.025 90n 0.025 90.05n 0)

* Band 2 at vctrl 0.9 V until t0, then every band from 0 to 31, each for
* tband, at vctrl 0.5 V, and again at 1.3 V. The band counter wraps by itself.
* The tuning path takes about 5 ns to settle, so vctrl falls to 0.5 V 10 ns
* before t0, and band 0 at 1.3 V is read in a third pass.
vkick kick_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rkick kick_src kick 1k
vband0 band0_src 0 pulse(0 {vdd} {t0+tband} {edge} {edge} {tband-edge} {2*tband})
vband1 band1_src band1_hold pulse(0 {vdd} {t0+2*tband} {edge} {edge} {2*tband-edge} {4*tband})
vhold1 band1_hold 0 pwl(0 {vdd} {t0-edge} {vdd} {t0} 0)
vband2 band2_src 0 pulse(0 {vdd} {t0+4*tband} {edge} {edge} {4*tband-edge} {8*tband})
vband3 band3_src 0 pulse(0 {vdd} {t0+8*tband} {edge} {edge} {8*tband-edge} {16*tband})
vband4 band4_src 0 pulse(0 {vdd} {t0+16*tband} {edge} {edge} {16*tband-edge} {32*tband})
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rband3 band3_src band3 1k
rband4 band4_src band4 1k
vtune tune 0 pwl(0 0.9 {t0-10n} 0.9 {t0-10n+edge} 0.5 {t0+32*tband-edge} 0.5 {t0+32*tband} 1.3)
rtune tune vctrl 1k

* ring, phase buffers and their loads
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
set noprintscale
tran 20p 588n 0 20p
let dq = v(ck0) - v(ck4)

* Periods are whole cycles of ck0 - ck4 between rising crossings. Helper
* measures go to meas.log.

* settled period in band 2, 18 ns on
meas tran t_a when dq=0 rise=1 from=18n > meas.log
meas tran t_b when dq=0 rise=9 from=18n > meas.log
let period = (t_b - t_a) / 8
let f_base = 1 / period
meas tran i_ring avg i(vstep) from=$&t_a to=$&t_b > meas.log
meas tran v_base avg v(vreg) from=$&t_a to=$&t_b > meas.log
let power_vreg_mw = -1e3 * i_ring * v_base

* start: kick release to the first rising crossing after which every period
* lies within 1% of the settled one
let release = 2.05n
let last_off = 0
let j = 1
while j < 13
  let next = j + 1
  meas tran t_a when dq=0 rise=$&j from=$&release > meas.log
  meas tran t_b when dq=0 rise=$&next from=$&release > meas.log
  if abs(t_b - t_a - period) > 0.01 * period
    let last_off = j
  end
  let j = j + 1
end
if last_off > 10
  echo "the ring had not settled 12 periods after the kick"
  quit 1
end
let first_good = last_off + 1
meas tran t_a when dq=0 rise=$&first_good from=$&release > meas.log
let start_ns = (t_a - release) * 1e9

* supply step of 25 mV at 30 ns, read 0.3 ns and 60 ns after it
meas tran t_a when dq=0 rise=1 from=30.3n > meas.log
meas tran t_b when dq=0 rise=3 from=30.3n > meas.log
meas tran v_early avg v(vreg) from=$&t_a to=$&t_b > meas.log
let kvreg_early_per_v = (2 / (t_b - t_a) / f_base - 1) / (v_early - v_base)
meas tran t_a when dq=0 rise=1 from=78n > meas.log
meas tran t_b when dq=0 rise=9 from=78n > meas.log
meas tran v_settled avg v(vreg) from=$&t_a to=$&t_b > meas.log
let kvreg_settled_per_v = (8 / (t_b - t_a) / f_base - 1) / (v_settled - v_base)
let kvreg_per_v = kvreg_settled_per_v
if kvreg_early_per_v > kvreg_settled_per_v
  let kvreg_per_v = kvreg_early_per_v
end

* Each band at each end of the tuning window, from the first half period 2.5 ns
* after the switch. ck0 - ck4 is odd over half a period by the ring's symmetry,
* so any two adjacent crossings are half a period apart, and the slowest band
* (about 210 MHz at ss) still fits its 7.5 ns.
let f_low = vector(32)
let f_high = vector(32)
let k = 0
while k < 32
  let from = 100n + k * 7.5n + 2.5n
  unlet t_a t_b
  meas tran t_a when dq=0 cross=1 from=$&from > meas.log
  meas tran t_b when dq=0 cross=2 from=$&from > meas.log
  let f_low[k] = 0.5 / (t_b - t_a)
  let from = 100n + (32 + k) * 7.5n + 2.5n
  if k = 0
    let from = 100n + 64 * 7.5n + 2.5n
  end
  unlet t_a t_b
  meas tran t_a when dq=0 cross=1 from=$&from > meas.log
  meas tran t_b when dq=0 cross=2 from=$&from > meas.log
  let f_high[k] = 0.5 / (t_b - t_a)
  let k = k + 1
end
let f_lowest_mhz = vecmin(f_low) / 1e6
let f_highest_mhz = vecmax(f_high) / 1e6

* places where the frequency does not fall as the code rises
let band_reversals = 0
let k = 0
while k < 31
  let next = k + 1
  if f_low[next] >= f_low[k]
    let band_reversals = band_reversals + 1
  end
  if f_high[next] >= f_high[k]
    let band_reversals = band_reversals + 1
  end
  let k = k + 1
end

* band table for the datasheet
print f_low f_high > osc_bands.txt

* least overlap of adjacent bands as a share of the narrower span
let span = f_high - f_low
if vecmin(span) <= 0
  echo "a band does not rise with vctrl, so the overlap is undefined"
  quit 1
end
let overlap_min_pct = 1000
let k = 0
while k < 31
  let next = k + 1
  let top = f_high[k]
  if f_high[next] < top
    let top = f_high[next]
  end
  let bottom = f_low[k]
  if f_low[next] > bottom
    let bottom = f_low[next]
  end
  let narrow = span[k]
  if span[next] < narrow
    let narrow = span[next]
  end
  let share = 100 * (top - bottom) / narrow
  if share < overlap_min_pct
    let overlap_min_pct = share
  end
  let k = k + 1
end

let f_band2_mhz = f_base / 1e6
print f_lowest_mhz
print f_highest_mhz
print overlap_min_pct
print band_reversals
print start_ns
print kvreg_per_v
print kvreg_early_per_v
print kvreg_settled_per_v
print f_band2_mhz
print power_vreg_mw
.endc
.end
