* power-up: bias, regulator, ring, phase buffers and preset from an unpowered chip
.csparam corner_vdd={vdd}
.param ramp=100n edge=100p

* Supply ramp, then the controls through 1 kOhm, each following the ramp at its first
* level: pd falls at 200 ns, en rises at 220 ns, kick falls at 1.2 us, and the preset
* steps from vlo to vhi at 1.264 us. The ring starts within 5 ns of kick, so 64 ns at vlo
* hold its start and a 60 ns frequency window; the preset then runs 250 ns.
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vpd pd_src 0 pwl(0 0 {ramp} {vdd} {200n-edge/2} {vdd} {200n+edge/2} 0)
ven en_src 0 pwl(0 0 {ramp} 0 {220n-edge/2} 0 {220n+edge/2} {vdd})
vkick kick_src 0 pwl(0 0 {ramp} {vdd} {1.2u-edge/2} {vdd} {1.2u+edge/2} 0)
vpre_en pre_en_src 0 pwl(0 0 {ramp} {vdd})
vpre_sel0 pre_sel0_src 0 pwl(0 0 {ramp} 0)
vpre_sel1 pre_sel1_src 0 pwl(0 0 {ramp} 0 {1.264u-edge/2} 0 {1.264u+edge/2} {vdd})
rpd pd_src pd 1k
ren en_src en 1k
rkick kick_src kick 1k
rpre_en pre_en_src pre_en 1k
rpre_sel0 pre_sel0_src pre_sel0 1k
rpre_sel1 pre_sel1_src pre_sel1 1k

* band 16
vband band_src 0 pwl(0 0 {ramp} {vdd})
rband0 0 band0 1k
rband1 0 band1 1k
rband2 0 band2 1k
rband3 0 band3 1k
rband4 band_src band4 1k

* blocks
xbias vdd 0 pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
xldo vdd 0 en vref ib_ldo vreg pll_ldo
xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
vmlpf ib_lpf_pin ib_lpf 0
xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf_pin pll_lpf

* loads: the pump's bias diode, the phase outputs and the divider's input inverter
vmcp vdd ib_cp_top 0
xrcp ib_cp ib_cp ib_cp_top vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cl_q0 clk_q0 0 100f
cl_q90 clk_q90 0 100f
cl_q180 clk_q180 0 100f
cl_q270 clk_q270 0 100f
xdivn divin divtap 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivp divin divtap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* default reltol, since reltol=1e-4 took this run past its 15 minutes
.options method=trap klu

.control
set num_threads=1

* The ring's own truncation error holds its steps near 26 ps once kick falls, so the
* run needs no further ceiling than 1 ns.
tran 10p 1.514u 0 1n
let half = corner_vdd / 2
let ib_cp = i(vmcp)
let ib_lpf = i(vmlpf)
let index = vector(length(time))

* Finals: each unit current and vreg over the 50 ns before kick falls, and vctrl over
* the last 100 ns of the preset.
meas tran cp_final avg ib_cp from=1.15u to=1.2u > meas.log
meas tran lpf_final avg ib_lpf from=1.15u to=1.2u > meas.log
meas tran vreg_v avg v(vreg) from=1.15u to=1.2u
meas tran vhi_final avg v(vctrl) from=1.414u to=1.514u > meas.log
if cp_final < 1u or lpf_final < 1u
  echo "a unit current carries under 1 uA at the end of power-up"
  quit 1
end

* Settling: the time after pd falls (the preset step for vctrl) at which each signal
* enters its final value +- its band for good. It must lie inside the band at the end
* of its window, or else it never settled in the run.
compose settle_from values 200n 200n 200n 1.264u
compose settle_to values 1.2u 1.2u 1.2u 1.514u
let settled = vector(4)
let j = 0
while j < 4
  if j = 0
    let wave = ib_cp
    let final = cp_final
    let band = 0.05 * cp_final
  end
  if j = 1
    let wave = ib_lpf
    let final = lpf_final
    let band = 0.05 * lpf_final
  end
  if j = 2
    let wave = v(vreg)
    let final = vreg_v
    let band = 0.01 * vreg_v
  end
  if j = 3
    let wave = v(vctrl)
    let final = vhi_final
    let band = 1m
  end
  let begin = settle_from[j]
  let finish = settle_to[j]
  meas tran end_value find wave at=$&finish > meas.log
  if abs(end_value - final) > band
    echo "signal $&j is still outside its band at the end of its window"
    quit 1
  end
  let outside = (abs(wave - final) gt band) and (time ge begin) and (time le finish)
  let settled[j] = 0
  if vecmax(outside) > 0
    let k = vecmax(outside * index)
    let next = k + 1
    let boundary = final - band
    if wave[k] > final
      let boundary = final + band
    end
    let share = (wave[k] - boundary) / (wave[k] - wave[next])
    let settled[j] = time[k] + share * (time[next] - time[k]) - begin
  end
  let j = j + 1
end
let bias_ready_ns = 1e9 * settled[0]
if settled[1] > settled[0]
  let bias_ready_ns = 1e9 * settled[1]
end
let vreg_ready_ns = 1e9 * settled[2]
let preset_settle_ns = 1e9 * settled[3]

* rising crossings of clk_q0, interpolated
let q0 = v(clk_q0)
let points = length(q0)
let after = q0[1,$&points - 1]
let before = q0[0,$&points - 2]
let after_time = time[1,$&points - 1]
let before_time = time[0,$&points - 2]
let rising = (before lt half) and (after ge half)
let crossing = before_time + (half - before) * (after_time - before_time) / (after - before + 1 - rising)

* Ring start: from kick falling to the first edge after which every period lies within
* 2% of the final one, the mean period of the last half of the edges up to the preset step.
* Counts are rounded, because a mean times a length can land just under a whole number, which
* then cut the edge vector one short at the low-resistance ss crossing.
let edge_count = floor(mean(rising and (crossing gt 1.2u) and (crossing le 1.264u)) * length(rising) + 0.5)
if edge_count < 12
  echo "fewer than 12 rising edges after kick fell"
  quit 1
end
let edges = vector(edge_count)
let k = 0
while k < edge_count
  let next = k + 1
  meas tran edge_time when v(clk_q0)=$&half rise=$&next from=1.2u > meas.log
  let edges[k] = edge_time
  let k = k + 1
end
let period_count = edge_count - 1
let middle = floor(period_count / 2)
let last = period_count
let final_period = (edges[last] - edges[middle]) / (last - middle)
let off = 0
let k = 0
while k < period_count
  let next = k + 1
  if abs(edges[next] - edges[k] - final_period) > 0.02 * final_period
    let off = next
  end
  let k = k + 1
end
if off >= period_count - 2
  echo "the ring period is still moving at the end of its window"
  quit 1
end
let ring_start_ns = 1e9 * (edges[off] - 1.2u)

* mean frequency over the last 60 ns at vlo and at vhi
let vlo_count = floor(mean(rising and (crossing ge 1.204u) and (crossing le 1.264u)) * length(rising) + 0.5)
meas tran vlo_first when v(clk_q0)=$&half rise=1 from=1.204u > meas.log
meas tran vlo_last when v(clk_q0)=$&half rise=$&vlo_count from=1.204u > meas.log
let f_vlo_mhz = 1e-6 * (vlo_count - 1) / (vlo_last - vlo_first)
let vhi_count = floor(mean(rising and (crossing ge 1.454u) and (crossing le 1.514u)) * length(rising) + 0.5)
meas tran vhi_first when v(clk_q0)=$&half rise=1 from=1.454u > meas.log
meas tran vhi_last when v(clk_q0)=$&half rise=$&vhi_count from=1.454u > meas.log
let f_vhi_mhz = 1e-6 * (vhi_count - 1) / (vhi_last - vhi_first)
let band = 16

print bias_ready_ns
print vreg_ready_ns
print ring_start_ns
print f_vlo_mhz
print f_vhi_mhz
print preset_settle_ns
print band
.endc
.end
