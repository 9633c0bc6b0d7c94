* power-up times of bias, regulator, preset and ring from an unpowered chip

* supply ramp and controls through 1 kOhm: pd falls at 200 ns, en rises at 220 ns,
* the preset steps from vlo to vhi at 1.0 us and kick falls at 1.2 us, band 16
vsup vdd 0 pwl(0 0 100n {vdd})
vpd pd_src 0 pwl(0 0 100n {vdd} 199.95n {vdd} 200.05n 0)
rpd pd_src pd 1k
ven en_src 0 pwl(0 0 219.95n 0 220.05n {vdd})
ren en_src en 1k
vkick kick_src 0 pwl(0 0 100n {vdd} 1.19995u {vdd} 1.20005u 0)
rkick kick_src kick 1k
vpre pre_src 0 pwl(0 0 100n {vdd})
rpre pre_src pre_en 1k
vsel0 sel0_src 0 0
rsel0 sel0_src pre_sel0 1k
vsel1 sel1_src 0 pwl(0 0 0.99995u 0 1.00005u {vdd})
rsel1 sel1_src pre_sel1 1k
vb4 band4_src 0 pwl(0 0 100n {vdd})
rb4 band4_src band4 1k
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0

* The ring is held until kick falls, so we allow 1 ns steps before it and force
* 40 ps steps after it with the breakpoints of a triangle wave that drives nothing else.
vpace pace 0 pulse(0 1 1.19992u 40p 40p 0 80p)
rpace pace 0 1k

* blocks
xbias vdd 0 pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
xldo vdd 0 en vref ib_ldo vreg pll_ldo
xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
vmlpf ib_lpf_pin ib_lpf 0
xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf_pin pll_lpf

* loads: the pump's bias diode, the phase outputs and the divider's clock buffer
vmcp vdd ib_cp_top 0
xrcp ib_cp ib_cp ib_cp_top vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
xdiv1 divtap divckb vdd 0 pll_div_inv wn=0.84 wp=1.68
xdiv2 divckb divck vdd 0 pll_div_inv wn=2 wp=4

.options method=trap klu

.control
set num_threads=1
let pdfall = 200n
let presetstep = 1u
let kickfall = 1.2u
let stop = 1.25u
tran 10p $&stop 0 1n

* final values over the last 50 ns before each event
let tailstart = kickfall - 50n
let presettail = kickfall - 20n
meas tran cp_final avg i(vmcp) from=$&tailstart to=$&kickfall > meas.log
meas tran lpf_final avg i(vmlpf) from=$&tailstart to=$&kickfall > meas.log
meas tran vreg_final avg v(vreg) from=$&tailstart to=$&kickfall > meas.log
meas tran vhi_final avg v(vctrl) from=$&presettail to=$&kickfall > meas.log

* last exit from each band, less the time of the event
let cp_error = abs(i(vmcp) - cp_final) / abs(cp_final)
let lpf_error = abs(i(vmlpf) - lpf_final) / abs(lpf_final)
let vreg_error = abs(v(vreg) - vreg_final) / vreg_final
let preset_error = abs(v(vctrl) - vhi_final)
meas tran cp_ready when cp_error=0.05 cross=last from=$&pdfall to=$&presetstep > meas.log
meas tran lpf_ready when lpf_error=0.05 cross=last from=$&pdfall to=$&presetstep > meas.log
meas tran vreg_ready when vreg_error=0.01 cross=last from=$&pdfall to=$&kickfall > meas.log
meas tran preset_ready when preset_error=1m cross=last from=$&presetstep to=$&kickfall > meas.log
let bias_ready_s = max(cp_ready, lpf_ready) - pdfall
let vreg_ready_s = vreg_ready - pdfall
let preset_settle_s = preset_ready - presetstep
print bias_ready_s vreg_ready_s preset_settle_s

* ring: first edge after which every period stays within 2% of the final one
let ring = v(ck0) - v(ck4)
let edges = 0 * vector(16)
let count = 0
let tfrom = kickfall
while count lt 16
  meas tran edge when ring=0 rise=1 td=$&tfrom > meas.log
  let edges[count] = edge
  let tfrom = edge + 10p
  let count = count + 1
end
let periods = edges[1,15] - edges[0,14]
let final = mean(periods[11,14])
let index = 14
let settled = edges[15]
while index ge 0
  if abs(periods[index] - final) gt 0.02 * final
    break
  end
  let settled = edges[index]
  let index = index - 1
end
let ring_start_s = settled - kickfall
print ring_start_s
.endc
.end
