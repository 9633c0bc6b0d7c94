Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.
Figures are from schematic simulations at the corner named.

Divider (pll_div)
-----------------

Gate pins out of order
  Cause: the multi-input gate subcircuits listed their inputs first while the instances were written
  output first, so the operating point failed with a singular matrix.
  Fix: every gate subcircuit takes its output first, and every instance was checked against it.

Slow feedback edge
  Cause: the retiming flop held the inverse of fb, so fb rose through the precharged stage, the
  output stage and two inverters, 267 ps at tt against 250 ps.
  Fix: the flop holds fb itself on its own clock inverter; 158 ps at tt.

TSPC output dip
  Cause: a TSPC output node that should stay high dips to 0.85 to 0.98 V at a rising clock edge.
  Fix: every signal is taken from the buffered output, where the bump stays under 50 mV, and flops
  that clock the next cell hold the inverse so that clock never dips.

Clear lost to the keeper
  Cause: in the count flops the keeper's pull-down held the state node low against the minimum
  clear PMOS at ss and -40 C, so clear never took and the count was off by 8.
  Fix: the keeper's pull-down is in series with an NMOS driven by the inverted clear. The count
  error is 0 at every corner.

Divider transients on the default solver
  Cause: with the Sparse solver the divider took the supply delay deck's transient from 37 to
  143 CPU-seconds at tt, and the div bench's power deck took 57 CPU-seconds.
  Fix: KLU, which runs the supply delay transient in 25 CPU-seconds and the power deck in 47.

Charge pump and filter (pll_cp, pll_lpf)
----------------------------------------

No input range for a PMOS pair
  Cause: the pfet threshold in this model set is about 1 V, so PMOS or PMOS-loaded input pairs
  can't cover vctrl from 0.5 to 1.3 V at 1.71 V.
  Fix: folded-cascode buffers with an nfet_01v8_lvt input pair. The low-threshold device is used
  for input range here, not speed, which departs from the device rule and is listed as pending.

Dump node ran away
  Cause: the replica buffer's 5 uA tail could not absorb a one-sided pump current, and the dump
  node went to 1.72 V.
  Fix: a 15 uA tail and a 1 pF MIM capacitor on the dump node.

Slow preset start
  Cause: the preset bias took about 250 ns to start after pre_en, because 10 uA charged about 5 pF
  of long mirror gates.
  Fix: 0.5 um bias mirrors; the buffer starts in about 80 ns.

Preset overshoot
  Cause: the fold devices of the preset buffer starved while slewing, with the top current equal
  to the tail.
  Fix: top current 10% above the tail.

Tap kickback
  Cause: a 200 um input pair kicked the 60 to 120 kOhm ladder taps, and settling took 207 ns.
  Fix: a 40 um by 0.15 um pair and minimum tap switches; 86 ns at tt.

Long output mirrors
  Cause: output mirrors at L = 2 um gave 203 ns of settling at ss and a 4 mV kick at release for
  little gain.
  Fix: back to L = 1 um.

Tail in triode at ss
  Cause: the ss vlo of 0.557 V pushed the buffer tail into triode, and settling took 150 ns.
  Fix: a wider tail and an output mirror gain of 10; 109 ns at ss.

Pump mismatch over seeds
  Cause: small weak-inversion pump units gave up to 7.8% up/down mismatch over mismatch seeds.
  Fix: L = 4 um units; the worst of six seeds is 4.7%, still above the 3% budget and listed.

Replica buffer current doubled
  Cause: lengthening the pump mirrors doubled the replica buffer's current, because its mirrors
  stayed at L = 2 um on the same gate bias.
  Fix: the same length in the buffer.

Shared run folder
  Cause: two bench runs in one folder overwrote each other's files and showed a false 3% error.
  Fix: one folder a run, as the benches now make.

Ring oscillator and phase buffers (pll_vco, pll_phbuf)
------------------------------------------------------

Ring too slow on 1.4 V
  Cause: the pfet threshold is about 0.93 V at tt, so the first ring (3/1.5 um devices with series
  starving) ran at 360 MHz on 0.2 mA and its latch dominated.
  Fix: starving taken out of the main path, 40 um pfets against 6.5 um nfets, and the latch at
  about a sixth of the inverter.

Supply sensitivity of 1.6 to 1.8 /V
  Cause: a lightly starved ring on vreg has drive that goes as (vreg - |Vtp|) to a power, with only
  about 0.45 V of overdrive.
  Fix: the pull-downs share a node held by an nfet sink, biased from a beta multiplier on vreg, so
  the sink current sets the frequency. The ring now reads 0.39 /V at tt, still above the 0.3 /V
  budget, and is listed.

Tuning converter saturated
  Cause: the vctrl converter loaded by a pfet diode on vreg saturated above vctrl of about 0.8 V,
  because the diode takes about 1.1 V of the 1.4 V.
  Fix: the diode's gate is driven from its drain through an nfet follower.

Reference stuck at 0.3 uA
  Cause: the beta multiplier's start-up tied its two gate nodes together and its sense device was
  too weak, so the reference sat in a low-current state.
  Fix: the start-up pulls the pmos gate to vss through a long nfet, with a 4 um sense device.

Kick could not hold the ring
  Cause: kick devices of 1 to 6 um could not hold ck0 against the 30 to 40 um pull-ups, and the
  operating point stayed at p = n near mid-rail.
  Fix: kick opens the ring's pull-down path through a run switch, so only ck0 needs holding and
  ck4 goes high through its latch.

Slow recovery after kick
  Cause: over 2 pF of sink gates hung on the beta-multiplier node and took about 20 ns to recover
  from kick release.
  Fix: a separate sink-gate diode at four times the core current; start-up is 3.9 ns at tt.

Slow pole in the tuning path
  Cause: a 57 kOhm level-shift resistor with 1 pF of gate put a pole of about 57 ns between vctrl
  and frequency.
  Fix: the nfet follower replaced it.

Band unit too large
  Cause: a 14 fF band unit spread the bands from 207 to 1058 MHz, and too few edges fell in the
  lowest band's measuring window, so the bench failed.
  Fix: a 9.5 fF unit, and the bench takes four edges a cycle from the quadrature pairs.

Bench windows on the kick transient
  Cause: the first gain window caught the kick settling and the tail after the supply step, which
  read Kvco as -56 MHz/V.
  Fix: the first window starts after start-up, and each setting is read in its second window.

Pull-up limited at ss
  Cause: at ss and 125 C the pull-ups could not carry the sink current sized for tt, so Kvco/f
  fell to 0.065 /V and the band overlap went negative.
  Fix: smaller fixed sink and larger vctrl sink; the ss overlap is 20.9%.

Time-amplified detector (pll_tadet)
-----------------------------------

One net with two names
  Cause: net r1 named both a reference buffer output and the reset delay output, so the reference
  half never armed.
  Fix: the buffer nets were renamed.

Shared code-select lines
  Cause: code-select devices sat at the top of the legs on select lines shared by both halves, and
  the fast fall of the ramp node coupled into them, giving a gain of 9.6 instead of 12.
  Fix: each leg has its own arm gate, so an unselected leg stays off and isolated.

Integration scatter
  Cause: ngspice's default truncation tolerance with a 50 to 200 ps step ceiling scattered single
  outputs by tens of ps.
  Fix: trtol=1 with a 50 ps ceiling in the transfer bench.

Edge latched during reset
  Cause: the set-dominant edge latch half-latched on a reference edge during pfd_rst, so the first
  cycle after release was 30 to 60 ps off.
  Fix: the set pulse is gated by the reset line.

Ramp node not recharged
  Cause: after a 10 ns cycle the ramp node sat at 0 V and a 10 um precharge device did not bring
  it back within the reset pulse, so the next cycle was 40 to 50 ps off.
  Fix: a 20 um precharge device and a longer reset stretch.

Narrow-width effect in the legs
  Cause: the wide legs give about 11% more current per um than the 1 um unit leg, so the gains
  came out 8 to 18% high.
  Fix: leg widths fitted in simulation.

Late both-arrived line
  Cause: the both-arrived line ran six stages behind the late arm, 130 ps, which used up the
  linear range at the highest code.
  Fix: two stages fewer (73 ps) and a larger ramp capacitor.

Pulse ends on each half's recharge
  Cause: each output pulse ended on its own half's recharge, so the deeper-discharged early half
  ended later, adding about 3% false gain.
  Fix: both outputs are ended by the common reset line.

Rounded stimulus times
  Cause: PWL times printed with six significant digits rounded late skews by up to 5 ps; a unit
  test caught it.
  Fix: ten digits.

Bias and regulator (pll_bias, pll_ldo)
--------------------------------------

Second stable state in the reference
  Cause: a resistor across the core diode of a combined reference gave a second stable state, and
  the start-up never released.
  Fix: a plain beta multiplier.

Slow or overshooting bias start
  Cause: the start-up device injected into the diode node, so the core took 200 ns to start, and
  a stronger kick overshot the unit current to 17 to 37 uA.
  Fix: the start-up pulls the pmos gate to vss through a weak w=0.42, l=2 device.

Reference followed the resistor corner
  Cause: vref taken as a ladder tap followed the resistor corners by +-15%.
  Fix: a separate diode-plus-resistor branch for vref; the spread is -2.4% and +2.1%.

Dropout set by the bias
  Cause: W/L = 2 core pmos needed 1.42 V of gate drive, so the core cascode ran out of headroom
  below about 1.75 V and the dropout read 240 mV.
  Fix: W/L = 20 pmos; the dropout is 114 to 125 mV.

Mirror creep in long transients
  Cause: trap with the default reltol made mirror currents creep about 4% over 20 us with node
  voltages frozen.
  Fix: the ldo bench runs at reltol=1e-4. The startup bench keeps the default, because 1e-4 took
  over 15 minutes there.

No headroom for a pmos input pair
  Cause: with vref at 0.7 V and a pfet threshold near 1 V the tail sat in triode, and its ripple
  went straight to the pass current.
  Fix: a wide nmos pair in weak inversion with pmos loads.

vref too slow after the filter bypass
  Cause: a 10 pF filter capacitor charged by 10 uA took 0.7 us, and vreg came up at 1.13 V when
  the bypass opened.
  Fix: 3 pF.

Amplifier coupling into vref
  Cause: the input pair's drain coupled into the 2 MOhm vref node through its overlap capacitance.
  Fix: L = 0.5 um cascodes; the ripple on vref is now about -69 dB.

PSRR of 24 dB at 20 MHz
  Cause: the pass conductance and poor tracking of the pass gate, with 400 pF of output capacitor.
  Fix: 1.2 nF, a 1:50 mirror driver, a smaller driver gate and a narrow lag resistor.

Phase margin of 35 degrees at 0.3 mA
  Cause: the lag zero sat above the light-load crossover.
  Fix: a larger lag capacitor.

Loop gain read 10 degrees off
  Cause: the feedback divider was not flat because of the input pair's capacitance.
  Fix: a feed-forward capacitor sized to match, and the bench opens the loop at the divider top.

Bias ripple into the regulator
  Cause: supply ripple on the bias current cost about 2.5 dB of PSRR at 3 MHz.
  Fix: an RC filter on the tail gate, bypassed for 0.3 us after en rises.

Late regulator start
  Cause: without that bypass the tail filter delayed the start by 420 ns, and vreg overshot to
  1.49 V.
  Fix: the bypass; the overshoot is 1.6%.

Slow disable
  Cause: a w=1 discharge device left vreg at 0.54 V 5 us after en fell.
  Fix: w=8.

Tap capacitors slowed the preset
  Cause: 0.2 pF on each ladder tap slowed the recovery from the preset switch's charge, 174 ns at
  ss.
  Fix: 18 fF taps; 159 ns at ss.

Closed loop
-----------

Reference edge ahead of the first feedback edge
  Cause: the first loop bench released the detector on a reference edge while the divider's
  first edge comes N + 2 oscillator cycles after its release, so one reference edge reached the
  detector about 20 ns before any feedback edge. The pump ran for the whole 20 ns, vctrl jumped
  and the whole transistor loop took over 0.8 us to come back within 40 ps.
  Fix: the bench releases the detector just after the reference edge that precedes the one meant
  to meet the first feedback edge, as the sequencer releases it on a reference edge.

Whole transistor loop too slow for CI
  Cause: the whole transistor loop took 45 minutes of CPU for 0.9 us at tt, because every block
  switches at its own phase and the time step stays at a few ps.
  Fix: the loop bench runs the two-run form, a settling run with a fitted oscillator and divider
  around the transistor detector, pump, filter and bias, and ten reference cycles of the whole
  transistor loop started in lock. The whole loop stays a make target.

Phase buffers and their benches (pll_phbuf)
-------------------------------------------

Bands read while settling
  Cause: with a fixed 2 ns after each band step, band 23 read 1.41 deg against 0.08 deg when held
  8 ns, because a step that turns a bank bit off takes about one ring period to settle.
  Fix: each band is held 0.4 ns plus one period before it is read. Every band now reads within
  0.3 deg of the 8 ns hold at tt.

Window start rounded early
  Cause: the quad deck hands each window start to meas through a string of six digits, so a window
  could open up to 0.5 ps early, and the deck's own check voided seed 12 at band 15.
  Fix: the check allows 1 ps.

Buffer matching over its budget
  Cause: the first inverter, 2 um by 2 um at 0.15 um, sets the buffers' mismatch. Driven by one
  common edge, adjacent outputs differ by 3.9 ps rms over 10 seeds at tt, against 2 ps.
  Not fixed: a first inverter of 8 by 8 um gives 2.0 ps and one of 4 by 4 um 2.6 ps, but they
  slow the ring by 15% and about 7%. The quadrature row holds at 3.16 deg at its worst seed, so
  the sizes stay until the ring has range to spare.

Second buffer instance slowed KLU
  Cause: a second pll_phbuf held at its trip point for .noise made the supply delay transient
  four times slower with KLU (105 against 25 CPU-seconds at tt), even with its input at 0 V.
  Fix: the deck probes the clk_q0 chain itself through 1 TOhm, which drops to 1 Ohm after the
  transient.

Trip point sweeps on gmin stepping
  Cause: DC sweeps of the whole deck with the kick held fell back on gmin stepping at every point,
  and took minutes.
  Fix: the ring's supply is switched off and the trip point is found by twelve op runs of
  bisection with the default solver.

