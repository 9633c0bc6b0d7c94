* detector, pump and filter at the trim codes, with the ring's gain for the trim and the spur

* The bench finds the trim codes itself. A nominal run first steps the band code from band 2
* at vmid until the ring crosses 800 MHz and keeps the nearer band of that pair, as the search in
* pll_ctrl ends. It then takes the ring in that band at the ladder's vmid, vhi and vlo in turn,
* fits the local gain at 800 MHz by the trim rule of pll_ctrl (parabola through the three counts,
* counts unrounded, K = 380 as pll_ctrl resets it, N = 16), picks ta_gain and icp, and only then
* runs the detector. Each run prints its band and codes.

* A mismatch sample (MC_MM_SWITCH = 1, typical corner only) feeds static_phase_error alone, so
* it starts with the regulator off and runs neither the ring nor the spur. It runs the detector
* at the nominal tt codes held below, and the nominal run at 1.8 V stops with an error when its
* own codes differ from them.

* The three pumps sit at vctrl 0.5, 0.9 and 1.3 V and take the same up and dn from one detector,
* so one transient covers three vctrl points and three skews. Each pump has its own filter, its
* vctrl held through 1 Ohm, and its own unit current from a bias sink.

.param trim_k = 380
.param ratio = 16
.param sample_ta_gain = 5
.param sample_icp = 6
.param fref = 50e6
.param skew = 40p
.csparam trim_k = {trim_k}
.csparam ratio = {ratio}
.csparam fref = {fref}
.csparam skew_s = {skew}
.csparam sample_run = {MC_MM_SWITCH}
.csparam sample_ta_gain = {sample_ta_gain}
.csparam sample_icp = {sample_icp}
.csparam vdd_nominal = {vdd}

* timeline
* A nominal run's ring runs from 0 to 38 ns. The detector run leaves reset at 4 ns and meets
* reference edges at 12, 32 and 52 ns with fb at -skew, 0 and +skew.
.param t_release = 4n
.param t_first = 12n
.param period = 20n
.param edge = 100p

.options method=trap klu

vsup vdd 0 {vdd}
vpd pd 0 0
vldo_en ldo_en 0 {vdd*(1 - MC_MM_SWITCH)}

* reference and feedback, 100 ps edges through 100 Ohm
vrefclk ref_s 0 pulse(0 {vdd} {t_first - edge/2} {edge} {edge} {period/2 - edge} {period})
rref ref_s ref 100
vfbclk fb_s 0 pwl(0 0
+ {t_first - skew - edge/2} 0 {t_first - skew + edge/2} {vdd}
+ {t_first + period/2 - skew - edge/2} {vdd} {t_first + period/2 - skew + edge/2} 0
+ {t_first + period - edge/2} 0 {t_first + period + edge/2} {vdd}
+ {t_first + 1.5*period - edge/2} {vdd} {t_first + 1.5*period + edge/2} 0
+ {t_first + 2*period + skew - edge/2} 0 {t_first + 2*period + skew + edge/2} {vdd}
+ {t_first + 2.5*period + skew - edge/2} {vdd} {t_first + 2.5*period + skew + edge/2} 0)
rfb fb_s fb 100

* controls through 1 kOhm; the codes start at 2 and 13 and are set again before the detector runs
vrst rst_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release + edge} 0)
rrst rst_s pfd_rst 1k
vta_en ta_en 0 {vdd}
vg0 g0_s 0 0
vg1 g1_s 0 {vdd}
vg2 g2_s 0 0
rg0 g0_s ta_gain0 1k
rg1 g1_s ta_gain1 1k
rg2 g2_s ta_gain2 1k
vi0 i0_s 0 {vdd}
vi1 i1_s 0 0
vi2 i2_s 0 {vdd}
vi3 i3_s 0 {vdd}
ri0 i0_s icp0 1k
ri1 i1_s icp1 1k
ri2 i2_s icp2 1k
ri3 i3_s icp3 1k
vpre pre_en 0 0
vsel0 pre_sel0 0 {vdd}
vsel1 pre_sel1 0 0

* ring, kick released at 1 ns; the band is set in the control section
vkick kick_s 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0)
rkick kick_s kick 1k
vb0 band0 0 0
vb1 band1 0 {vdd}
vb2 band2 0 0
vb3 band3 0 0
vb4 band4 0 0

* bias
* Two bias cells give the eight unit currents that the regulator, four pumps and the filters
* need; the filters' preset buffers are off and share one.
xbias vdd 0 pd ib_ldo ib_mid ib_lpf ib_z vref vlo vmid vhi pll_bias
xbias2 vdd 0 pd ib_spare ib_lo ib_hi ib_spare2 vref2 vlo2 vmid2 vhi2 pll_bias
xspare ib_spare ib_spare vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; a block's diode on the spare sink
xspare2 ib_spare2 ib_spare2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  ; a block's diode on the spare sink

* ring tuning
* One ring is measured at all three taps, as the trim measures it, because mismatch between
* separate rings would bend the fit. The bench copies the ladder taps onto the ring's vctrl
* through 100 Ohm, as the preset buffer holds it but without its 160 ns a step: vmid until
* 14 ns, vhi until 26 ns, then vlo. The ring's tuning path settles in about 8 ns.
vwmid wmid 0 pwl(0 1 14n 1 {14n + edge} 0)
vwhi whi 0 pwl(0 0 14n 0 {14n + edge} 1 26n 1 {26n + edge} 0)
vwlo wlo 0 pwl(0 0 26n 0 {26n + edge} 1)
btune tune_s 0 v = v(vmid)*v(wmid) + v(vhi)*v(whi) + v(vlo)*v(wlo)
rtune tune_s tune 100

* ring, regulator and phase buffers with their loads
xldo vdd 0 ldo_en vref ib_ldo vreg pll_ldo
xvco vdd vreg 0 tune band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
cdiv divtap 0 4f

* detector and three pumps
xtadet vdd 0 ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet
xcp_lo vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_lo vctrl_lo pll_cp
xcp_mid vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_mid vctrl_mid pll_cp
xcp_hi vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_hi vctrl_hi pll_cp

* filters
xlpf_lo vdd 0 vctrl_lo pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
xlpf_mid vdd 0 vctrl_mid pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
xlpf_hi vdd 0 vctrl_hi pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf

* vctrl held; each hold source takes its pump's charge
vhold_lo hold_lo 0 0.5
vhold_mid hold_mid 0 0.9
vhold_hi hold_hi 0 1.3
rhold_lo hold_lo vctrl_lo 1
rhold_mid hold_mid vctrl_mid 1
rhold_hi hold_hi vctrl_hi 1

* filter impedance at the reference frequency
* A fourth filter at 0.9 V, loaded by an idle pump, takes a 1 uA cosine at 50 MHz. The cosine
* carries no net charge, so the slow R*C1 mode stays quiet and the last cycle gives the
* impedance without a second operating point for .ac.
xlpf_z vdd 0 vz pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
xcp_z vdd 0 0 vdd 0 vdd icp0 icp1 icp2 icp3 ib_z vz pll_cp
vz_dc z_dc 0 0.9
rz_dc z_dc vz 10meg
iz 0 vz sin(0 1u {fref} 0 0 90)

.ic v(xlpf_lo.c1n)=0.5 v(xlpf_mid.c1n)=0.9 v(xlpf_hi.c1n)=1.3 v(xlpf_z.c1n)=0.9

* operating point guess
* The bias sinks, the ladder and the pumps' bias and steering nodes start at their levels in the
* detector run of tt sample 2. A sample's operating point then takes about 170 Newton iterations
* in place of 1,300 to 1,900 of gmin stepping, and lands within 10 uV of the same point. The
* nominal runs still fall back to gmin stepping at both of their operating points.
.nodeset v(xbias.ng)=0.753 v(xbias.pg)=0.667 v(xbias.vcas)=0.994 v(xbias.nb)=0.759 v(xbias.pc)=0.277 v(xbias.ns)=0.083 v(xbias.nx0)=0.282 v(xbias.nx1)=0.000 v(xbias.nx2)=0.280
+ v(xbias.nx3)=0.279 v(xbias.nx4)=0.279 v(xbias.l1)=0.700 v(xbias.l2)=0.798 v(xbias.l4)=0.992 v(xbias.l5)=1.090 v(xbias.lb)=0.579 v(xbias.rb)=0.627 v(xbias.vtap)=0.701
.nodeset v(xbias2.ng)=0.748 v(xbias2.pg)=0.671 v(xbias2.vcas)=0.973 v(xbias2.nb)=0.756 v(xbias2.pc)=0.261 v(xbias2.ns)=0.080 v(xbias2.nx0)=0.264 v(xbias2.nx1)=0.263 v(xbias2.nx2)=0.262
+ v(xbias2.nx3)=0.260 v(xbias2.nx4)=0.260 v(xbias2.l1)=0.694 v(xbias2.l2)=0.787 v(xbias2.l4)=0.976 v(xbias2.l5)=1.070 v(xbias2.lb)=0.577 v(xbias2.rb)=0.624 v(xbias2.vtap)=0.694
.nodeset v(xcp_lo.vbpc)=0.448 v(xcp_lo.vbn)=0.633 v(xcp_lo.vbnc)=0.822 v(xcp_lo.pb1)=0.647 v(xcp_lo.nb1)=0.631
+ v(xcp_lo.xbuf.g1)=0.615 v(xcp_lo.xbuf.tail)=0.081 v(xcp_lo.dump)=0.507 v(xcp_lo.pu)=0.517 v(xcp_lo.pdn)=0.497
.nodeset v(xcp_mid.vbpc)=0.442 v(xcp_mid.vbn)=0.637 v(xcp_mid.vbnc)=0.835 v(xcp_mid.pb1)=0.645 v(xcp_mid.nb1)=0.634
+ v(xcp_mid.xbuf.g1)=0.611 v(xcp_mid.xbuf.tail)=0.409 v(xcp_mid.dump)=0.897 v(xcp_mid.pu)=0.928 v(xcp_mid.pdn)=0.866
.nodeset v(xcp_hi.vbpc)=0.455 v(xcp_hi.vbn)=0.634 v(xcp_hi.vbnc)=0.826 v(xcp_hi.pb1)=0.648 v(xcp_hi.nb1)=0.633
+ v(xcp_hi.xbuf.g1)=0.606 v(xcp_hi.xbuf.tail)=0.757 v(xcp_hi.dump)=1.297 v(xcp_hi.pu)=1.353 v(xcp_hi.pdn)=1.235
.nodeset v(xcp_z.vbpc)=0.428 v(xcp_z.vbn)=0.636 v(xcp_z.vbnc)=0.839 v(xcp_z.pb1)=0.639 v(xcp_z.nb1)=0.635
+ v(xcp_z.xbuf.g1)=0.609 v(xcp_z.xbuf.tail)=0.426 v(xcp_z.dump)=0.915 v(xcp_z.pu)=0.963 v(xcp_z.pdn)=0.884

.control
set num_threads=1

if sample_run = 0

save v(clk_q0) v(vlo) v(vmid) v(vhi) v(vdd) v(up) v(dn) v(vz) i(vhold_lo) i(vhold_mid) i(vhold_hi)

* band search at vmid
let half = vdd_nominal/2
let target_hz = ratio*fref
let band = 2
let band_before = -1
let f_before = 0
let step = 0
let searching = 1
while searching = 1
  let code = band
  let level = (code - 2*floor(code/2))*vdd_nominal
  alter @vb0[dc] = $&level
  let code = floor(code/2)
  let level = (code - 2*floor(code/2))*vdd_nominal
  alter @vb1[dc] = $&level
  let code = floor(code/2)
  let level = (code - 2*floor(code/2))*vdd_nominal
  alter @vb2[dc] = $&level
  let code = floor(code/2)
  let level = (code - 2*floor(code/2))*vdd_nominal
  alter @vb3[dc] = $&level
  let code = floor(code/2)
  let level = (code - 2*floor(code/2))*vdd_nominal
  alter @vb4[dc] = $&level
  tran 5p 20n 0 50p
  unlet band_a band_b
  meas tran band_a when v(clk_q0)=$&half rise=1 td=10n
  meas tran band_b when v(clk_q0)=$&half rise=3 td=10n
  let f_band = 2/(band_b - band_a)
  if step = 0
    let step = 1
    if f_band < target_hz
      let step = -1
    end
  end
  let searching = 0
  if step*(f_band - target_hz) >= 0 & band + step >= 0 & band + step <= 31
    let searching = 1
  end
  if searching = 1
    let band_before = band
    let f_before = f_band
    let band = band + step
  end
end
if band_before >= 0 & step*(f_band - target_hz) < 0
  if abs(f_before - target_hz) < abs(f_band - target_hz)
    let band = band_before
  end
end
let code = band
let level = (code - 2*floor(code/2))*vdd_nominal
alter @vb0[dc] = $&level
let code = floor(code/2)
let level = (code - 2*floor(code/2))*vdd_nominal
alter @vb1[dc] = $&level
let code = floor(code/2)
let level = (code - 2*floor(code/2))*vdd_nominal
alter @vb2[dc] = $&level
let code = floor(code/2)
let level = (code - 2*floor(code/2))*vdd_nominal
alter @vb3[dc] = $&level
let code = floor(code/2)
let level = (code - 2*floor(code/2))*vdd_nominal
alter @vb4[dc] = $&level
let trim_band = band
print trim_band

* ring
tran 5p 38n 0 50p
set ring_plot = $curplot
meas tran mid_a when v(clk_q0)=$&half rise=1 td=10n
meas tran mid_b when v(clk_q0)=$&half rise=3 td=10n
meas tran hi_a when v(clk_q0)=$&half rise=1 td=22n
meas tran hi_b when v(clk_q0)=$&half rise=3 td=22n
meas tran lo_a when v(clk_q0)=$&half rise=1 td=33.5n
meas tran lo_b when v(clk_q0)=$&half rise=3 td=33.5n
meas tran vlo_v find v(vlo) at=5n
meas tran vmid_v find v(vmid) at=5n
meas tran vhi_v find v(vhi) at=5n
let count_lo = 2/(lo_b - lo_a)*128/fref
let count_mid = 2/(mid_b - mid_a)*128/fref
let count_hi = 2/(hi_b - hi_a)*128/fref

* gain at lock, parabola through the three counts in steps of vhi - vmid
let target = 128*ratio
let slope = (count_hi - count_lo)/2
let bend = (count_hi + count_lo)/2 - count_mid
let miss = target - count_mid
let x_lock = 2*miss/(slope + slope/abs(slope)*sqrt(slope*slope + 4*bend*miss))
let s_lock = slope + 2*bend*x_lock
let vctrl_lock_v = vmid_v + x_lock*(vhi_v - vmid_v)
let kvco_mhz_per_v = s_lock*fref/128/(vhi_v - vmid_v)/1e6

* trim: A(code)*icp*s_lock nearest K*N, codes 2 to 5 first, every code if none fits
let goal = trim_k*ratio
let best = 1e30
let trim_ta_gain = -1
let trim_icp = -1
foreach first 2 0
  if trim_ta_gain < 0
    let code = $first
    let last = 5
    if $first = 0
      let last = 7
    end
    while code <= last
      let gain = 3*1.213^code
      let icp = floor(goal/(gain*s_lock) + 0.5)
      if icp >= 1
        if icp <= 15
          let error = abs(gain*icp*s_lock - goal)
          if error < best
            let best = error
            let trim_ta_gain = code
            let trim_icp = icp
          end
        end
      end
      let code = code + 1
    end
  end
end
let gain_icp_ua = 3*1.213^trim_ta_gain*trim_icp*1.25
print count_lo count_mid count_hi vctrl_lock_v kvco_mhz_per_v trim_ta_gain trim_icp gain_icp_ua
if trim_ta_gain < 0
  echo "Error: the trim finds no code with icp from 1 to 15"
  quit 1
end

* sample codes still those of nominal tt
if abs(vdd_nominal - 1.8) < 1e-3
  if trim_ta_gain <> sample_ta_gain
    echo "Error: the nominal tt trim picks another ta_gain than sample_ta_gain"
    quit 1
  end
  if trim_icp <> sample_icp
    echo "Error: the nominal tt trim picks another icp than sample_icp"
    quit 1
  end
end
alter vldo_en dc = 0

else

save v(vdd) v(up) v(dn) i(vhold_lo) i(vhold_mid) i(vhold_hi)
let trim_ta_gain = sample_ta_gain
let trim_icp = sample_icp
let gain_icp_ua = 3*1.213^trim_ta_gain*trim_icp*1.25
print trim_ta_gain trim_icp gain_icp_ua

end

* codes to the detector and pumps
let vdd_v = vdd_nominal
let level = vdd_v*(trim_ta_gain - 2*floor(trim_ta_gain/2))
alter vg0 dc = level
let level = vdd_v*(floor(trim_ta_gain/2) - 2*floor(trim_ta_gain/4))
alter vg1 dc = level
let level = vdd_v*floor(trim_ta_gain/4)
alter vg2 dc = level
let level = vdd_v*(trim_icp - 2*floor(trim_icp/2))
alter vi0 dc = level
let level = vdd_v*(floor(trim_icp/2) - 2*floor(trim_icp/4))
alter vi1 dc = level
let level = vdd_v*(floor(trim_icp/4) - 2*floor(trim_icp/8))
alter vi2 dc = level
let level = vdd_v*floor(trim_icp/8)
alter vi3 dc = level

* detector and pumps
* The tighter truncation tolerance keeps the TA's slow ramp accurate at a 200 ps step ceiling.
option trtol=1
tran 5p 67n 0 200p
let half = v(vdd)[0]/2

* charge of each pump over each reference cycle
meas tran q_lo_early integ i(vhold_lo) from=7n to=27n
meas tran q_lo_zero integ i(vhold_lo) from=27n to=47n
meas tran q_lo_late integ i(vhold_lo) from=47n to=67n
meas tran q_mid_early integ i(vhold_mid) from=7n to=27n
meas tran q_mid_zero integ i(vhold_mid) from=27n to=47n
meas tran q_mid_late integ i(vhold_mid) from=47n to=67n
meas tran q_hi_early integ i(vhold_hi) from=7n to=27n
meas tran q_hi_zero integ i(vhold_hi) from=27n to=47n
meas tran q_hi_late integ i(vhold_hi) from=47n to=67n

* detector output skew, up width less dn width
meas tran up_early trig v(up) val=$&half rise=1 td=7n targ v(up) val=$&half fall=1 td=7n
meas tran dn_early trig v(dn) val=$&half rise=1 td=7n targ v(dn) val=$&half fall=1 td=7n
meas tran up_zero trig v(up) val=$&half rise=1 td=27n targ v(up) val=$&half fall=1 td=27n
meas tran dn_zero trig v(dn) val=$&half rise=1 td=27n targ v(dn) val=$&half fall=1 td=27n
meas tran up_late trig v(up) val=$&half rise=1 td=47n targ v(up) val=$&half fall=1 td=47n
meas tran dn_late trig v(dn) val=$&half rise=1 td=47n targ v(dn) val=$&half fall=1 td=47n

* zero crossings, least-squares line through the three skews
let q_lo = vector(3)
let q_lo[0] = q_lo_early
let q_lo[1] = q_lo_zero
let q_lo[2] = q_lo_late
let q_mid = vector(3)
let q_mid[0] = q_mid_early
let q_mid[1] = q_mid_zero
let q_mid[2] = q_mid_late
let q_hi = vector(3)
let q_hi[0] = q_hi_early
let q_hi[1] = q_hi_zero
let q_hi[2] = q_hi_late
let out = vector(3)
let out[0] = up_early - dn_early
let out[1] = up_zero - dn_zero
let out[2] = up_late - dn_late
let ta_gain_measured = (out[2] - out[0])/(2*skew_s)
let zero_out = -mean(out)/ta_gain_measured
let zero_lo = -mean(q_lo)/((q_lo[2] - q_lo[0])/(2*skew_s))
let zero_mid = -mean(q_mid)/((q_mid[2] - q_mid[0])/(2*skew_s))
let zero_hi = -mean(q_hi)/((q_hi[2] - q_hi[0])/(2*skew_s))
let zeros = vector(3)
let zeros[0] = zero_lo
let zeros[1] = zero_mid
let zeros[2] = zero_hi
let spe_ps = 1e12*vecmax(abs(zeros))
let spe_lo_ps = 1e12*zero_lo
let spe_mid_ps = 1e12*zero_mid
let spe_hi_ps = 1e12*zero_hi
let spe_spread_ps = 1e12*(vecmax(zeros) - vecmin(zeros))
let ta_zero_ps = 1e12*zero_out
let gain_icp_measured_ua = 1e6*(q_mid[2] - q_mid[0])/(2*skew_s)

* pump charge where the detector's up and dn are equally wide
let q_equal = vector(3)
let q_equal[0] = mean(q_lo) + (q_lo[2] - q_lo[0])/(2*skew_s)*zero_out
let q_equal[1] = mean(q_mid) + (q_mid[2] - q_mid[0])/(2*skew_s)*zero_out
let q_equal[2] = mean(q_hi) + (q_hi[2] - q_hi[0])/(2*skew_s)*zero_out
let cp_charge_fc = 1e15*vecmax(abs(q_equal))
let cp_charge_ps = 1e-3*cp_charge_fc/(gain_icp_measured_ua*1e-6)
let cp_charge_lo_fc = 1e15*q_equal[0]
let cp_charge_mid_fc = 1e15*q_equal[1]
let cp_charge_hi_fc = 1e15*q_equal[2]
print ta_gain_measured gain_icp_measured_ua ta_zero_ps spe_lo_ps spe_mid_ps spe_hi_ps spe_spread_ps spe_ps
print cp_charge_lo_fc cp_charge_mid_fc cp_charge_hi_fc cp_charge_fc cp_charge_ps

* spur, nominal runs only
if sample_run = 0

* first harmonic of the vmid pump's current in the zero-skew cycle
let i_cos = i(vhold_mid)*cos(2*pi*fref*time)
let i_sin = i(vhold_mid)*sin(2*pi*fref*time)
meas tran a_cos integ i_cos from=27n to=47n
meas tran a_sin integ i_sin from=27n to=47n
let ripple_current = 2*fref*sqrt(a_cos^2 + a_sin^2)

let v_cos = v(vz)*cos(2*pi*fref*time)
let v_sin = v(vz)*sin(2*pi*fref*time)
meas tran b_cos integ v_cos from=47n to=67n
meas tran b_sin integ v_sin from=47n to=67n
let filter_ohm = 2*fref*sqrt(b_cos^2 + b_sin^2)/1u
let ripple_v = ripple_current*filter_ohm
let ref_spur_dbc = 20*log10({$ring_plot}.kvco_mhz_per_v*1e6*ripple_v/(2*fref))
print ripple_current filter_ohm ripple_v ref_spur_dbc

end
.endc

.end
