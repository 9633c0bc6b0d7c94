# snap-strobe strobe PLL

The strobe PLL is the clock source of the DDR PHY on our SKY130 memory-controller chip. It is an
integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 8 to 16, so it covers 400 to
800 MHz, and it gives four quadrature phases to the strobe path. A resettable low-noise time
amplifier (TA) sits between the divider and the phase-frequency detector. It multiplies the
detector gain by A, so the pump's noise and mismatch reach the input divided by A. Because the TA
gain sets the loop bandwidth here, it is a trimmed ratio of like devices.

Every analog block is a hand-written SPICE subcircuit on the kit's 1.8 V devices, MIM capacitors
and high-resistance poly, simulated in ngspice 45.

```
 ref_clk -->+-------------+ up/dn +-----+ vctrl +-----+      +-------------+ ck0..ck7 +-------+ clk_q0/90/180/270
            | pll_tadet   |------>| cp  |------>| lpf |----->| pll_vco     |--------->| phbuf |------------------>
   fb ----->| TA + PFD    |       +-----+       +-----+      | ring, bands |          +---+---+
   ^        +-------------+          ^ icp         ^ preset  +------^------+              | divtap
   |             ^ ta_gain, ta_en    |             |                | vreg                v
   |             |                   |             |            +---+----+          +-----------+
   +-------------+-------------------+-------------+------------+ pll_ldo|          | pll_div   |-- cnt_ck, cnt_lsb
        fb       |                                              +--------+          | TSPC 2/3  |
                 +-- pll_ctrl logic (not built yet)                                 +-----------+
                                                      pll_bias: unit currents and ladder taps to every block
```

## Results

Figures from the typical corner (tt, 1.80 V, 27 C) unless the row says otherwise. Each names the
bench that made it; all are from schematic transistors with estimated wire loads (no layout is
drawn yet). The full set over corners is in `build/signoff/pll/` after `make test`.

| figure | limit | value at tt | from |
|---|---|---|---|
| loop lock error, last ten reference cycles, N = 16, trimmed codes | at most 20 ps | 7.56 ps | `loop` bench, settling run (behavioural ring and divider), schematic |
| static phase error in the locked loop | at most 50 ps | 7.38 ps | `loop` bench, settling run (behavioural ring and divider), schematic |
| ring cycles per feedback period, whole transistor loop | 16 | 16 in all ten cycles | `loop` bench, check run, schematic |
| filter charge of the ten transistor cycles against A*Icp*dt | within 20% | **43.2%**, error +41.6 to -38.6 ps | `loop` bench, check run, schematic |
| power of the analog blocks at 800 MHz | at most 14 mW | 7.31 mW | `loop` bench, check run, schematic |
| output range over corners | 400 to 800 MHz | 245.7 to 937.6 MHz at the worst corners | `osc` bench, schematic |
| least band overlap over corners | at least 10% | 21.2% (ss) | `osc` bench, schematic |
| static phase error at the trim codes, mismatch seeds 2 to 8 and 16 | at most 50 ps | 35.5 ps (seed 16); seed 1 gives no figure | `detector` bench by `signoff sim`, schematic |
| reference spur over corners (stretch) | at most -35 dBc | -72.6 dBc (ff) | `detector` bench by `signoff sim`, schematic |

The loop figures are from one `signoff sim signoff/pll.toml loop --corner tt_1v80_27C` run of
this release's bench, with band 1, TA gain code 5 and pump code 15 from the trim rule, except that
the tuning run then settled each point for 3 ns instead of 6. The others are from the `signoff
run` of commit ca6fdc7, whose circuits are the ones released here. The whole transistor
loop takes 45 minutes of CPU for 0.9 us, so the `loop` bench runs the specification's two-run
form, described in the datasheet. The logic, the loop model, the layout and the flow are not built
yet, so lock time, bandwidth, jitter and the model's agreement are not measured.

The datasheet in `doc/datasheet.rst` gives every figure over corners with its run, and
`signoff/pending` lists every row of the specification that is not met or not built yet.

## Tools

The project needs ngspice 45, Python 3 with NumPy and pytest (`requirements.txt`), the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. `signoff run
signoff/pll.toml` runs every bench at the corners of the locked limits in
`signoff/pll.limits.toml` and judges every row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Commands

| command | what it does |
|---|---|
| `make loop` | sets up the Python packages and runs the `loop` bench at tt (tuning, trim, settling run and ten cycles of the whole transistor loop), printing its figures. The C++ loop model is not built yet, so the target says so, `model_agreement` stays unmeasured and `signoff sim` exits 1 |
| `bash .ci/run` | sets up everything and runs the tests exactly as CI does: the project's own tests, `signoff lock`, `signoff run` on every configuration, and the pending list |
| `make bench BENCH=osc CORNER=ss_1v71_125C` | one bench at one corner while designing |
| `make loop-behavioural REAL="cp lpf"` | the loop with the named blocks as transistors and the rest behavioural |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll_top.spice` that wires them |
| `benches/` | the bench scripts that `signoff` runs, and `behavioural/` bring-up models |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
