* quadrature spacing of ring and phase buffers over every band

* band schedule
* One transient steps the band code down from 31 to 0. Code b is held for
* 0.4 ns plus 2.4 periods of the ring, from a period line fitted at tt and vmid
* (1.105 ns in band 0, 3.752 ns in band 31) and raised 3 to 4%. The first
* 0.4 ns and one period settle the step, and the rest is read over one whole
* cycle from the first output edge. A cycle that runs past the next step voids
* the run. Band 31 also carries the start, read in the last 1.4 periods of
* 13 ns. At tt each band reads within 0.3 deg of the same band held 8 ns.
.param kick_end=0.5n first_slot=13n settle=0.4n settle_cycles=1.0 cycles=1.4 edge=100p
.param period_0=1.15n period_step=0.087n
.func tcode(b) {first_slot + (30-b)*(settle + (settle_cycles+cycles)*period_0) + (settle_cycles+cycles)*period_step*(465 - b*(b+1)/2)}
.param tstop={tcode(-1)}
.csparam half={vdd/2}
.csparam first_slot={first_slot}
.csparam settle={settle}
.csparam settle_cycles={settle_cycles}
.csparam cycles={cycles}
.csparam period_0={period_0}
.csparam period_step={period_step}

* supplies
* vdd through 0.5 Ohm of grid and package with 50 pF of decoupling at the
* block. vreg through 2 Ohm, the regulator's closed-loop output resistance,
* with 200 pF for its output capacitor.
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 50p
vregulator regulated 0 1.40
rregulator regulated vreg 2
cregulator vreg 0 200p

* vctrl at vmid
* The filter's C1 holds vmid behind its 20 kOhm resistor, and C2 sits on vctrl.
vmid mid 0 0.90
rfilter mid vctrl 20k
cfilter vctrl 0 0.7p

* kick, held at the start and released early
vkick kick_source 0 pwl(0 {vdd} {kick_end} {vdd} {kick_end + edge} 0)
rkick kick_source kick 1k

* band code from 31 down to 0
vband0 band0_source 0 pwl(0 {vdd}
+ {tcode(30)} {vdd} {tcode(30)+edge} 0 {tcode(29)} 0 {tcode(29)+edge} {vdd}
+ {tcode(28)} {vdd} {tcode(28)+edge} 0 {tcode(27)} 0 {tcode(27)+edge} {vdd}
+ {tcode(26)} {vdd} {tcode(26)+edge} 0 {tcode(25)} 0 {tcode(25)+edge} {vdd}
+ {tcode(24)} {vdd} {tcode(24)+edge} 0 {tcode(23)} 0 {tcode(23)+edge} {vdd}
+ {tcode(22)} {vdd} {tcode(22)+edge} 0 {tcode(21)} 0 {tcode(21)+edge} {vdd}
+ {tcode(20)} {vdd} {tcode(20)+edge} 0 {tcode(19)} 0 {tcode(19)+edge} {vdd}
+ {tcode(18)} {vdd} {tcode(18)+edge} 0 {tcode(17)} 0 {tcode(17)+edge} {vdd}
+ {tcode(16)} {vdd} {tcode(16)+edge} 0 {tcode(15)} 0 {tcode(15)+edge} {vdd}
+ {tcode(14)} {vdd} {tcode(14)+edge} 0 {tcode(13)} 0 {tcode(13)+edge} {vdd}
+ {tcode(12)} {vdd} {tcode(12)+edge} 0 {tcode(11)} 0 {tcode(11)+edge} {vdd}
+ {tcode(10)} {vdd} {tcode(10)+edge} 0 {tcode(9)} 0 {tcode(9)+edge} {vdd}
+ {tcode(8)} {vdd} {tcode(8)+edge} 0 {tcode(7)} 0 {tcode(7)+edge} {vdd}
+ {tcode(6)} {vdd} {tcode(6)+edge} 0 {tcode(5)} 0 {tcode(5)+edge} {vdd}
+ {tcode(4)} {vdd} {tcode(4)+edge} 0 {tcode(3)} 0 {tcode(3)+edge} {vdd}
+ {tcode(2)} {vdd} {tcode(2)+edge} 0 {tcode(1)} 0 {tcode(1)+edge} {vdd}
+ {tcode(0)} {vdd} {tcode(0)+edge} 0)
vband1 band1_source 0 pwl(0 {vdd}
+ {tcode(29)} {vdd} {tcode(29)+edge} 0 {tcode(27)} 0 {tcode(27)+edge} {vdd}
+ {tcode(25)} {vdd} {tcode(25)+edge} 0 {tcode(23)} 0 {tcode(23)+edge} {vdd}
+ {tcode(21)} {vdd} {tcode(21)+edge} 0 {tcode(19)} 0 {tcode(19)+edge} {vdd}
+ {tcode(17)} {vdd} {tcode(17)+edge} 0 {tcode(15)} 0 {tcode(15)+edge} {vdd}
+ {tcode(13)} {vdd} {tcode(13)+edge} 0 {tcode(11)} 0 {tcode(11)+edge} {vdd}
+ {tcode(9)} {vdd} {tcode(9)+edge} 0 {tcode(7)} 0 {tcode(7)+edge} {vdd}
+ {tcode(5)} {vdd} {tcode(5)+edge} 0 {tcode(3)} 0 {tcode(3)+edge} {vdd}
+ {tcode(1)} {vdd} {tcode(1)+edge} 0)
vband2 band2_source 0 pwl(0 {vdd}
+ {tcode(27)} {vdd} {tcode(27)+edge} 0 {tcode(23)} 0 {tcode(23)+edge} {vdd}
+ {tcode(19)} {vdd} {tcode(19)+edge} 0 {tcode(15)} 0 {tcode(15)+edge} {vdd}
+ {tcode(11)} {vdd} {tcode(11)+edge} 0 {tcode(7)} 0 {tcode(7)+edge} {vdd}
+ {tcode(3)} {vdd} {tcode(3)+edge} 0)
vband3 band3_source 0 pwl(0 {vdd}
+ {tcode(23)} {vdd} {tcode(23)+edge} 0 {tcode(15)} 0 {tcode(15)+edge} {vdd}
+ {tcode(7)} {vdd} {tcode(7)+edge} 0)
vband4 band4_source 0 pwl(0 {vdd} {tcode(15)} {vdd} {tcode(15)+edge} 0)
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
rband4 band4_source band4 1k

* ring and phase buffers
xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf

* loads
* The tap drives the divider's first clock inverter, which drives the second.
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
xtapn tapb divtap 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; as pll_div xcb1
xtapp tapb divtap vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; as pll_div xcb1
ctapb tapb 0 12f  ; xcb2 gate and 10 um of met1

* A 10 ps step ceiling is about 110 steps a cycle in band 0. A 2 ps ceiling
* moved the spacing by under 0.06 deg at tt.
.options method=trap klu
.tran 1p {tstop} 0 10p

.control
set num_threads=1
run

* worst spacing over every band, rising and falling edges
let error_deg = 0
let code = 31
while code >= 0
  let held = settle_cycles + cycles
  let period_guess = period_0 + code*period_step
  let start = first_slot + (30 - code)*(settle + held*period_0) + held*period_step*(465 - code*(code + 1)/2)
  let from = start + settle + settle_cycles*period_guess
  if code = 31
    let from = first_slot - cycles*period_guess
  end
  let finish = first_slot + (31 - code)*(settle + held*period_0) + held*period_step*(465 - (code - 1)*code/2)
  let band_error = 0
  foreach direction rise fall

    * first edge of each phase
    let e0 = 0
    let e1 = 0
    let e2 = 0
    let e3 = 0
    meas tran e0 when v(clk_q0)=$&half $direction=1 td=$&from
    meas tran e1 when v(clk_q90)=$&half $direction=1 td=$&from
    meas tran e2 when v(clk_q180)=$&half $direction=1 td=$&from
    meas tran e3 when v(clk_q270)=$&half $direction=1 td=$&from

    * earliest and latest
    let earliest = e0
    set first = clk_q0
    if e1 < earliest
      let earliest = e1
      set first = clk_q90
    end
    if e2 < earliest
      let earliest = e2
      set first = clk_q180
    end
    if e3 < earliest
      let earliest = e3
      set first = clk_q270
    end
    let latest = e0
    if e1 > latest
      let latest = e1
    end
    if e2 > latest
      let latest = e2
    end
    if e3 > latest
      let latest = e3
    end

    * the earliest phase's next edge closes the cycle
    let e4 = 0
    meas tran e4 when v($first)=$&half $direction=1 td=$&latest
    if earliest < from - 1p
      echo error: band $&code has a $direction edge missing
    end
    if e4 < latest
      echo error: band $&code has no $direction edge to close the cycle
    end
    if e4 > finish
      echo error: band $&code $direction cycle runs past its slot
    end
    let period = e4 - earliest

    * each spacing against 90 deg, the wrap taken back by a period
    let d0 = e1 - e0
    let d1 = e2 - e1
    let d2 = e3 - e2
    let d3 = e0 - e3
    let s0 = d0 + period*(1 - d0/abs(d0))/2
    let s1 = d1 + period*(1 - d1/abs(d1))/2
    let s2 = d2 + period*(1 - d2/abs(d2))/2
    let s3 = d3 + period*(1 - d3/abs(d3))/2
    let a0 = abs(360*s0/period - 90)
    let a1 = abs(360*s1/period - 90)
    let a2 = abs(360*s2/period - 90)
    let a3 = abs(360*s3/period - 90)
    let m01 = (a0 + a1 + abs(a0 - a1))/2
    let m23 = (a2 + a3 + abs(a2 - a3))/2
    let worst = (m01 + m23 + abs(m01 - m23))/2
    if worst > band_error
      let band_error = worst
    end
  end
  echo band $&code period $&period worst spacing $&band_error deg
  if band_error > error_deg
    let error_deg = band_error
  end
  let code = code - 1
end
print error_deg
.endc
.end
