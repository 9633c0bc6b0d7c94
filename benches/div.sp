* pll_div: every ratio, feedback delay, oscillator count and power
.csparam corner_vdd={vdd}
.param period={1/960meg} start=0.5n edge=100p
.func mid(c) {start + (c + 0.5) * period}
.func at(c) {start + c * period}

* clock driver stage
.subckt bench_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends bench_inv

vdd vdd 0 {vdd}
vss vss 0 0
vdrive vdrive 0 {vdd}

* ckin at 960 MHz through two kit inverters, like the phase buffer tap
vclock clock 0 pulse(0 {vdd} {start} 60p 60p {period/2 - 60p} {period})
xdrive1 clock clockb vdrive 0 bench_inv
xdrive2 clockb ckin vdrive 0 bench_inv

* Ratios 8 to 16, one segment each: div_rst high for 4 cycles from mid-cycle c, the
* code set one cycle into reset, then 2N + 4 cycles from the release. Segments start
* at cycles 2, 26, 52, 80, 110, 142, 176, 212 and 250.
vdiv_rst div_rst_source 0 pwl(0 {vdd}
+ {mid(6)} {vdd} {mid(6)+edge} 0 {mid(26)} 0 {mid(26)+edge} {vdd}
+ {mid(30)} {vdd} {mid(30)+edge} 0 {mid(52)} 0 {mid(52)+edge} {vdd}
+ {mid(56)} {vdd} {mid(56)+edge} 0 {mid(80)} 0 {mid(80)+edge} {vdd}
+ {mid(84)} {vdd} {mid(84)+edge} 0 {mid(110)} 0 {mid(110)+edge} {vdd}
+ {mid(114)} {vdd} {mid(114)+edge} 0 {mid(142)} 0 {mid(142)+edge} {vdd}
+ {mid(146)} {vdd} {mid(146)+edge} 0 {mid(176)} 0 {mid(176)+edge} {vdd}
+ {mid(180)} {vdd} {mid(180)+edge} 0 {mid(212)} 0 {mid(212)+edge} {vdd}
+ {mid(216)} {vdd} {mid(216)+edge} 0 {mid(250)} 0 {mid(250)+edge} {vdd}
+ {mid(254)} {vdd} {mid(254)+edge} 0)
vn0 n0_source 0 pwl(0 0
+ {mid(27)} 0 {mid(27)+edge} {vdd} {mid(53)} {vdd} {mid(53)+edge} 0
+ {mid(81)} 0 {mid(81)+edge} {vdd} {mid(111)} {vdd} {mid(111)+edge} 0
+ {mid(143)} 0 {mid(143)+edge} {vdd} {mid(177)} {vdd} {mid(177)+edge} 0
+ {mid(213)} 0 {mid(213)+edge} {vdd} {mid(251)} {vdd} {mid(251)+edge} 0)
vn1 n1_source 0 pwl(0 0
+ {mid(53)} 0 {mid(53)+edge} {vdd} {mid(111)} {vdd} {mid(111)+edge} 0
+ {mid(177)} 0 {mid(177)+edge} {vdd} {mid(251)} {vdd} {mid(251)+edge} 0)
vn2 n2_source 0 pwl(0 0 {mid(111)} 0 {mid(111)+edge} {vdd} {mid(251)} {vdd} {mid(251)+edge} 0)
vn3 n3_source 0 pwl(0 {vdd} {mid(251)} {vdd} {mid(251)+edge} 0)
vn4 n4_source 0 pwl(0 0 {mid(251)} 0 {mid(251)+edge} {vdd})

* Count gates of 37, 100 and 97 cycles beside the segments, each read 6 and 8 cycles
* after it closes, then cleared 9 to 12 cycles after. The gates open 0.37, 0.03 and
* 0.99 of a cycle after a ckin edge, so both gate edges of the last two lie within
* about 50 ps of a ckin edge.
vcnt_en cnt_en_source 0 pwl(0 0
+ {at(4.37)} 0 {at(4.37)+edge} {vdd} {at(41.37)} {vdd} {at(41.37)+edge} 0
+ {at(57.03)} 0 {at(57.03)+edge} {vdd} {at(157.03)} {vdd} {at(157.03)+edge} 0
+ {at(173.99)} 0 {at(173.99)+edge} {vdd} {at(270.99)} {vdd} {at(270.99)+edge} 0)
vcnt_clr cnt_clr_source 0 pwl(0 {vdd} {mid(2)} {vdd} {mid(2)+edge} 0
+ {at(50.37)} 0 {at(50.37)+edge} {vdd} {at(53.37)} {vdd} {at(53.37)+edge} 0
+ {at(166.03)} 0 {at(166.03)+edge} {vdd} {at(169.03)} {vdd} {at(169.03)+edge} 0
+ {at(279.99)} 0 {at(279.99)+edge} {vdd} {at(282.99)} {vdd} {at(282.99)+edge} 0)

* logic inputs through 1 kOhm
rdiv_rst div_rst_source div_rst 1k
rn0 n0_source n0 1k
rn1 n1_source n1 1k
rn2 n2_source n2 1k
rn3 n3_source n3 1k
rn4 n4_source n4 1k
rcnt_en cnt_en_source cnt_en 1k
rcnt_clr cnt_clr_source cnt_clr 1k

* next-stage loads
cfb fb 0 5f
ccnt_ck cnt_ck 0 2f
clsb0 cnt_lsb0 0 2f
clsb1 cnt_lsb1 0 2f
clsb2 cnt_lsb2 0 2f

xdut vdd vss ckin div_rst n0 n1 n2 n3 n4 cnt_en cnt_clr fb cnt_ck cnt_lsb0 cnt_lsb1 cnt_lsb2 pll_div

* KLU saves about a sixth of the CPU against the default solver
.options method=trap klu

.control
set num_threads=1

* ratio and count run, 50 steps a cycle
tran 20.8333p 303.625n 0 20.8333p
let half = corner_vdd / 2
let low = 0.2 * corner_vdd
let high = 0.8 * corner_vdd
let period = 1 / 960e6
let start = 0.5n

* A segment passes when fb is low at the release, and its first rising edge is launched
* by ckin edge N + 2 and the next N edges later, counting the first ckin edge after the
* release as edge 0 (two synchronizer flops, then the retiming flop). The launching
* edge is the last ckin edge before the fb edge.
compose ratios values 8 9 10 11 12 13 14 15 16
compose releases values 6 30 56 84 114 146 180 216 254
let wrong_ratio_count = 0
let fb_delay_ps = 0
let k = 0
while k < 9
  let ratio = ratios[k]
  let release = start + (releases[k] + 0.5) * period
  let finish = release + (2 * ratio + 4) * period
  meas tran fb_level find v(fb) at=$&release > meas.log
  if fb_level > low
    if fb_level < high
      echo "fb is neither low nor high at the release of ratio $&ratio"
      quit 1
    end
  end
  meas tran clock_zero when v(ckin)=$&half rise=1 from=$&release > meas.log
  meas tran fb_first when v(fb)=$&half rise=1 from=$&release > meas.log
  meas tran fb_second when v(fb)=$&half rise=2 from=$&release > meas.log
  let launch_first = floor((fb_first - clock_zero) / period)
  let launch_second = floor((fb_second - clock_zero) / period)
  if launch_first < 0
    echo "fb rose before the first ckin edge after the release of ratio $&ratio"
    quit 1
  end
  let passed = 1
  if fb_level > low
    let passed = 0
  end
  if launch_first <> ratio + 2
    let passed = 0
  end
  if launch_second - launch_first <> ratio
    let passed = 0
  end
  if fb_second > finish
    let passed = 0
  end
  if passed = 0
    let wrong_ratio_count = wrong_ratio_count + 1
  end
  if fb_second < finish
    let edge_index = launch_first + 1
    meas tran clock_first when v(ckin)=$&half rise=$&edge_index from=$&release > meas.log
    let edge_index = launch_second + 1
    meas tran clock_second when v(ckin)=$&half rise=$&edge_index from=$&release > meas.log
    let delay_first = fb_first - clock_first
    let delay_second = fb_second - clock_second
    if delay_first < 0 or delay_first > period or delay_second < 0 or delay_second > period
      echo "the launching ckin edge of ratio $&ratio is not the last one before fb"
      quit 1
    end
    if 1e12 * delay_first > fb_delay_ps
      let fb_delay_ps = 1e12 * delay_first
    end
    if 1e12 * delay_second > fb_delay_ps
      let fb_delay_ps = 1e12 * delay_second
    end
  end
  let k = k + 1
end
if fb_delay_ps <= 0
  echo "no fb edge was measured"
  quit 1
end

* cnt_ck rising edges, for the prescaler's wraps
let prescaler_high = v(cnt_ck) gt half
let points = length(prescaler_high)
let later = prescaler_high[1,$&points - 1]
let earlier = prescaler_high[0,$&points - 2]
let later_time = time[1,$&points - 1]
let prescaler_rises = later gt earlier

* Each gate's true count is the ckin rising edges between its cnt_en crossings. A read
* counts 8 per cnt_ck rise since the last clear, plus cnt_lsb; anything left on the
* prescaler 14 cycles after the gate closes, after the clear, counts as error.
compose gate_open values 4.37 57.03 173.99
compose gate_width values 37 100 97
compose gate_cleared values 2.5 53.37 169.03
compose read_after values 6 8 14
let count_error_max = 0
let g = 0
while g < 3
  let nominal_on = start + gate_open[g] * period
  let nominal_off = nominal_on + gate_width[g] * period
  let search_from = nominal_on - period / 2
  meas tran gate_on when v(cnt_en)=$&half rise=1 from=$&search_from > meas.log
  let search_from = nominal_off - period / 2
  meas tran gate_off when v(cnt_en)=$&half fall=1 from=$&search_from > meas.log
  if abs(gate_on - nominal_on) > 100p or abs(gate_off - nominal_off) > 100p
    echo "a count gate was not found on cnt_en"
    quit 1
  end
  meas tran clock_after_on when v(ckin)=$&half rise=1 from=$&gate_on > meas.log
  meas tran clock_after_off when v(ckin)=$&half rise=1 from=$&gate_off > meas.log
  let expected = floor((clock_after_off - clock_after_on) / period + 0.5)
  let cleared = start + gate_cleared[g] * period
  let r = 0
  while r < 3
    let read_time = gate_off + read_after[r] * period
    meas tran bit0 find v(cnt_lsb0) at=$&read_time > meas.log
    meas tran bit1 find v(cnt_lsb1) at=$&read_time > meas.log
    meas tran bit2 find v(cnt_lsb2) at=$&read_time > meas.log
    meas tran prescaler find v(cnt_ck) at=$&read_time > meas.log
    let levels = vector(4)
    let levels[0] = bit0
    let levels[1] = bit1
    let levels[2] = bit2
    let levels[3] = prescaler
    if vecmax((levels gt low) and (levels lt high)) > 0
      echo "a count bit is neither 0 nor 1 at $&read_time s"
      quit 1
    end
    let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
    if r < 2
      let window = prescaler_rises and (later_time gt cleared) and (later_time lt read_time)
      let wraps = mean(window) * length(window)
      let count_error = abs(8 * wraps + code - expected)
    else
      let count_error = code + 8 * (prescaler gt half)
    end
    if count_error > count_error_max
      let count_error_max = count_error
    end
    let r = r + 1
  end
  let g = g + 1
end

print wrong_ratio_count
print fb_delay_ps
print count_error_max

* Power run at 800 MHz, N = 16: reset released at mid-cycle 3, then the mean power
* over one feedback period.
alter @vclock[pulse] = [ 0 $&corner_vdd 0.5n 60p 60p 0.565n 1.25n ]
alter @vdiv_rst[pwl] = [ 0 $&corner_vdd 4.875n $&corner_vdd 4.975n 0 ]
alter @vcnt_clr[pwl] = [ 0 $&corner_vdd 3.625n $&corner_vdd 3.725n 0 ]
alter @vcnt_en[pwl] = [ 0 0 4.875n 0 4.975n $&corner_vdd ]
alter @vn0[pwl] = [ 0 0 1n 0 ]
alter @vn1[pwl] = [ 0 0 1n 0 ]
alter @vn2[pwl] = [ 0 0 1n 0 ]
alter @vn3[pwl] = [ 0 0 1n 0 ]
alter @vn4[pwl] = [ 0 $&corner_vdd 1n $&corner_vdd ]
tran 25p 50.5n 0 25p
let half = corner_vdd / 2
meas tran period_from when v(fb)=$&half rise=1 from=4.975n > meas.log
meas tran period_to when v(fb)=$&half rise=2 from=4.975n > meas.log
meas tran charge integ i(vdd) from=$&period_from to=$&period_to > meas.log
let power_mw = -1e3 * corner_vdd * charge / (period_to - period_from)
print power_mw
.endc
.end
