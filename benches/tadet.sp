* pll_tadet transfer at every gain code, bypass, power and edge cases, into the pump's switch gates
.csparam corner_vdd={vdd}
.param tfirst=10n period=20n edge=100p

* supplies; the detector has its own, so that its power is read alone
vdd vdd 0 {vdd}
vdd_ta vdd_ta 0 {vdd}

* reference and feedback at 50 MHz through 1 kOhm with 100 ps edges; the feedback pulses
* and the controls are written in .control
vref ref_src 0 pulse(0 {vdd} {tfirst - edge/2} {edge} {edge} {period/2 - edge} {period})
rref ref_src ref 1k
vfb fb_src 0 pwl(0 0 1 0)
rfb fb_src fb 1k

* controls through 1 kOhm; pfd_rst falls half a nanosecond after the first reference edge
ven en_src 0 pwl(0 0 1 0)
vg0 g0_src 0 pwl(0 0 1 0)
vg1 g1_src 0 pwl(0 0 1 0)
vg2 g2_src 0 pwl(0 0 1 0)
vrst rst_src 0 pwl(0 {vdd} {tfirst + 0.5n} {vdd} {tfirst + 0.5n + edge} 0)
ren en_src ta_en 1k
rg0 g0_src ta_gain0 1k
rg1 g1_src ta_gain1 1k
rg2 g2_src ta_gain2 1k
rrst rst_src pfd_rst 1k

xdut vdd_ta 0 ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet

* The pump's gate capacitance loads up, upb, dn and dnb: copies of its eight steering switches,
* sized as in pll_cp, with their channels held at vctrl = 0.9 V. The whole pump with its bias
* and filter took 1.43 times the CPU a time point and moved the code gains by 0.3% at most
* (ngspice by hand at tt).
xsu1 vctrl upb vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsu1 in pll_cp
xsu2 vctrl up vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsu2 in pll_cp
xsu3 vctrl up vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsu3 in pll_cp
xsu4 vctrl upb vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsu4 in pll_cp
xsd1 vctrl dn vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsd1 in pll_cp
xsd2 vctrl dnb vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsd2 in pll_cp
xsd3 vctrl dnb vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsd3 in pll_cp
xsd4 vctrl dn vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsd4 in pll_cp
vctl vctrl 0 0.9

* Keep the tight truncation tolerance. With the default one a single small-skew output
* scatters by tens of picoseconds. The charge tolerance is tightened too, because at the default
* one a code's gain moved by up to 1.3% with small changes elsewhere in the netlist (code 2 at
* ss read 4.34 against 4.39), which is as large as the margin of the 1.22 step.
.options method=trap trtol=1 chgtol=3e-15 klu

.control
set num_threads=1
let vsupply = corner_vdd
let tfirst = 10n
let period = 20n
let tedge = 100p
let thigh = 4n
let power_code = 3
let most_cycles = 48

* figures, made here in the constants plot so that both passes reach them
let gains = vector(8) * 0
let offsets = vector(8) * 0
let ta_lin_err_pct = 0
let ta_large_slope_min = 1e9
let ta_sign_errors = 0
let ta_reset_ns = 0
let ta_bypass_gain = 0
let ta_power_mw = 0
let ta_edge_errors = 0
let edge_end = 0

* Pass 1 runs the skews within +-100 ps of every code and the bypass at a 50 ps ceiling. Pass 2
* runs the +-1 and +-10 ns skews of every code, the power and the edge cases, which need only a
* sign, a ratio or an average, at a 200 ps ceiling; a 50 ps one moved none of them by more than
* 0.1% (by hand at tt). Each code block runs in the order below, so that no -10 ns cycle
* follows a +10 ns one, and a code changes midway between the reference edges before its
* block, 10 ns clear of any edge. The first comparison after a change is measured, so a TA
* that needs a cycle to settle a new code shows it as a gain or linearity error.
foreach pass 1 2
  setplot const
  if $pass eq 1
    compose order values (-100p) (-50p) 0 50p 100p
  else
    compose order values 10n (-1n) 1n (-10n)
  end
  let in_block = length(order)

  * Kinds: 0 not measured, 1 transfer, 2 bypass, 3 power, 4 edge case with an expected
  * sign. A comparison spans one cycle, or two where its feedback edge is missing.
  let skew = vector(most_cycles) * 0
  let code = vector(most_cycles) * 0
  let enable = vector(most_cycles) * 0 + 1
  let fb_edge = vector(most_cycles) * 0 + 1
  let extra_edge = vector(most_cycles) * 0
  let kind = vector(most_cycles) * 0
  let expect = vector(most_cycles) * 0
  let span = vector(most_cycles) * 0 + 1
  let base = vector(8) * 0

  * cycle 0 falls in reset
  let fb_edge[0] = 0
  let cycle = 1

  * transfer, every code
  let c = 0
  while c < 8
    let base[c] = cycle
    let j = 0
    while j < in_block
      let skew[cycle] = order[j]
      let code[cycle] = c
      let kind[cycle] = 1
      let cycle = cycle + 1
      let j = j + 1
    end
    let c = c + 1
  end

  if $pass eq 1
    * bypass, after a settle cycle
    let code[cycle] = power_code
    let enable[cycle] = 0
    let cycle = cycle + 1
    let bypass_base = cycle
    foreach value -100p 0 100p
      let skew[cycle] = $value
      let code[cycle] = power_code
      let enable[cycle] = 0
      let kind[cycle] = 2
      let cycle = cycle + 1
    end
  else
    * power, two cycles at zero skew after a settle cycle
    let power_base = cycle + 1
    let j = 0
    while j < 3
      let code[cycle] = power_code
      if j > 0
        let kind[cycle] = 3
      end
      let cycle = cycle + 1
      let j = j + 1
    end

    * A missing feedback edge: the comparison runs on to the next cycle's feedback edge
    * at zero skew, and the comparison after it has the feedback 50 ps early.
    let code[cycle] = power_code
    let fb_edge[cycle] = 0
    let kind[cycle] = 4
    let expect[cycle] = 1
    let span[cycle] = 2
    let code[cycle + 1] = power_code
    let code[cycle + 2] = power_code
    let skew[cycle + 2] = -50p
    let kind[cycle + 2] = 4
    let expect[cycle + 2] = -1
    let cycle = cycle + 3

    * A second feedback edge inside the reset that follows a late reference edge, which
    * the detector must drop, then a comparison with the feedback 50 ps late.
    let code[cycle] = power_code
    let skew[cycle] = -50p
    let extra_edge[cycle] = 1
    let kind[cycle] = 4
    let expect[cycle] = -1
    let code[cycle + 1] = power_code
    let skew[cycle + 1] = 50p
    let kind[cycle + 1] = 4
    let expect[cycle + 1] = 1
    let cycle = cycle + 2
  end
  let cycles = cycle
  if cycles > most_cycles
    echo "pass $pass holds more cycles than its vectors"
    quit 1
  end

  * The second edge comes 200 ps after both pulses of the same comparison ended in pass 1
  * (code 3, feedback 50 ps early), inside the reset that ends them; in pll_tadet at tt that
  * reset holds rstb low 0.7 ns past the end of the pulses.
  let extra_delay = edge_end + 200p

  * feedback pulses, 4 ns high; the pulse before a second edge is cut short
  let fbwave = vector(2 + 16 * cycles) * 0
  let points = 2
  let cycle = 0
  while cycle < cycles
    if fb_edge[cycle] > 0
      let at = tfirst + cycle * period + skew[cycle]
      let high = thigh
      if extra_edge[cycle] > 0
        let high = extra_delay - skew[cycle] - 0.4n
      end
      let fbwave[points] = at - tedge / 2
      let fbwave[points + 2] = at + tedge / 2
      let fbwave[points + 3] = vsupply
      let fbwave[points + 4] = at + high - tedge / 2
      let fbwave[points + 5] = vsupply
      let fbwave[points + 6] = at + high + tedge / 2
      let points = points + 8
      if extra_edge[cycle] > 0
        let at = tfirst + cycle * period + extra_delay
        let fbwave[points] = at - tedge / 2
        let fbwave[points + 2] = at + tedge / 2
        let fbwave[points + 3] = vsupply
        let fbwave[points + 4] = at + thigh - tedge / 2
        let fbwave[points + 5] = vsupply
        let fbwave[points + 6] = at + thigh + tedge / 2
        let points = points + 8
      end
    end
    let cycle = cycle + 1
  end
  let fbwave = fbwave[0, points - 1]
  alter @vfb[pwl] = fbwave

  * controls (3 is ta_en, 0 to 2 the gain bits)
  foreach control 3 0 1 2
    if $control eq 3
      let level = enable
    else
      let weight = 2^$control
      let level = floor(code / weight) - 2 * floor(code / (2 * weight))
    end
    let wave = vector(2 + 4 * cycles) * 0
    let wave[1] = level[0] * vsupply
    let points = 2
    let cycle = 1
    while cycle < cycles
      if level[cycle] ne level[cycle - 1]
        let wave[points] = tfirst + cycle * period - period / 2
        let wave[points + 1] = level[cycle - 1] * vsupply
        let wave[points + 2] = tfirst + cycle * period - period / 2 + tedge
        let wave[points + 3] = level[cycle] * vsupply
        let points = points + 4
      end
      let cycle = cycle + 1
    end
    let wave = wave[0, points - 1]
    if $control eq 3
      alter @ven[pwl] = wave
    end
    if $control eq 0
      alter @vg0[pwl] = wave
    end
    if $control eq 1
      alter @vg1[pwl] = wave
    end
    if $control eq 2
      alter @vg2[pwl] = wave
    end
  end

  let tstop = tfirst + cycles * period
  save v(up) v(dn) i(vdd_ta)
  if $pass eq 1
    tran 5p $&tstop 0 50p
  else
    tran 5p $&tstop 0 200p
  end
  if time[length(time) - 1] < tstop - 1p
    echo "pass $pass stopped short of its end"
    quit 1
  end

  * Each comparison's window runs from half a nanosecond before its earlier input edge to
  * the start of the next window. Its output is the up area less the dn area over the
  * window, divided by the supply: the width difference, with the edges of the two
  * identical output paths cancelling. A missing pulse adds no area.
  let half = vsupply / 2
  let index = vector(length(time))
  let area_up = integ(v(up))
  let area_dn = integ(v(dn))
  let upper = v(up) * (v(up) ge v(dn)) + v(dn) * (v(dn) gt v(up))
  let opens = vector(cycles + 1) * 0
  let cycle = 0
  while cycle < cycles
    let opens[cycle] = tfirst + cycle * period + skew[cycle] * (skew[cycle] lt 0) - 0.5n
    let cycle = cycle + 1
  end
  let opens[cycles] = tstop

  let out = vector(cycles) * 0
  let reset = vector(cycles) * 0
  let cycle = 1
  while cycle < cycles
    if kind[cycle] > 0
      let from = opens[cycle]
      let to = opens[cycle + span[cycle]]
      let first = vecmax((time le from) * index)
      let last = vecmax((time le to) * index)
      let out[cycle] = (area_up[last] - area_up[first] - area_dn[last] + area_dn[first]) / vsupply

      * end of both pulses after the later input edge, interpolated; a window with no
      * pulse, or with a pulse still high at its end, reads as one that lasts it out
      let high = (upper gt half) and (time ge from) and (time le to)
      let ends = to
      let k = vecmax(high * index)
      if k > 0 and k < length(time) - 1 and upper[k + 1] le half
        let ends = time[k] + (upper[k] - half) / (upper[k] - upper[k + 1]) * (time[k + 1] - time[k])
      end
      let reset[cycle] = ends - tfirst - cycle * period - skew[cycle] * (skew[cycle] gt 0)
    end
    let cycle = cycle + 1
  end
  if 1e9 * vecmax(reset * (kind eq 1)) > ta_reset_ns
    let ta_reset_ns = 1e9 * vecmax(reset * (kind eq 1))
  end

  * sign of every skew of every code
  let cycle = 1
  while cycle < cycles
    if (kind[cycle] eq 1) and (skew[cycle] ne 0) and (out[cycle] * skew[cycle] le 0)
      let ta_sign_errors = ta_sign_errors + 1
    end
    let cycle = cycle + 1
  end

  if $pass eq 1
    * gain and offset on the +-50 ps line, and the largest departure from it within
    * +-100 ps in percent of its output at 100 ps
    let c = 0
    while c < 8
      let b = base[c]
      let gain = (out[b + 3] - out[b + 1]) / 100p
      let intercept = (out[b + 1] + out[b + 2] + out[b + 3]) / 3
      let gains[c] = gain
      let offsets[c] = -intercept / gain
      let j = 0
      while j < in_block
        let departure = 100 * abs(out[b + j] - gain * order[j] - intercept) / abs(gain * 100p)
        if departure > ta_lin_err_pct
          let ta_lin_err_pct = departure
        end
        let j = j + 1
      end
      let c = c + 1
    end
    let edge_end = reset[base[power_code] + 1]

    let b = bypass_base
    let ta_bypass_gain = (out[b + 2] - out[b]) / 200p
  else
    * least output to input ratio at +-1 and +-10 ns
    let cycle = 1
    while cycle < cycles
      if kind[cycle] eq 1
        if out[cycle] / skew[cycle] < ta_large_slope_min
          let ta_large_slope_min = out[cycle] / skew[cycle]
        end
      end
      if (kind[cycle] eq 4) and (out[cycle] * expect[cycle] le 0)
        let ta_edge_errors = ta_edge_errors + 1
      end
      let cycle = cycle + 1
    end

    * detector supply power over two reference periods, from a quiet point before the edges
    let from = tfirst + power_base * period - 5n
    let to = from + 2 * period
    let first = vecmax((time le from) * index)
    let last = vecmax((time le to) * index)
    let charge = integ(i(vdd_ta))
    let ta_power_mw = -1e3 * vsupply * (charge[last] - charge[first]) / (time[last] - time[first])
  end
end

* gain contract A = 3 * 1.213^code, and the steps between codes
foreach c 0 1 2 3 4 5 6 7
  let ta_gain_c$c = gains[$c]
  print ta_gain_c$c
end
let ta_gain_err_pct = 100 * vecmax(abs(gains / (3 * 1.213^vector(8)) - 1))
let steps = gains[1, 7] / gains[0, 6]
let ta_step_max = vecmax(steps)
let ta_step_min = vecmin(steps)

* worst offset over the codes, with its sign, and the power code's beside it
let worst = 0
let c = 1
while c < 8
  if abs(offsets[c]) > abs(offsets[worst])
    let worst = c
  end
  let c = c + 1
end
let ta_offset_ps = 1e12 * offsets[worst]
let ta_offset_power_code_ps = 1e12 * offsets[power_code]

print ta_gain_err_pct
print ta_step_max
print ta_step_min
print ta_lin_err_pct
print ta_large_slope_min
print ta_sign_errors
print ta_offset_ps
print ta_offset_power_code_ps
print ta_reset_ns
print ta_power_mw
print ta_edge_errors
print ta_bypass_gain
.endc
.end
