* pll_cp up and down current of every code at vmid

vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd ib_ldo ib_cp vdd vdd vref vlo vmid vhi pll_bias
xldo_load ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch and code inputs, static, through 1 kOhm
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
vc0 icp0_src 0 0
vc1 icp1_src 0 0
vc2 icp2_src 0 0
vc3 icp3_src 0 0
rc0 icp0_src icp0 1k
rc1 icp1_src icp1 1k
rc2 icp2_src icp2 1k
rc3 icp3_src icp3 1k

xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl pll_cp
vctl vctrl 0 0.9

.control
set num_threads=1
let vsupply = @vdd[dc]
op
let vm = v(vmid)
alter vctl dc = $&vm

* The up current flows out of the pump into vctl, the down current the other way.
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let weight = 1
  foreach bit 0 1 2 3
    let high = floor($code / weight) - 2 * floor($code / (2 * weight))
    let level = high * vsupply
    alter vc$bit dc = $&level
    let weight = 2 * weight
  end
  alter vup dc = $&vsupply
  alter vupb dc = 0
  op
  let icp_up_$code = i(vctl)
  print icp_up_$code
  alter vup dc = 0
  alter vupb dc = $&vsupply
  alter vdn dc = $&vsupply
  alter vdnb dc = 0
  op
  let icp_dn_$code = -i(vctl)
  print icp_dn_$code
  alter vdn dc = 0
  alter vdnb dc = $&vsupply
end
.endc
.end
