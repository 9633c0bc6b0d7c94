* pll_tadet input device noise against its width, at the phase-1 bias point of the ramp
* One half of the charge-transfer TA is held at the middle of phase 1 (node A at 1.5 V,
* node B at 1.74 V, code 3 on node B) with M1 at 190 uA, and M1's width is swept over 5,
* 10, 20 and 40 um at L = 0.5 um and the same current, then its length over 1 and 2 um at
* 20 um and 2 um at 40 um. For each width the deck prints the
* node-A capacitance and the Norton noise current at node A at 1 MHz, both from the node
* admittance, so the cascode's finite output resistance at this bias point drops out. The
* integrated node-A noise divided by s1 = I / C is inoise / (2 pi f I), the phase-1
* input-referred noise; divided also by the gain of code 3 (5.354) it is the figure the
* limit of 1.5 fs/sqrt(Hz) is set on. The gate drive power is C_g * vg * vdd at 50 MHz.
* These are small-signal estimates from .noise at one bias point, not transient noise.
.csparam corner_vdd={vdd}
.param wm=10 lm=0.5

vdd vdd 0 {vdd}

* M1 gate from a plain source, set per width so that M1 carries 190 uA
vgs g 0 dc 0.85 ac 0

* The hold sources give nodes A and B their mid-ramp voltages through 1 kH, which is open
* at 1 MHz, and carry M1's current.
vha ha 0 1.5
la ha a 1k
vhb hb 0 1.74
lb hb b 1k

* input device and switches as in the cell; S_B is off in phase 1
xm1 t g 0 0 sky130_fd_pr__nfet_01v8 w={wm} l={lm} ad={0.29*wm} as={0.29*wm} pd={2*(wm+0.29)} ps={2*(wm+0.29)}
xsa a vdd t 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb b 0 t 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ct t 0 2f

* transfer capacitors at code 3 (24 + 10 + 12 + 15 units) and the node loads
xca a b sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16
xcb b 0 sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=61
xpa a vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcia vdd a tl 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
itl tl 0 60u
ca a 0 2f
cb b 0 6f

* copy of M1 with its drain held, for the gate capacitance without node A's swing
vgc gc 0 dc 0.85 ac 0
vdc dc 0 0.7
xm1c dc gc 0 0 sky130_fd_pr__nfet_01v8 w={wm} l={lm} ad={0.29*wm} as={0.29*wm} pd={2*(wm+0.29)} ps={2*(wm+0.29)}

* probe source for the node-A capacitance, zero in DC
ia 0 a dc 0 ac 0

.control
set num_threads=1

* Every result is made here in the constants plot, so the later analyses can read it.
let target = 190e-6
let omega = 2 * 3.14159265 * 1e6
let widths = vector(7)
let lengths = vector(7)
let widths[0] = 5
let widths[1] = 10
let widths[2] = 20
let widths[3] = 40
let widths[4] = 20
let widths[5] = 20
let widths[6] = 40
let lengths = 0 * lengths + 0.5
let lengths[4] = 1
let lengths[5] = 2
let lengths[6] = 2
let width = 0
let length = 0
let vgate = 0
let current = 0
let cnode = 0
let cgate = 0
let admittance = 0
let ynode = 0
let inoise = 0
let slope = 0
let tphase1_fs = 0
let tinput_fs = 0
let drive_uw = 0
let index = 0
while index < 7
  let width = widths[index]
  let length = lengths[index]
  alterparam wm = $&width
  alterparam lm = $&length
  reset

  * gate voltage for the target current
  dc vgs 0.5 1.3 0.0005
  meas dc vg when i(vha)=-190e-6
  let vgate = vg
  alter vgs dc = $&vgate
  op
  let current = -i(vha)
  if abs(current - target) > 2e-6
    echo "width $&width: M1 current $&current is not at the target"
    quit 1
  end

  * node-A admittance and gate capacitance
  alter ia ac = 1
  ac lin 1 1e6 1e6
  let admittance = 1 / v(a)
  let cnode = imag(admittance) / omega
  let ynode = mag(admittance)
  alter ia ac = 0
  alter vgc dc = $&vgate
  alter vgc ac = 1
  ac lin 1 1e6 1e6
  let cgate = mag(i(vgc)) / omega
  alter vgc ac = 0

  * node-A noise at 1 MHz
  alter vgs ac = 1
  noise v(a) vgs lin 1 1e6 1e6
  alter vgs ac = 0
  let inoise = onoise_spectrum * ynode

  let slope = current / cnode
  let tphase1_fs = 1e15 * inoise / (omega * current)
  let tinput_fs = tphase1_fs / 5.354
  let drive_uw = 1e6 * cgate * vgate * corner_vdd * 50e6
  print width length vgate current cnode cgate inoise slope tphase1_fs tinput_fs drive_uw
  let index = index + 1
end
.endc
.end
