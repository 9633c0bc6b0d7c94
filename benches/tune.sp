* pll_vco tuning table, every band at five vctrl points

* supply, bias and regulator
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 pd ib_ldo vdd vdd vdd vref vlo vmid vhi pll_bias
xldo vdd 0 en vref ib_ldo vreg pll_ldo

* controls, through 1 kOhm; the control section writes their waveforms
vkick kick_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rkick kick_src kick 1k
vb0 band0_src 0 pwl(0 0 1 0)
vb1 band1_src 0 pwl(0 0 1 0)
vb2 band2_src 0 pwl(0 0 1 0)
vb3 band3_src 0 pwl(0 0 1 0)
vb4 band4_src 0 pwl(0 0 1 0)
rb0 band0_src band0 1k
rb1 band1_src band1 1k
rb2 band2_src band2 1k
rb3 band3_src band3 1k
rb4 band4_src band4 1k

* vctrl on the filter's C2, fed through 200 Ohm so that a 0.2 V step settles in 1 ns
vctl vctrl_src 0 pwl(0 0.5 1 0.5)
rctl vctrl_src vctrl 200
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=17

* ring and its loads
xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
xdiv1 divtap divckb vdd 0 pll_div_inv wn=0.84 wp=1.68
xdiv2 divckb divck vdd 0 pll_div_inv wn=2 wp=4
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f

.options method=trap klu

.control
set num_threads=1

* schedule
* vctrl steps up once a level and settles in band 31, where it is slowest. Within a
* level the bands step down from 31 to 0, so each step opens one bank switch, the
* slowest event to settle, and every level sees the same history. Each slot waits one
* period estimate, three after bit 3 or 4 opens, and then has room for an eighth and a
* half of a period 25% longer than the estimate. The differential phases are symmetric
* to 0.02%, so half a period gives the frequency. A point whose period does not fit its
* slot is written as zero, which fails the model bench.
* An opened plate charges through its keeper for tens of ns, so the bands just after
* bit 3 or 4 opens still read up to about 0.5% low.
let vsupply = @vdd[dc]
let nlevels = 5
let vfirst = 0.5
let vstep = 0.2
let tedge = 100p
let tstart = 20n
let tlevel = 12n
let nslots = 32 * nlevels
let slotstart = vector(nslots)
let slotend = vector(nslots)
let slotband = vector(nslots)
let slotvctrl = vector(nslots)
let vpoints = vector(4 * nlevels)
let t = tstart
let slot = 0
let level = 0
while level lt nlevels
  let vc = vfirst + level * vstep
  let vpoints[4 * level] = t - tedge
  let vpoints[4 * level + 1] = vc - vstep
  let vpoints[4 * level + 2] = t
  let vpoints[4 * level + 3] = vc
  if level eq 0
    let vpoints[1] = vc
  end
  let band = 31
  while band ge 0
    let guess = 1.04n * (1 + 0.076 * band) * (1 + 0.22 * (1.3 - vc))
    let settle = guess
    if band eq 7 or band eq 15 or band eq 23
      let settle = 3 * guess
    end
    if band eq 31
      let settle = tlevel
    end
    let slotstart[slot] = t + settle
    let slotend[slot] = t + settle + 1.25 * 0.625 * guess + 0.1n
    let slotband[slot] = band
    let slotvctrl[slot] = vc
    let slot = slot + 1
    let band = band - 1
    let t = slotend[slot - 1]
  end
  let level = level + 1
end
let tstop = t + 2n

* band bit waveforms, each switching at the end of the slot before
let bit = 0
let weight = 1
while bit lt 5
  let wave = vector(4 * nslots)
  let slot = 0
  while slot lt nslots
    let code = slotband[slot]
    let high = floor(code / weight) - 2 * floor(code / (2 * weight))
    let wave[4 * slot + 1] = high * vsupply
    let wave[4 * slot + 3] = high * vsupply
    if slot gt 0
      let wave[4 * slot] = slotend[slot - 1]
      let wave[4 * slot + 1] = wave[4 * slot - 1]
      let wave[4 * slot + 2] = slotend[slot - 1] + tedge
    else
      let wave[2] = tedge
    end
    let slot = slot + 1
  end
  if bit eq 0
    alter @vb0[pwl] = wave
  end
  if bit eq 1
    alter @vb1[pwl] = wave
  end
  if bit eq 2
    alter @vb2[pwl] = wave
  end
  if bit eq 3
    alter @vb3[pwl] = wave
  end
  if bit eq 4
    alter @vb4[pwl] = wave
  end
  let bit = bit + 1
  let weight = 2 * weight
end
alter @vctl[pwl] = vpoints

tran 20p $&tstop 0 20p

* presets
meas tran vlo_v find v(vlo) at=$&tstart > meas.log
meas tran vmid_v find v(vmid) at=$&tstart > meas.log
meas tran vhi_v find v(vhi) at=$&tstart > meas.log
print vlo_v vmid_v vhi_v

* half a period from the first of eight phase crossings in each slot
let d0 = v(ck0) - v(ck4)
let d1 = v(ck1) - v(ck5)
let d2 = v(ck2) - v(ck6)
let d3 = v(ck3) - v(ck7)
echo "# band vctrl_v freq_hz" > tune.txt
let slot = 0
while slot lt nslots
  let from = slotstart[slot]
  let first = 1
  let rising = 1
  set signal = d0
  foreach name d0 d1 d2 d3
    let crossing = 1
    meas tran crossing when $name=0 rise=1 td=$&from > meas.log
    if crossing lt first
      let first = crossing
      let rising = 1
      set signal = $name
    end
    let crossing = 1
    meas tran crossing when $name=0 fall=1 td=$&from > meas.log
    if crossing lt first
      let first = crossing
      let rising = 0
      set signal = $name
    end
  end
  let after = first + 1p
  let second = 1
  if rising eq 1
    meas tran second when $signal=0 fall=1 td=$&after > meas.log
  else
    meas tran second when $signal=0 rise=1 td=$&after > meas.log
  end
  let freq = 0
  if second lt slotend[slot]
    let freq = 0.5 / (second - first)
  end
  let code = slotband[slot]
  let vc = slotvctrl[slot]
  echo "$&code $&vc $&freq" >> tune.txt
  let slot = slot + 1
end
.endc
.end
