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
                 +-- pll_ctrl logic: sequencer, band search, gain count, trim       +-----------+
                                                      pll_bias: unit currents and ladder taps to every block
```

## Results

Each figure names the bench that made it and whether it comes from the loop model or from
schematic transistors (the detector's layout is drawn, DRC clean and matched, and judged on its own in `signoff/tadet.toml`, but the loop benches still simulate its schematic). Worst over the tt, ss and
ff corners unless the row says otherwise. A figure in bold misses its limit and stands in
`signoff/pending`.

| figure | limit | value | from |
|---|---|---|---|
| lock time from reset, band search and trim included, worst of N = 8, 12, 16 | at most 20 us | 15.92 us (ff) | `model` bench, model |
| closed-loop bandwidth after trim, N = 8 to 16 | 2 to 4 MHz | 2.68 to 3.06 MHz | `model` bench, model |
| jitter peaking (stretch) | at most 1.5 dB | 1.05 dB (ff) | `model` bench, model |
| random jitter, 10 kHz to 25 MHz at 800 MHz | at most 12 ps | **22.1 ps** (ff), estimate | `model` bench, model |
| deterministic jitter, 20 mV on vdd, 1 to 20 MHz | at most 40 ps | 26.0 ps (ss), regulator path only | `model` bench, model |
| static phase error, worst of 30 mismatch seeds at tt | at most 50 ps | 41.4 ps | `detector` bench, schematic |
| quadrature spacing error, worst band and worst of 20 seeds at tt | at most 4 deg | 3.47 deg | `quad` bench, schematic |
| output range | 400 to 800 MHz | covered at every corner; the tightest ends are 356.0 MHz at ff and 842.2 MHz at ss | `osc` bench, schematic |
| a band picked at -40, 27 or 125 C and held at the others: least margin of N * 50 MHz inside vctrl 0.5 to 1.3 V | at least 0% | 1.34% (ff) | `temp_hold` bench, schematic |
| least band overlap | at least 10% | 60.7% (ss), read 2.5 ns after each band switch; 59.2% with each band held 40 ns | `osc` bench, schematic; the held figure from hand runs of its circuit at ss |
| reference spur (stretch) | at most -35 dBc | -74.5 dBc (ff) | `detector` bench, schematic |
| lock error of the transistor loop, last ten cycles after a 50 ps step | at most 20 ps | 16.8 ps (ff) | `loop` bench, schematic around a fitted oscillator |
| step response of the model against the transistor loop | within 20% | 16.1% (ff) | `loop` bench, model and schematic |
| power of the analog blocks in the locked loop at 800 MHz, tt | at most 14 mW | 8.10 mW | `loop` bench, schematic |
| logic bench, cases and failed checks | at least 10, none | 19 cases, 0 failed | `logic` bench |
| routed logic: violations, worst slack at slow and at fast | none, at least 0 ns | 0, 0.216 ns, 0.100 ns | `flow` bench, routed layout |
| drawn detector's static phase error without the pump, worst of 30 seeds at tt (with the pump at the trim's codes it misses 50 ps as well) | at most 50 ps | **70.6 ps** | `tadet` bench of `signoff/tadet.toml`, extracted layout |

Every figure in the table comes from one clean-clone `.ci/run` (`signoff run signoff/pll.toml`)
of commit fcd11d1, and the drawn detector's row from `signoff run signoff/tadet.toml` in the same run. The loop's
detector is the charge-transfer TA simulated as a schematic, whose drawing is judged on its own in
`signoff/tadet.toml` (DRC clean, matched, and its static phase error row pending). The datasheet in `doc/datasheet.rst` gives every figure over corners with its run, and
`signoff/pending` lists every row of the specification that is not met or not built yet.

## Tools

The project needs ngspice 45, Verilator, Icarus Verilog, Yosys, g++, Python 3 with NumPy and pytest (`requirements.txt`), the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. `signoff run
signoff/pll.toml` runs every bench at the corners of the locked limits in
`signoff/pll.limits.toml` and judges every row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Commands

| command | what it does |
|---|---|
| `make loop` | sets up the Python packages, builds the loop model and runs the `loop` bench at tt (tuning, trim, settling run, ten cycles of the whole transistor loop, and the model's response to the same 50 ps step), printing its figures and judging its rows. It exits non-zero while a row misses, which loop_correction and loop_charge do at tt in this release (`signoff/pending`) |
| `bash .ci/run` | sets up everything and runs the tests exactly as CI does: the project's own tests, `signoff lock`, `signoff run` on every configuration, and the pending list |
| `make bench BENCH=osc CORNER=ss_1v71_125C` | one bench at one corner while designing |
| `make loop-behavioural REAL="cp lpf"` | the loop with the named blocks as transistors and the rest behavioural |
| `make rtl` | lints `pll_ctrl` in Verilator and synthesises it with Yosys on sky130_fd_sc_hd |
| `make model`, `make model-test` | builds the C++ loop model around the Verilated logic, and runs its tests |
| `make logic-bench` | the Icarus reset test and the self-checking logic bench closed around the model |
| `make -j4 temp-hold-supplies` | the `temp_hold` bench at the other end of each corner's supply (tt at 1.71 and 1.89 V, ss at 1.89 V, ff at 1.71 V), outside CI |
| `make -j8 crossings` | each block's shortest bench at the four crossings of `benches/crossings.toml`, outside CI |
| `make area` | the area estimate of every block from the netlists |
| `python3 doc/plots.py SPEC` | redraws the datasheet's plots from a CI run's `build/signoff/pll/spec` folder, after `make model` and `python3 -m pip install matplotlib`; CI does not run it |
| `make signoff-tadet` | draws the detector with `layout/pll_tadet.py` and runs its analog configuration (DRC, LVS, extraction) |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll_top.spice` that wires them |
| `rtl/`, `tb/` | the control logic `pll_ctrl` and its benches |
| `model/` | the C++ loop model and its tests |
| `benches/` | the bench scripts that `signoff` runs, and `behavioural/` bring-up models |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, registers, loop model, area, crossings, design review and design failures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
