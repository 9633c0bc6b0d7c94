* pll_lpf R, C1 and C2 at the corner, from the admittance seen at vctrl

vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd ib_ldo vdd ib_lpf vdd vref vlo vmid vhi pll_bias
xldo_load ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset off, as after release
vpre pre_src 0 0
rpre pre_src pre_en 1k
vsel0 sel0_src 0 {vdd}
rsel0 sel0_src pre_sel0 1k
vsel1 sel1_src 0 0
rsel1 sel1_src pre_sel1 1k

xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
vctl vctrl 0 dc 0.9 ac 1

.control
set num_threads=1

* With 1 V at vctrl, I = jw C2 + jw C1 v(c1n) and 1 - v(c1n) = jw R C1 v(c1n), which
* the real and imaginary parts solve for all three at a frequency near the loop bandwidth.
ac lin 1 3meg 3meg
let w = 2 * pi * frequency
let vc1 = v(xlpf.c1n)
let current = -i(vctl)
let c1_f = real(-real(current) / (w * imag(vc1)))
let c2_f = real((imag(current) - w * c1_f * real(vc1)) / w)
let r_ohm = real((1 - vc1) / (j(1) * w * c1_f * vc1))
print r_ohm c1_f c2_f
.endc
.end
