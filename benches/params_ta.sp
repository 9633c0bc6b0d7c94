* pll_tadet output skew against input skew at every gain code, pump as load

vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd ib_ldo ib_cp vdd vdd vref vlo vmid vhi pll_bias
xldo_load ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference at 50 MHz and feedback, both through 1 kOhm with 100 ps edges
vref ref_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rref ref_src ref 1k
vfb fb_src 0 pwl(0 0 1 0)
rfb fb_src fb 1k

* controls; pfd_rst falls half a nanosecond after the first reference edge
ven en_src 0 {vdd}
ren en_src ta_en 1k
vg0 g0_src 0 pwl(0 0 1 0)
vg1 g1_src 0 pwl(0 0 1 0)
vg2 g2_src 0 pwl(0 0 1 0)
rg0 g0_src ta_gain0 1k
rg1 g1_src ta_gain1 1k
rg2 g2_src ta_gain2 1k
vrst rst_src 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0)
rrst rst_src pfd_rst 1k

xdut vdd 0 ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet

* pump at code 8 into vctrl held at 0.9 V
vc0 icp0 0 0
vc1 icp1 0 0
vc2 icp2 0 0
vc3 icp3 0 {vdd}
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl pll_cp
vctl vctrl 0 0.9

.options method=trap trtol=1 klu

.control
set num_threads=1

* schedule
* Cycle 0 falls in reset, and the last cycle has zero skew for the pulse overlap. A code
* changes 7 ns into the cycle before its first skew, which is always a small one, so
* code 0 takes its skews from large to small and code 7 from small to large.
* Codes 1 to 6 need only their gain and offset at 50 ps. Code 7 has the least linear
* range, which ends between 100 and 1000 ps at every corner, and code 0 the least slope
* at 3 ns. Refitting the full sweeps of every corner without the skews we left out
* (100, 200 and 1000 ps at code 0, 3 ns at code 7) gave the same ta_offset_s,
* ta_linear_s and ta_large_slope.
let vsupply = @vdd[dc]
let period = 20n
let tfirst = 10n
let tedge = 100p
let thigh = 4n

let cycles = 2
foreach code 0 1 2 3 4 5 6 7
  set magnitudes = ( 50 )
  if $code eq 0
    set magnitudes = ( 3000 50 )
  end
  if $code eq 7
    set magnitudes = ( 50 100 200 1000 )
  end
  foreach magnitude $magnitudes
    let cycles = cycles + 2
  end
end

let skew = 0 * vector(cycles)
let codes = 0 * vector(cycles)
let cycle = 1
foreach code 0 1 2 3 4 5 6 7
  set magnitudes = ( 50 )
  if $code eq 0
    set magnitudes = ( 3000 50 )
  end
  if $code eq 7
    set magnitudes = ( 50 100 200 1000 )
  end
  foreach magnitude $magnitudes
    let skew[cycle] = -$magnitude * 1p
    let skew[cycle + 1] = $magnitude * 1p
    let codes[cycle] = $code
    let codes[cycle + 1] = $code
    let cycle = cycle + 2
  end
end
let codes[cycles - 1] = 7

* feedback pulses and code bits
let fbwave = 0 * vector(8 * (cycles - 1) + 2)
let cycle = 1
while cycle lt cycles
  let edge = tfirst + cycle * period + skew[cycle]
  let fbwave[8 * cycle - 6] = edge - tedge / 2
  let fbwave[8 * cycle - 4] = edge + tedge / 2
  let fbwave[8 * cycle - 3] = vsupply
  let fbwave[8 * cycle - 2] = edge + thigh - tedge / 2
  let fbwave[8 * cycle - 1] = vsupply
  let fbwave[8 * cycle] = edge + thigh + tedge / 2
  let cycle = cycle + 1
end
alter @vfb[pwl] = fbwave

let weight = 1
foreach bit 0 1 2
  let wave = 0 * vector(4 * cycles)
  let cycle = 0
  while cycle lt cycles
    let high = floor(codes[cycle] / weight) - 2 * floor(codes[cycle] / (2 * weight))
    let change = tfirst + (cycle - 1) * period + 7n
    let wave[4 * cycle] = change
    let wave[4 * cycle + 2] = change + tedge
    let wave[4 * cycle + 3] = high * vsupply
    if cycle gt 0
      let wave[4 * cycle + 1] = wave[4 * cycle - 1]
    else
      let wave[0] = 0
      let wave[1] = high * vsupply
      let wave[2] = tedge
    end
    let cycle = cycle + 1
  end
  if $bit eq 0
    alter @vg0[pwl] = wave
  end
  if $bit eq 1
    alter @vg1[pwl] = wave
  end
  if $bit eq 2
    alter @vg2[pwl] = wave
  end
  let weight = 2 * weight
end

let tstop = tfirst + cycles * period
tran 5p $&tstop 0 200p

* up width less dn width in every measured cycle, named by code and skew
let half = vsupply / 2
let cycle = 1
foreach code 0 1 2 3 4 5 6 7
  set magnitudes = ( 50 )
  if $code eq 0
    set magnitudes = ( 3000 50 )
  end
  if $code eq 7
    set magnitudes = ( 50 100 200 1000 )
  end
  foreach magnitude $magnitudes
    foreach sign m p
      let from = tfirst + cycle * period - 4n
      meas tran wup trig v(up) val=$&half rise=1 td=$&from targ v(up) val=$&half fall=1 td=$&from > meas.log
      meas tran wdn trig v(dn) val=$&half rise=1 td=$&from targ v(dn) val=$&half fall=1 td=$&from > meas.log
      let ta_out_c$code$sign$magnitude = wup - wdn
      print ta_out_c$code$sign$magnitude
      let cycle = cycle + 1
    end
  end
end

* overlap of up and dn in the last cycle, at zero skew
let from = tfirst + (cycles - 1) * period - 4n
meas tran uprise when v(up)=$&half rise=1 td=$&from > meas.log
meas tran upfall when v(up)=$&half fall=1 td=$&from > meas.log
meas tran dnrise when v(dn)=$&half rise=1 td=$&from > meas.log
meas tran dnfall when v(dn)=$&half fall=1 td=$&from > meas.log
let pfd_reset_s = min(upfall, dnfall) - max(uprise, dnrise)
print pfd_reset_s
.endc
.end
