* pll_tadet static phase error at every gain code, into the pump's switch gates
.csparam corner_vdd={vdd}
.param tfirst=10n period=20n edge=100p

vdd_ta vdd_ta 0 {vdd}
vdd vdd 0 {vdd}

* reference and feedback at 50 MHz through 1 kOhm with 100 ps edges; the feedback pulses
* and the gain code are written in the control section
vref ref_src 0 pulse(0 {vdd} {tfirst - edge/2} {edge} {edge} {period/2 - edge} {period})
rref ref_src ref 1k
vfb fb_src 0 pwl(0 0 1 0)
rfb fb_src fb 1k

* controls through 1 kOhm; the TA is on throughout and pfd_rst falls 5 ns before the first
* comparison
ven en_src 0 {vdd}
vg0 g0_src 0 pwl(0 0 1 0)
vg1 g1_src 0 pwl(0 0 1 0)
vg2 g2_src 0 pwl(0 0 1 0)
vrst rst_src 0 pwl(0 {vdd} {tfirst/2} {vdd} {tfirst/2 + edge} 0)
ren en_src ta_en 1k
rg0 g0_src ta_gain0 1k
rg1 g1_src ta_gain1 1k
rg2 g2_src ta_gain2 1k
rrst rst_src pfd_rst 1k

* Only ports of pll_tadet are probed, so that the extracted cell runs unchanged.
xdut vdd_ta 0 ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet

* The pump's gate capacitance loads up, upb, dn and dnb: copies of its eight steering switches,
* sized as in pll_cp, with their channels held at vctrl = 0.9 V. They are copies, and not the
* pump, so that the drawn detector is judged alone and the deck stays short; they must follow
* any change of the switches in pll_cp.
xsu1 vctrl upb vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsu1 in pll_cp
xsu2 vctrl up vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsu2 in pll_cp
xsu3 vctrl up vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsu3 in pll_cp
xsu4 vctrl upb vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsu4 in pll_cp
xsd1 vctrl dn vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsd1 in pll_cp
xsd2 vctrl dnb vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsd2 in pll_cp
xsd3 vctrl dnb vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsd3 in pll_cp
xsd4 vctrl dn vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as xmsd4 in pll_cp
vctl vctrl 0 0.9

* Keep the tight truncation tolerance, and the charge tolerance under a third of its
* default. With trtol at its default a single small-skew output scatters by tens of
* picoseconds. At trtol=3 the nominal offsets at tt moved by up to 8.4 ps (code 5), and by
* up to 3.9 ps with chgtol lowered to 1e-15 to keep the small nodes' tolerance. With chgtol
* at 1e-14 the small logic nodes escape the truncation check: the worst mismatch seed at tt
* (seed 7) read 24.9 ps at code 2, against 20.0 ps from four skews a code at a 50 ps step
* ceiling, and 19.7 ps at 3e-15.
* Device bypass stays off and the method stays trap. On the extracted cell bypass moved
* code 6 by 0.23 ps at tt for 1% of CPU, and gear at order 2 took a third more iterations
* and moved code 2 by 1.3 ps.
.options method=trap trtol=1 chgtol=3e-15 klu

.control
set num_threads=1
let vsupply = corner_vdd
let tfirst = 10n
let period = 20n
let tedge = 100p
let ceiling = 1n

* Each code runs one comparison at each skew below. Its code changes midway between
* reference edges, 10 ns before its first comparison; in the nominal run at tt a repeat of
* both comparisons moved no code's offset by more than 0.15 ps, the first code's included.
compose order values (-30p) 30p
let in_block = length(order)
let cycles = 8 * in_block
let skew = vector(cycles) * 0
let code = vector(cycles) * 0
let cycle = 0
while cycle < cycles
  let code[cycle] = floor(cycle / in_block)
  let skew[cycle] = order[cycle - in_block * code[cycle]]
  let cycle = cycle + 1
end

* Feedback pulses fall together with the reference, so that the two falling edges share
* their time steps; breakpoints tens of picoseconds apart would cut the steps to a tenth
* of that.
let fbwave = vector(2 + 8 * cycles) * 0
let points = 2
let cycle = 0
while cycle < cycles
  let at = tfirst + cycle * period + skew[cycle]
  let fall = tfirst + cycle * period + period / 2
  let fbwave[points] = at - tedge / 2
  let fbwave[points + 2] = at + tedge / 2
  let fbwave[points + 3] = vsupply
  let fbwave[points + 4] = fall - tedge / 2
  let fbwave[points + 5] = vsupply
  let fbwave[points + 6] = fall + tedge / 2
  let points = points + 8
  let cycle = cycle + 1
end
let fbwave = fbwave[0, points - 1]
alter @vfb[pwl] = fbwave

* gain bits
foreach bit 0 1 2
  let weight = 2^$bit
  let level = floor(code / weight) - 2 * floor(code / (2 * weight))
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
  if $bit eq 0
    alter @vg0[pwl] = wave
  end
  if $bit eq 1
    alter @vg1[pwl] = wave
  end
  if $bit eq 2
    alter @vg2[pwl] = wave
  end
end

* The 1 ns ceiling only bounds the quiet part of each cycle. The truncation tolerance sets
* the steps around the edges, and the 9.5 ns after each rising edge hold three quarters of
* the time points on the extracted cell, so shorter quiet stretches would save little.
let tstop = tfirst + cycles * period
save v(up) v(dn)
tran 5p $&tstop 0 $&ceiling
if time[length(time) - 1] < tstop - 1p
  echo "the transient stopped short of its end"
  quit 1
end

* Each comparison's window runs from half a nanosecond before its earlier input edge to
* the start of the next window. Its output is the up area less the dn area over the
* window, divided by the supply: the width difference, with the edges of the two
* identical output paths cancelling.
let index = vector(length(time))
let area_up = integ(v(up))
let area_dn = integ(v(dn))
let opens = vector(cycles + 1) * 0
let cycle = 0
while cycle < cycles
  let opens[cycle] = tfirst + cycle * period + skew[cycle] * (skew[cycle] lt 0) - 0.5n
  let cycle = cycle + 1
end
let opens[cycles] = tstop
let out = vector(cycles) * 0
let cycle = 0
while cycle < cycles
  let first = vecmax((time le opens[cycle]) * index)
  let last = vecmax((time le opens[cycle + 1]) * index)
  let out[cycle] = (area_up[last] - area_up[first] - area_dn[last] + area_dn[first]) / vsupply
  let cycle = cycle + 1
end

* Offset of each code: the skew at which the width difference crosses zero, on the line
* through its two comparisons. Positive means the feedback must lag the reference. A
* difference that does not rise with the skew voids the run.
let offsets = vector(8) * 0
let c = 0
while c < 8
  let b = c * in_block
  if out[b + 1] le out[b]
    echo "code $&c: the width difference does not rise with the skew"
    quit 1
  end
  let offsets[c] = order[0] - out[b] * (order[1] - order[0]) / (out[b + 1] - out[b])
  let c = c + 1
end

* worst code, its signed offset and every code's
let worst = 0
let c = 1
while c < 8
  if abs(offsets[c]) > abs(offsets[worst])
    let worst = c
  end
  let c = c + 1
end
let spe_ps = 1e12 * abs(offsets[worst])
let spe_signed_ps = 1e12 * offsets[worst]
let spe_code = worst
foreach c 0 1 2 3 4 5 6 7
  let offset_ps_c$c = 1e12 * offsets[$c]
  print offset_ps_c$c
end
print spe_signed_ps
print spe_code
print spe_ps
.endc
.end
