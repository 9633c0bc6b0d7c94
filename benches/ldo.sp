* pll_ldo: output, dropout, supply rejection and loop phase margin
.csparam corner_vdd={vdd}

* supplies; vrest feeds the other blocks' bias diodes
vsup vdd 0 {vdd} ac 1
vrest vddx 0 {vdd} ac 1
vsup2 vdd2 0 {vdd}
vpd pd 0 0
ven en vdd 0
ven2 en2 vdd2 0

* closed loop, the ring as 2 mA at 1.40 V
xbias vdd 0 pd ib_ldo ib_cp ib_lpf vddx vref vlo vmid vhi pll_bias
xldo vdd 0 en vref ib_ldo vreg pll_ldo
rload vreg 0 700
iload vreg 0 dc 0

* Second copy with the loop opened at the divider's top. The source there is the pass
* device and 1.35 nF and the load is 200 kOhm, so the break barely loads either side.
xbias2 vdd2 0 pd ib2_ldo ib2_cp ib2_lpf vddx vref2 vlo2 vmid2 vhi2 pll_bias
xopen vdd2 0 en2 vref2 ib2_ldo vreg2 sense2 pll_ldo_core
rload2 vreg2 0 700
lbreak vreg2 sense2 1e6
cbreak sense2 inj 1
vinj inj 0 dc 0 ac 0

* receiving ends of the other unit currents, and the tap loads
xrcp ib_cp ib_cp vddx vddx sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrlpf ib_lpf ib_lpf vddx vddx sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcp2 ib2_cp ib2_cp vddx vddx sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrlpf2 ib2_lpf ib2_lpf vddx vddx sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvlo vlo 0 20f
cvmid vmid 0 20f
cvhi vhi 0 20f
cvlo2 vlo2 0 20f
cvmid2 vmid2 0 20f
cvhi2 vhi2 0 20f

.options method=trap reltol=1e-4

.control
set num_threads=1

* operating point; power is the supply's less the load's whole current
op
let vreg_v = v(vreg)
let vref_v = v(vref)
let power_mw = 1e3 * corner_vdd * (-i(vsup) - vreg_v / 700)
print vreg_v
print vref_v
print power_mw

* supply rejection, band edges included in each band's least value
ac dec 40 100 200meg
let rejection = -vdb(vreg)
meas ac psrr_1m_db find rejection at=1e6
meas ac psrr_3m_db find rejection at=3e6
meas ac psrr_20m_db find rejection at=20e6
meas ac band_1_3m min rejection from=1e6 to=3e6 > meas.log
meas ac band_3_20m min rejection from=3e6 to=20e6 > meas.log
let psrr_min_1_3m_db = band_1_3m
if psrr_3m_db < psrr_min_1_3m_db
  let psrr_min_1_3m_db = psrr_3m_db
end
if psrr_1m_db < psrr_min_1_3m_db
  let psrr_min_1_3m_db = psrr_1m_db
end
let psrr_min_3_20m_db = band_3_20m
if psrr_20m_db < psrr_min_3_20m_db
  let psrr_min_3_20m_db = psrr_20m_db
end
if psrr_3m_db < psrr_min_3_20m_db
  let psrr_min_3_20m_db = psrr_3m_db
end
print psrr_min_1_3m_db
print psrr_min_3_20m_db

* Loop gain T = -v(vreg2)/v(sense2) at 0.3, 2 and 3 mA, in plots ac2 to ac4. Its phase
* must start near 0 (negative feedback); the first fall of |T| through 1 is the crossover.
alter vsup acmag=0
alter vrest acmag=0
alter vinj acmag=1

alter rload2 = 4666.67
  ac dec 40 100 200meg
  let loop = -v(vreg2) / v(sense2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  if abs(loop_deg[0]) > 45
    echo "loop gain does not start near 0 deg: wrong sign"
    quit 1
  end
  if loop_db[0] <= 0
    echo "loop gain is below 1 at the lowest frequency"
    quit 1
  end
  meas ac crossover when loop_db=0 fall=1 > meas.log
  meas ac crossing_deg find loop_deg when loop_db=0 fall=1 > meas.log
let ugb_0p3ma_mhz = crossover / 1e6
let pm_0p3ma_deg = 180 + crossing_deg
print ugb_0p3ma_mhz
print pm_0p3ma_deg

alter rload2 = 700
  ac dec 40 100 200meg
  let loop = -v(vreg2) / v(sense2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  if abs(loop_deg[0]) > 45
    echo "loop gain does not start near 0 deg: wrong sign"
    quit 1
  end
  if loop_db[0] <= 0
    echo "loop gain is below 1 at the lowest frequency"
    quit 1
  end
  meas ac crossover when loop_db=0 fall=1 > meas.log
  meas ac crossing_deg find loop_deg when loop_db=0 fall=1 > meas.log
let ugb_2ma_mhz = crossover / 1e6
let pm_2ma_deg = 180 + crossing_deg
print ugb_2ma_mhz
print pm_2ma_deg

alter rload2 = 466.667
  ac dec 40 100 200meg
  let loop = -v(vreg2) / v(sense2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  if abs(loop_deg[0]) > 45
    echo "loop gain does not start near 0 deg: wrong sign"
    quit 1
  end
  if loop_db[0] <= 0
    echo "loop gain is below 1 at the lowest frequency"
    quit 1
  end
  meas ac crossover when loop_db=0 fall=1 > meas.log
  meas ac crossing_deg find loop_deg when loop_db=0 fall=1 > meas.log
let ugb_3ma_mhz = crossover / 1e6
let pm_3ma_deg = 180 + crossing_deg
print ugb_3ma_mhz
print pm_3ma_deg
let pm_deg = ac2.pm_0p3ma_deg
if pm_3ma_deg < pm_deg
  let pm_deg = pm_3ma_deg
end
print pm_deg

* Dropout at 3 mA: supply less vreg where vreg has fallen 1% below its value at the
* corner's supply. Every point of a DC sweep costs a whole operating point, so we sweep
* from 1.66 V, above 1.47 V of vreg plus the 200 mV row, in 10 mV steps, and then in 2 mV
* steps over the 10 mV where vreg first falls through the limit. Both grids are those of
* one 2 mV sweep from 1.66 V, so the knee is that sweep's. The sweep's top must still
* lie within the 1%.
if corner_vdd <= 1.66
  echo "the corner's supply lies inside the knee sweep from 1.66 V"
  quit 1
end
alter rload = 1e12
alter @iload[dc] = 3m
op
let top_limit = 0.99 * v(vreg)
set limit_text = "$&top_limit"
dc vsup 1.66 1.40 -10m
let limit = $limit_text
let regulated = v(vreg)
if regulated[0] < limit
  echo "vreg has fallen 1% already at 1.66 V, above the knee sweep"
  quit 1
end
meas dc coarse_knee when regulated=limit fall=1 > meas.log
let fine_bottom = 1.66 - 10m * ceil((1.66 - coarse_knee) / 10m)
let fine_top = fine_bottom + 10m
dc vsup $&fine_top $&fine_bottom -2m
let limit = $limit_text
let regulated = v(vreg)
meas dc knee when regulated=limit fall=1 > meas.log
let dropout_mv = 1e3 * (knee - limit)
print dropout_mv
.endc
.end
