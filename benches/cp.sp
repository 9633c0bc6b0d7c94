* pll_cp up and down current of codes 8, 12 and 15 at vctrl 0.5, 0.9 and 1.3 V
.csparam corner_vdd={vdd}

* supply and bias
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd ib_ldo ibcp_m iblf_m ib_vco vref vlo vmid vhi pll_bias
vibcp ibcp ibcp_m 0
vilf iblf iblf_m 0

* other blocks' diodes on the unused sinks
xldo_load ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
xvco_load ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8

* switch, code and preset inputs, static, through 1 kOhm
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
vb0 b0_src 0 {vdd}
vb1 b1_src 0 {vdd}
vb2 b2_src 0 {vdd}
vb3 b3_src 0 {vdd}
vpre pre_src 0 0
vsel0 sel0_src 0 {vdd}
vsel1 sel1_src 0 0
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rpre pre_src pre_en 1k
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k

* pump into the idle filter; vpump reads the pump's own current, vctl holds vctrl
xcp vdd 0 up upb dn dnb b0 b1 b2 b3 ibcp cp_out pll_cp
vpump cp_out vctrl 0
xlpf vdd 0 vctrl pre_en sel0 sel1 vlo vmid vhi iblf pll_lpf
vctl vctrl 0 0.9

.control
set num_threads=1

* Each current is judged against code * 1.25 uA scaled by the unit current the bias cell
* really gives (10 uA into ib at 8 units), read in the up run and applied to both runs.
let unit = 1.25e-6
let given = 10e-6

* The down run reads the up run's vectors, so they are made here in the constants plot. A vector
* first made in the up run's own plot is gone once the down run starts.
let up_amps = vector(3)
let up_scale = vector(3)
let icp_error_pct = 0
let icp_mismatch_pct = 0

foreach code 8 12 15
  let weight = 1
  foreach bit 0 1 2 3
    let high = floor($code / weight) - 2 * floor($code / (2 * weight))
    let level = high * corner_vdd
    alter vb$bit dc = $&level
    let weight = 2 * weight
  end
  let ideal = $code * unit

  * up run
  alter vup dc = $&corner_vdd
  alter vupb dc = 0
  dc vctl 0.5 1.3 0.4
  if length(v(vctrl)) ne 3
    echo "code $code: the up sweep has the wrong vctrl points"
    quit 1
  end
  if vecmin(i(vibcp)) le 0
    echo "code $code: ib carries no current"
    quit 1
  end
  let up_amps = i(vpump) * given / i(vibcp)
  let up_scale = given / i(vibcp)
  alter vup dc = 0
  alter vupb dc = $&corner_vdd

  * down run
  alter vdn dc = $&corner_vdd
  alter vdnb dc = 0
  dc vctl 0.5 1.3 0.4
  if length(v(vctrl)) ne 3
    echo "code $code: the down sweep has the wrong vctrl points"
    quit 1
  end
  let dn_amps = -i(vpump) * up_scale
  alter vdn dc = 0
  alter vdnb dc = $&corner_vdd

  * a current of the wrong sign voids the run
  if vecmin(up_amps) le 0
    echo "code $code: the up current has the wrong sign"
    quit 1
  end
  if vecmin(dn_amps) le 0
    echo "code $code: the down current has the wrong sign"
    quit 1
  end

  * worst of the code
  let error = vecmax(abs(up_amps - ideal)) / ideal
  if vecmax(abs(dn_amps - ideal)) / ideal > error
    let error = vecmax(abs(dn_amps - ideal)) / ideal
  end
  let mismatch = vecmax(abs(up_amps - dn_amps) / (0.5 * (up_amps + dn_amps)))
  if 100 * error > icp_error_pct
    let icp_error_pct = 100 * error
  end
  if 100 * mismatch > icp_mismatch_pct
    let icp_mismatch_pct = 100 * mismatch
  end
end

print icp_error_pct
print icp_mismatch_pct
.endc
.end
