* pll_lpf preset settling from vmid to vlo and from vmid to vhi, with the idle pump on vctrl
.param edge=100p

* The preset runs from the start, so the operating point holds vctrl and c1n at vmid. The tap
* goes to vlo at 10 ns, back to vmid at 410 ns and to vhi at 810 ns; 400 ns a step leaves the
* last 20 ns of each window for its final value.
.param to_vlo=10n back_to_vmid=410n to_vhi=810n tstop=1210n
.csparam to_vlo={to_vlo}
.csparam back_to_vmid={back_to_vmid}
.csparam to_vhi={to_vhi}
.csparam tstop={tstop}

vdd vdd 0 {vdd}

* bias and ladder taps
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd ib_ldo ib_cp ib_lpf ib_vco vref vlo vmid vhi pll_bias

* other blocks' diodes on the unused sinks
xldo_load ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
xvco_load ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8

* preset and tap select through 1 kOhm
vpre pre_src 0 {vdd}
vsel0 sel0_src 0 pwl(0 {vdd} {to_vlo} {vdd} {to_vlo + edge} 0 {back_to_vmid} 0 {back_to_vmid + edge} {vdd}
+ {to_vhi} {vdd} {to_vhi + edge} 0)
vsel1 sel1_src 0 pwl(0 0 {to_vhi} 0 {to_vhi + edge} {vdd})
rpre pre_src pre_en 1k
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k

* pump idle at code 12, up and dn off, through 1 kOhm
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
vc0 icp0_src 0 0
vc1 icp1_src 0 0
vc2 icp2_src 0 {vdd}
vc3 icp3_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
rc0 icp0_src icp0 1k
rc1 icp1_src icp1 1k
rc2 icp2_src icp2 1k
rc3 icp3_src icp3 1k

xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl pll_cp
xlpf vdd 0 vctrl pre_en sel0 sel1 vlo vmid vhi ib_lpf pll_lpf
cosc vctrl 0 20f  ; oscillator gate load on vctrl, estimated

.options method=trap

.control
set num_threads=1
save v(vctrl) v(xlpf.c1n) v(vlo) v(vhi)
tran 0.5n $&tstop
if time[length(time) - 1] < tstop - 1p
  echo "the transient stopped short of its end"
  quit 1
end
let index = vector(length(time))

* Each node's final value is its mean over the last 20 ns of the step's window, which must
* lie within 20 mV of the tap. The settling time runs from the step to the last exit from
* +-1 mV of that value, interpolated.
let settled = vector(4) * 0
let j = 0
while j < 4
  if j < 2
    let begin = to_vlo
    let finish = back_to_vmid
    let tap = v(vlo)
  else
    let begin = to_vhi
    let finish = tstop
    let tap = v(vhi)
  end
  if j = 0 or j = 2
    let wave = v(vctrl)
  else
    let wave = v(xlpf.c1n)
  end
  let first = vecmax((time lt finish - 20n) * index) + 1
  let last = vecmax((time le finish) * index)
  let final = mean(wave[first, last])
  let target = mean(tap[first, last])
  if abs(final - target) > 20m
    echo "preset case $&j lands over 20 mV from its tap"
    quit 1
  end
  let outside = (abs(wave - final) gt 1m) and (time ge begin) and (time le finish)
  if vecmax(outside) = 0
    echo "preset step $&j never leaves the 1 mV band"
    quit 1
  end
  let k = vecmax(outside * index)
  let next = k + 1
  let boundary = final - 1m
  if wave[k] > final
    let boundary = final + 1m
  end
  let share = (wave[k] - boundary) / (wave[k] - wave[next])
  let settled[j] = time[k] + share * (time[next] - time[k]) - begin
  let j = j + 1
end
let preset_settle_ns = 1e9 * vecmax(settled)
print preset_settle_ns
.endc
.end
