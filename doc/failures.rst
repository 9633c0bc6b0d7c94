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

Pump charge moved with vctrl
  Cause: the steering gates were regular-threshold transmission gates, and near vctrl = 0.9 V
  neither half was strongly on. The up node then sat 0.24 V above vctrl and the down node 0.17 V
  below it, so the two sides switched unequally, and pu carried twice the drain junctions of pdn.
  Driven by the detector at zero skew, the pump's net charge per cycle was -0.03, +0.80 and
  -0.44 fC at vctrl 0.5, 0.9 and 1.3 V (tt, ta_gain 2, icp 13), 17 ps of spread at the input.
  Fix: low-threshold nmos halves of the same width as the pmos, and an off copy of the other
  node's cascode drains on pu and pdn. The charge is now -0.13, -0.16 and -0.20 fC, 1 ps of spread.
  Wider switches alone (0.85 fC of spread) and the node copies alone (0.89 fC) were not enough.

Pump bias slow after a code change
  Cause: a code bit that turns on pulls its cascode gates from the rail to vbpc, an 80 kOhm node,
  which then took over 100 ns to recover; a bench that changed the codes 10 ns ahead of the first
  edge read 4 fC too much in the first cycle.
  Fix: the detector bench sets the trim codes before a fresh operating point. The logic sets the
  codes long before release.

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

Fast supply step read twice the settled sensitivity
  Cause: the ring's bias node pb and the shared pull-down node vgnd were decoupled to vss, so they
  lagged a vreg step by 4 to 5 ns, and for that time the sink current and the pull-down drive both
  rose. The first 2 ns after a 25 mV step read 1.08 /V against 0.39 /V settled (tt, ring on a bench
  supply, hand run).
  Fix: 10 pF of MIM from pb to vreg, and the vgnd capacitor (now 4 pF) returned to vreg. The first
  3 ns after the step read 0.43 /V against 0.37 /V settled (osc deck, tt). The settled figure still
  misses 0.3 /V; see the pending list.

Supply sensitivity left in the ring itself
  Cause: with pb and vgnd decoupled the settled figure stayed at 0.38 /V at tt and 0.60 /V at ss.
  Hand runs with the sink's gate held by a large capacitor read 0.14 /V at tt and 0.52 /V at ss,
  so at ss most of it is the ring's pull-ups, which have about 0.4 V of overdrive on 1.4 V.
  Longer core devices cut the reference's own vreg dependence by a fifth at most, a pfet cascode
  referred to vreg has no headroom, and an nfet from the sink gate to vss driven by vreg cancelled
  the bias part at tt and ff but only a fifth of it at ss.
  Fix: none yet; the row is listed as missed after three attempts.

Decoupled mirror gate slowed the tuning path
  Cause: a 0.8 pF capacitor from the vctrl mirror's gate vg to vreg, added with the others, loaded
  the follower that drives vg, and the band table read lower frequencies at vctrl 1.3 V than at
  0.5 V.
  Fix: removed. vg carries only the vctrl share of the sink current and needs no decoupling.

Band windows inside the tuning settling
  Cause: the first plain osc deck switched vctrl between 0.5 and 1.3 V inside each band's slot,
  and the tuning path takes about 5 ns to settle to 1%, so the spans read short.
  Fix: the deck sweeps all 32 bands at 0.5 V and then again at 1.3 V, so only the band switch
  settles within a slot, and it reads a half period. The slots are now 7.5 ns (see the slowest
  band below).

Ring current follows the resistor corner
  Cause: the fixed share of the sink current came from a beta multiplier on res_high_po, whose
  current goes as 1/R squared, and the vctrl share from a resistor-degenerated converter. At the
  crossings with low R the slowest band stayed above 400 MHz (438.0 MHz at ff 1.71 V 125 C) and
  the ring drew up to 3.57 mW, and with high R at ff 1.89 V -40 C the fastest band reached only
  785.9 MHz (osc deck, doc/crossings.rst).
  Fix: in part. The fixed share is now a diode voltage over res_high_po, which goes as 1/R, and it
  no longer adds the beta multiplier's temperature slope to the corner's. Range and overlap hold
  at every crossing, while the ring draws 3.33 mW at ss 1.71 V 125 C with low R and C.

Band lost when the die warms
  Cause: the fixed share of the sink current came from the beta multiplier on vreg, whose current
  rises by a quarter from 27 to 125 C. At a fixed band and vctrl the ring ran about half faster at
  125 C than at -40 C, against a band's tuning range of about 17%, so a band picked at one
  temperature missed N*50 MHz at another inside vctrl 0.5 to 1.3 V (temp_hold bench: -47.0% at
  tt, -46.5% at ss, -41.3% at ff). Every other bench picks its codes at the temperature where it
  runs, and the corners pair slow with hot and fast with cold, so nothing held a calibration while
  the temperature moved.
  Fix: the fixed share is a diode voltage held across a res_high_po pair by a small amplifier. The
  diode runs at half its zero-temperature density, so the share falls a little when hot and offsets
  the swing the ring loses as vgnd rises (0.27 to 0.31 V at tt from -40 to 125 C). With an ideal
  constant sink current the ring itself stays within 2% over temperature at band 2.

Tuning converter floor when hot
  Cause: the 4 um level-shift follower's vgs of about 0.86 V set the least vsg of the converter's
  mirror. At 125 C the pfet threshold is lower, so xmpm sourced about 15 uA with xmvi off and the
  vctrl share never fell below about 140 uA (15 uA at 27 C, band 2, vctrl 0.5 V, tt).
  Fix: a 40 um follower, whose vgs stays below the pfet threshold.

Reference amplifier loop
  Cause: the first amplifier drove the output pfets through an nfet follower for headroom, and the
  follower's body effect passed a fifth of each vreg step to the pfets' vsg, which moved the fixed
  share by 2% after the ring's start. A Miller capacitor to the resistor's top passed vreg steps
  straight through. A 14 uA tail with 0.8 pF oscillated, because xmo's transconductance times the
  resistor adds a gain of about 20 inside the loop. The 3.5 uA tail then slewed xo down by 1 V in
  about 1.5 us, so the ring had no fixed share at the end of POWERUP in the startup bench.
  Fix: both inputs taken at nine tenths of the diode and of the resistor, which gives the pair's
  tail 0.13 V at ss and -40 C with xo driving the pfets directly, 3.2 pF from xo to vreg (66 to
  75 degrees of phase margin), and a weak start-up device that pulls xo down until the resistor's
  top is up.

Slowest band outside its osc slot
  Cause: with the ring no longer fast when hot, band 31 reads about 210 MHz at ss, so the two
  crossings taken from 2.5 ns after its switch ran past the 6.5 ns slot into the step to 1.3 V.
  Band 31 at 0.5 V read 242 MHz, above band 30, and the deck counted a reversal.
  Fix: 7.5 ns slots.

Fixed benches stopped bracketing 800 MHz
  Cause: with the ring no longer slow when cold, N = 16 at ff needs band 7 at vmid, while the loop
  bench tuned bands 0 to 6 only and the detector bench held band 2, which its comment said reaches
  800 MHz at every corner. The loop bench stopped at ff, and the detector's trim at ff found no
  lock point in band 2.
  Fix: the loop bench tunes bands 0 to 8, and the detector bench steps the band from 2 at vmid
  until the ring crosses 800 MHz and keeps the nearer of the pair, as pll_ctrl does. Its nominal
  tt codes, which the mismatch seeds run, are now ta_gain 5 and icp 6 in band 3.

Quadrature seed over 4 degrees
  Cause: with the faster fixed share band 0 runs at about 956 MHz at tt, and the phase buffers'
  2 um first inverters turned the worst of the 20 quad seeds into 4.16 deg there (sample 18), above
  the 4 deg row.
  Fix: 4 um first inverters, 3.47 deg at the same seed; the ring's extra load is made up by a
  fixed share 7% larger.

Phase noise attempt 2 held back
  Cause: a ring with the kick inverter and band keepers on vreg, the sink mirror at L = 1 um with
  four times the area, the beta multiplier at twice its length and a 500 kOhm, 10 pF low pass on
  the sink reference read L(1 MHz) of -88.5, -91.1 and -88.3 dBc/Hz at tt, ss and ff (ring_noise,
  estimate), against -77 for this ring. It also cut Kvco at ss from 98 to 63 MHz/V, so bands 1 and 2
  overlap by only 9.6% at ss with each band held 90 ns (hand run), below the 10% of band_overlap.
  At quad mismatch seed 18 (tt) its operating point with kick high left ck4 at 0.57 V, and the
  ring never started (signoff sim quad, twice). Its osc deck also showed that a band plate whose
  switch opens charges through its keeper for tens of ns, so a deck that reads a band within a few
  ns of the switch reads it up to 1.5% fast.
  Fix: none yet. The ring stays at attempt 1 until the kick forces both halves of the ring, and the
  vctrl share or the band unit restores the overlap at ss.

Phase noise attempt 3 held back
  Cause: attempt 3 keeps attempt 2's sink, holds ck4 high with an 8 um pfet from vreg while kick
  is high (beside the nfet that holds ck0 low), and cuts the band unit by 15%. Every quad seed
  then starts (worst 3.05 deg at seed 17), and the osc deck reads a band overlap of 61.7, 25.6
  and 69.6% at tt, ss and ff. The ring_noise deck, which had read Kvco while the ring still
  settled from the kick, now reads it 15 ns after each change and gives L(1 MHz) of -87.6, -87.1
  and -86.4 dBc/Hz (estimate), so attempt 2's -88.5 to -91.1 were optimistic. The model reads
  random jitter of 11.40, 11.20 and 12.81 ps at tt, ss and ff (estimate), against 30.8 to 37.4
  with this ring. But at ss the model's bandwidth at N = 15 reads 4.11 MHz against 4 MHz: its
  tuning deck reads band 3 at vctrl 0.5 V at 737.0 MHz where the osc deck reads 733.0, which bends
  the gain the trim fits near the lock point at 0.744 V. At tt the trim picks TA code 4 and pump
  code 7 and the check run's error falls only from +52.6 to +22.7 ps, with charges up to 22.5%
  below A*Icp*dt (signoff sim of the osc, quad, startup, ring_noise, model and loop benches on that
  ring, schematic, hand runs on a machine loaded by other work).
  Fix: none yet. The ring stays at attempt 1, because bandwidth_high, which this release meets,
  would miss at ss. The sink and bias noise through Kvco (-88.5 dBc/Hz at tt, mostly channel
  thermal noise of the sink and vctrl mirrors) sets the figure, while the ring's own nodes give
  -95.1, so the row needs longer core devices and a sink of lower transconductance, which the
  0.25 V left at the sink's drain does not allow.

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

Detector bench at hand-picked codes
  Cause: the first bench measured static phase error at ta_gain 3 and icp 12 under a comment that
  named the loop's codes 2 and 9, and it ran 90 transients a corner.
  Fix: the bench runs three rings at vlo, vmid and vhi, applies the trim rule and only then runs
  the detector at the codes it picked, with three pumps at three vctrl points on one transient.

Operating point lost with the detector released
  Cause: with pfd_rst low at the operating point the reset loop has no unique state, and gmin and
  source stepping all failed, which cost over 100 s a run.
  Fix: the decks hold the detector in reset at the operating point and release it at 1 ns.

Device bypass gave a false operating point
  Cause: .options bypass=1 cut the transient by a third, but the operating point came out with the
  bias core off and vlo at 0.82 V.
  Fix: no bypass.

Three rings bent the gain fit
  Cause: to save time the bench first ran three rings at once, one at each tap. Under mismatch
  the rings differ by a few percent, which bent the parabola: at seed 1 the fitted gain read
  270 MHz/V against 175 nominal, and the trim picked icp 8 for 13.
  Fix: one ring stepped through the three taps, 12 ns a tap, as the trim measures it.

No ring edge at mismatch seed 1
  Cause: at seed 1 the phase buffer output of the bench's ring never crossed half supply in the
  37 ns after kick, so the bench found no counts and stopped. Seeds 2 to 8 start normally.
  Fix: none yet; the bench fails that run rather than guessing codes, and the start at that seed
  is listed for the ring.

Charge-transfer time amplifier (pll_tadet)
------------------------------------------

Code change read as an edge
  Cause: nodes A and B were precharged only in reset, so a gain code that changed between edges
  pulled node B down through the newly grounded segment and both comparators fired, giving an
  extra pulse pair at 121 ns in the first transfer run at tt.
  Fix: the precharge devices are held on whenever the channel is not armed.

Comparator output drooped before the crossing
  Cause: the first comparator had a diode-connected pfet load. With the pfet threshold near 1 V
  the node-A device sat in triode at idle, the tail was shared with the threshold side, and the
  output fell 0.6 V before node A reached the threshold, so the gain at code 0 read 1.1.
  Fix: the node-A device drains to vdd, the output device has a fixed pfet load, and the tail is
  switched on only while the channel is armed.

Bias hold drifting over cycles
  Cause: the M1 gate hold capacitor was refreshed only during reset, through a 1 um switch. Each
  edge took about 50 mV from it, the refresh did not give it back, and the M1 current fell cycle
  by cycle. The first sweep cycles read 20% low at tt, and at ss the code-7 reset reached 17 ns
  and the next edge was lost.
  Fix: the hold is refreshed whenever the channel is idle, through a 2 um switch with a half-size
  dummy on vbn that takes back its charge when it opens.

Phase 2 before the late current settled
  Cause: t idles about 0.8 V above its working voltage, and M1 must discharge it before node A
  moves. With the phase switch one long inverter earlier, the late channel had no phase 1 at all
  and the gain at code 0 fell to 1.5 at tt.
  Fix: the phase switch waits for the late channel, see the next entry.

Phase-1 window narrow over corners
  Cause: the phase switch came from a logic delay while the ramp follows C/I, so the phase-1 time
  that suited tt left ff with the early channel crossing in phase 1, and ff compressed the
  transfer at 100 ps by up to 13%.
  Fix: the wait is a starved stage whose sink mirrors M1 into a MIM load, so it scales with C/I
  like the ramp. ff now departs from the line by 8.8% at most.

Long reset at the high codes
  Cause: s1 falls by a factor of 1.37 from code 0 to code 7, so with one phase-1 time for all codes
  the late channel at code 7 started phase 2 about 0.4 V above the threshold and took 2.9 ns at
  s2. The pulses ended 5.4 ns after the later edge at tt and 8.5 ns at ss.
  Fix: code-selected MIM units on the starved stage stretch phase 1 at the higher codes, and the
  M1 current was raised from 140 to 200 uA. The code-7 pulses now end 3.3 ns after the later
  edge at tt and 2.3 ns at ff.
  Not fixed at ss: there they end 5.6 ns after it, and the channels re-arm at 6.8 ns, because
  the comparator is slowest at ss where its input slope at code 7 is lowest.

Starved stage kicked the comparator bias
  Cause: the starved stage's sink first hung on the comparator tail line, which it pulled down by
  50 mV at each phase switch, slowing both comparators at ss.
  Fix: the sink hangs on vbn, which only refreshes the holds while a channel is idle.

Gains low at ss
  Cause: the early channel's lead is its current at the phase switch times the skew, and at ss
  the 4 um pass device left M1's gate 10% short of its final value there, so every gain read 7 to
  12% low.
  Fix: a 10 um pass device; the ss gains read within 3% of the contract.

Reset held by the comparator recovery
  Cause: the reset ends only when both comparator outputs have cleared, and a 0.42 um pull-up
  on the comparator output and a 0.42 um pull-down in its inverter held reset for 1.5 ns at tt
  even with the stretch loads removed.
  Fix: a 2 um pull-up and an inverter of twice the width; the channels re-arm 4.3 ns after the
  later edge at tt.

Adjacent-code steps over 1.22
  Cause: the gains scatter by about 1.5% from code to code in a pattern that repeats at every
  corner, which the integer unit counts can't follow, and the contract step of 1.213 leaves
  0.6% against the 1.22 bound.
  Not fixed: the worst step is 1.238 at tt, 1.222 at ss and 1.228 at ff. The scatter moves with
  the phase-1 stretch, so the stretch units and the node-B units need fitting together. The second
  pass refit the node-B units, see "Steps over 1.22 after the threshold change".

Offset spread over mismatch seeds
  Cause: ten mismatch seeds at tt (codes 0, 3 and 7, skews of -50, 0 and 50 ps) give offsets of
  6.0 ps rms and 13.6 ps at the worst seed, against 6 ps budgeted for the TA. The part common to
  the three codes is 6.0 ps rms and the difference between codes 7 and 0 only 3.1 ps rms, so most
  of it is delay mismatch ahead of the ramp, in the input buffers, edge capture and arm drivers
  kept from the first cut at 1 to 2 um, rather than the comparator or M1's current.
  Not fixed: those paths need sizing for matching, and M1 a longer channel, as for the noise.

Phase lines at 0.8 vdd
  Cause: driving the switch gates to 0.8 vdd was meant to keep t near its working voltage, but at
  150 uA the 2 um switch needs about 1.07 V of vgs with its body effect, so t worked at 0.35 V
  and idled 0.8 V above it as before.
  Fix: the phase lines stay at vdd.

Input noise set by length, not width
  Cause: at 1 MHz the node-A noise is flicker noise of M1, which in this kit's model depends on
  the current and the length but not the width. At 190 uA and L = 0.5 um the widths of 5 to 40
  um all give 4.1 to 4.5 fs/sqrt(Hz) by the ta_noise_sweep deck, and L = 2 um gives 1.6.
  Not fixed: M1 stays at 10 by 0.5 um. A 2 um length needs four times the gate charge, a larger
  hold capacitor and a new phase-1 fit over corners.

Early channel crossing in phase 1 at ff
  Cause: in the tadet deck the ff transfer fell below the +-50 ps line by 7 to 10% at both +-100
  ps, at every code. A transient of code 0 at ff showed the early channel's node A at 1.169 V at
  the phase switch against vthr at 1.173 V, with the trip about 50 mV above vthr, so its
  comparator had fired before phase 2. The late channel was 0.40 V above vthr there, and a
  100 ps lead takes 0.42 V in phase 1 at ff, against 0.19 V at ss, where M1 settles slowly.
  Fix: vthr at 0.59 vdd (0.41 vdd below vdd, xrt1 57 to 65 um). Pass 1 of the deck at ff gives
  6.0% with this alone, 4.95% with vthr at 0.57 vdd (l=71); the lower one was dropped for the
  ss reset, see below.

Code-0 gain spread over corners
  Cause: at ss the 10 um gate pass device has only about 0.85 V of vgs. In a code-0 transient
  at ss the late channel's gate rose from 0.67 to 0.87 V and its current from 26 to 158 uA over
  the 200 ps before the phase switch, so code 0, which has the shortest phase 1, read 2.88 at ss
  against 3.18 at ff. The step from code 0 to 1 was then 1.247 at ss and 1.185 at ff,
  and no unit counts could meet 1.22 at ss without taking code 0 past 6% of the contract at ff
  (the best fit over the three corners gave 1.222 at 6.0%).
  Fix: a 20 um pass device. With vthr at 0.57 vdd it moves the ss code-0 gain from 3.007 to
  3.072 in pass 1 of the deck, and with vthr at 0.59 vdd pass 1 gives code-0 gains of 3.106 at
  tt, 3.108 at ss and 3.153 at ff, and 4.64, 6.86 and 4.20% off the line.
  Seen but left: ph1 falls about 30 ps (ff) to 40 ps (ss) before ph2 rises, and in that gap t
  falls to 0.12 V at ss and M1's current dips to 83 uA; both channels see the same gap.

M1 current raised
  Cause: tried for the ss reset, xrb 28 to 22 um, about 27% more current, with vthr at 0.59 vdd
  and the 20 um pass device.
  Result: pass 1 of the deck gives a 6.10 ns reset at ss against 6.61, and 7.87% off the line at
  ff against 4.20%, because the gate delays in the phase-2 timing stage do not scale with the
  current. Not kept.

Steps over 1.22 after the threshold change
  Cause: the lower threshold and the wider pass device moved the gains, and with the old node-B
  units pass 1 of the deck gave worst steps of 1.222 at tt, 1.221 at ss and 1.230 at ff.
  Fix: the units were fitted to the measured gains at the three corners by a minimax search over
  whole units, one unit moving a gain by about 0.0635. The first fit (base 23, segments 10, 12,
  14, 17, 20, 24, 32) was predicted at 1.2193 and the deck gave 1.2165, 1.2185 and 1.2228 at tt,
  ss and ff. The second, fitted to those gains (base 24, segments 9, 12, 14, 17, 19, 25, 31),
  gives 1.2148, 1.2139 and 1.2126, with linearity 4.03, 4.94 and 4.42%, contract 3.71, 4.34 and
  4.38%, and large-signal ratios 1.041, 1.061 and 1.027. The stretch units were left as they were.

Reset at ss longer with the lower threshold
  Cause: pass 1 of the deck gives 5.57 ns at ss with vthr at 0.62 vdd, 6.61 ns at 0.59 vdd with
  the 20 um pass device and 7.70 ns at 0.57 vdd, where the 20 um device moved it by 0.02 ns. A
  code-7 transient at ss shows M1 saturated at 157 to 160 uA through phase 2 at both thresholds,
  while the comparator's tail node follows node A down to 0.1 to 0.2 V and leaves the tail device
  in triode. Its output then falls over about 5 ns, and the output inverter trips with node A
  about 125 mV below vthr at 0.62 vdd and about 195 mV below it at 0.59 vdd, so the lower
  threshold costs more in the comparator than in the ramp.
  Tried: the comparator tail at 16 um in place of 8 (twice the current). The deck gives 5.41 ns
  at ss and 3.12 ns at tt, but the stronger tail moves the trip toward vdd, so at ff the transfer
  departs from the line by 13.6% and the contract by 7.2%, and the steps read 1.224 at tt and
  1.227 at ss. Not kept.
  Tried: the 16 um tail with the pfet load doubled to 2.2 um, to keep the trip where it was. At
  tt and ss the comparators never fired in the deck (34 and 12 sign errors, the reset window run
  out), and at ff every gain rose, code 0 to 3.40, 13% over the contract. Not kept.
  Not fixed: 6.87 ns at ss. The comparator needs its tail kept in saturation at a low input level
  without moving its trip, which the sizes alone did not give here.

Gain steps read past 1.22 at the default charge tolerance
  Cause: with the wire-load estimates gone from the schematic and a segment of 11 units, the
  tadet deck read steps of 1.224, 1.231 and 1.223 at tt, ss and ff, and a refit that a linear
  model of the gains put at 1.2155 read the same. A small change elsewhere in the netlist moved
  single code gains by up to 1.3% (code 2 at ss read 4.34, where its neighbours put it near 4.39).
  The same deck with chgtol=3e-15, as the drawn detector's deck already runs, read 1.212, 1.215
  and 1.212 on the refitted counts (``signoff sim`` at each corner on a copy of the deck).
  Fix: the tadet deck runs at chgtol=3e-15, about 11% more CPU, and the segments are 10, 12, 15,
  16, 21, 24 and 30 units.

Hold capacitor short of vbn at the cold slow crossing
  Cause: at ss, 1.71 V and -40 C with high R and C the tadet deck reads a gain error of 26.3%,
  linearity of 101.6% and 7 wrong signs (``make crossing-tadet-ss_1v71_m40C``). A copy of that run's
  deck that also wrote the gate of M1, its hold capacitor and vbn shows the nfet refresh device
  ``xrf``, gate at vdd, leaving the hold capacitor at 0.90 V against vbn at 0.95 V after the first
  comparisons and at 0.81 V by the code-7 block. M1 then draws about 52 uA, the code-7 ramp
  crosses the threshold 15.8 ns after the edge, and the high codes' comparisons run into the
  bench's control changes and the next cycle. The phase-1 stage mirrors vbn, not the hold
  capacitor, so at code 7 phase 1 ends before node A has fallen 0.1 V.
  Not fixed: the refresh needs a path that passes vbn at cold ss, such as a transmission gate, and
  phase 1 then needs fitting again over corners.

Detector noise deck on the first-cut leg
  Cause: benches/det_noise.sp copied the first-cut TA's slow leg (pll_tadet_leg), which the
  charge-transfer TA no longer has, so the deck stopped and took the model bench with it at tt.
  Fix: the deck copies the TA's input device at its own bias, with the phase lengths, gain and
  pump current measured in the same run.

Input device copied at the phase switch
  Cause: the copy's gate and drain were first read when ph2 rose, where the tail node has already
  collapsed to 0.09 to 0.19 V, so the copy ran at 30 to 100 uA in triode against about 200 uA.
  Fix: the bias is read 50 ps before ph1 falls, which gives 218 uA and a drain near 0.57 V at tt.

Bypassed detector voided the noise deck
  Cause: with ta_en = 0 the PFD resets on the edge latches before either comparator fires, so
  the measure of phase 2 found no crossing and the figures that rest on it failed.
  Fix: with ta_enable = 0 the deck skips the phase measures and leaves the TA term out.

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

Output capacitor area
  Cause: the 1.2 nF MIM output capacitor took 0.60 mm2, several times the rest of the PLL.
  Fix: 340 nfet gate units of 20 by 20 um (1.06 nF) with two 270 by 270 um MIM tiles over them
  (0.29 nF), 0.15 mm2 in all.

Phase margin lost with the gate capacitor alone
  Cause: 0.99 nF of nfet gates alone moved the output pole up, and the margin at 3 mA fell to
  42.5 deg at tt. A shorter lag resistor restored 53.6 deg but cost 1.5 dB of PSRR at 3 MHz.
  Fix: the MIM tiles over the gate array, which bring back the capacitance without area.

Dropout sweep solved every point from scratch
  Cause: under the run's ``ngbehavior=hsa`` each point of the regulator's DC supply sweep took
  about as many Newton iterations as a whole operating point (about 450, against 11 without that
  setting), so the 301 points from 1.80 to 1.20 V took most of the bench's 101 CPU-seconds at tt.
  Fix: the bench solves the corner's supply once and sweeps 2 mV steps from 1.66 to 1.40 V only,
  where the knee can lie, and fails when vreg has already fallen at 1.66 V. The dropout reads
  120.593 mV at tt either way, and the bench takes 38 CPU-seconds.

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

Check run not started in lock
  Cause: the check run released ``kick`` 10 to 30 ns before the ten cycles, so the ring still
  crept with its regulator, and its vctrl came from a tuning run of the ring alone with a 4 fF
  stand-in for the divider. Its phase error ran from +48 ps to -84 ps at tt and -292 ps at ff,
  while the check judged only the sign of each correction, so a pump at a fifth of its current
  still passed.
  Fix: a tuning run of the same ``pll_top`` deck holds vctrl at the estimate, 20 mV above it and
  at the secant's lock voltage, and writes its end state with ``wrnodev``. The check run loads that
  state with vctrl and the C1 node at the secant's lock voltage, and judges each cycle's filter
  charge against A*Icp*(error - static error) within 20%, with A, Icp and C1 from the bench's
  own short runs at the trimmed codes. The regulator is still not settled at that start (below).

Lock voltage from the ring alone
  Cause: the three ladder taps of the ring alone put 800 MHz at 0.707 V with 83 MHz/V at tt,
  but ``pll_top`` ran at 796.6 MHz there and at 804.2 MHz 37 mV higher, about 200 MHz/V. The
  first check run from that estimate started 120 ps off and ran to -198 ps.
  Fix: the lock voltage and the fitted oscillator's gain come from two points of the
  ``pll_top`` run; the taps of the ring alone serve the band search and the trim's count.

Behavioural oscillator at the ring's rate
  Cause: a ``d_osc`` at 800 MHz feeding a divide-by-16 queued a breakpoint at every ring edge,
  and the settling run had spent 11 CPU-minutes before it was stopped.
  Fix: one ``d_osc`` at the feedback rate with a 1/16 duty, which has the same phase, and a
  1 ns step limit, since no transistor ring runs there.

Settling run started off lock
  Cause: the fitted oscillator's lock voltage came from the count parabola while ``d_osc``
  interpolates its points linearly, and the first feedback edge was predicted without the
  bridge's 30 ps. The error swung from +30 ps to -56 ps and was still -38 ps at 0.4 us.
  Fix: the lock voltage is read from the same line that ``d_osc`` is given, and the bridge delay
  is counted, so the run starts within 0.1 ps.

Tuning points read before the ring settled
  Cause: the tuning run of the ring alone gave each tap 3 ns to settle after a step of vctrl or
  band, while the ring's frequency lags such a step by about 5 ns. The lower taps read high, the
  counted gain near lock came out at 83 MHz/V against 212 MHz/V in ``pll_top``, and the trim
  rule picked TA gain code 5 and pump code 15 at tt, about 2.6 times the loop gain it aims at.
  Fix: 6 ns of settling a point, with the taps stepped up and down in turn so that no step spans
  the whole range. The tt figures in the datasheet are from the 3 ns run; at ss, with 6 ns, the
  counted gain (100 MHz/V) is still 1.5 times below the ``pll_top`` secant (151 MHz/V).

Regulator still recovering in the check run
  Cause: the ``pll_top`` tuning run lasts 72 ns from ``kick``, and vreg is still 2 to 3 mV low
  and rising 0.03 mV/ns at its end, so the ring speeds up by about 2 MHz/us through the check
  run. At tt the error ran from +41.6 ps to -38.6 ps and stayed there with -6 fC a cycle, and
  at ss from +35.3 ps to -232.3 ps. The check failed at both: charge error 43.2% and 29.4%,
  error not shrinking.
  Fix: the tuning run of the ring alone also reads the ring's mean current from vreg, and an
  operating point of bias, regulator, pump and filter with the ring replaced by that current
  at the estimated lock voltage sets the regulator's nodes as .ic at the start of the ``pll_top``
  run (2 CPU-seconds). vreg now moves 0.17 mV over the last 32 ns of that run at tt, and the ten
  cycles of the check run fall steadily from +48.9 ps to +2.1 ps at tt and from +47.5 ps to
  -4.0 ps at ss (loop bench, signoff sim at each corner, schematic).

Model comparison missing voided the loop figures
  Cause: the loop bench raised an error when the model was built but its parameter file was not
  written, so on a clean clone, where ``make test`` builds the model first, every loop figure was
  thrown away and every loop row read as not measured.
  Fix: the bench notes the missing comparison and prints its other figures; model_agreement stays
  unmeasured and listed. The bench now writes the parameter file from its own runs and prints
  step_mismatch_pct after its other figures, so a model that fails still leaves them printed.

Static error of the settling run is not the whole loop's (open)
  Cause: the check judges each cycle's charge against A*Icp*(error - static error), with the
  static error of the settling run, whose feedback edge is a fitted divider behind a 60 ps
  bridge ramp. In the whole transistor loop the charge crosses zero near +1.7 ps of error at
  ss against the settling run's +10.0 ps (+4.8 against +7.0 ps at tt), so at ss the two last
  cycles, 12 to 14 ps below the static error, moved 0.39 and 0.61 fC against 1.03 and 1.20 fC,
  and the charge error read 62.4% (loop bench, signoff sim at ss, schematic).
  Fix planned: give the settling run's feedback the real divider's output edge, or take the
  static error from the check run's own charge crossing.

Settling run still off lock at the step
  Cause: the settling run locked for 0.1 us before the 50 ps step, while its static error builds
  up over about 1 us, so at ff the error was 6.8 ps before the step against 17.3 ps at the end,
  and step_mismatch_pct read 20.9% at ff (7.7% at tt and ss).
  Fix: the run locks for 0.3 us before the step, and the error before the step now lies within
  2 ps of the final one (7.5 against 7.0 ps at tt, 19.2 against 17.4 ps at ff).

Transistor loop slower than the model at ff
  Cause: with the settling run settled before the step, step_mismatch_pct reads 12.1% at tt,
  6.8% at ss and 30.7% at ff (signoff sim loop at each corner, schematic around the fitted
  oscillator). At ff the transistor loop answers at about half the model's rate: 29.4 ps against
  14.1 ps of error 80 ns after the step, and the check run's error falls only from +51.2 to
  +19.9 ps in ten cycles against +48.9 to +2.1 ps at tt. Both runs share the fitted oscillator
  and the measured A, Icp and filter, so the difference lies in how the TA and pump answer away
  from zero skew: the ff loop sits 17 ps off with the step on top, while A is fitted within
  +-50 ps of zero.
  Fix: the cause was the fitted oscillator, not the TA (Fitted oscillator answered vctrl at the
  wrong gain, below).

Weak pump record (check run, by hand)
  The check must fail a pump that is too weak. ``tests/faults/loop_weak_pump.patch`` on a copy
  of the project drives the check run's pump at a fifth of the trimmed code, rounded, which is
  code 2 of 8 at tt. ``signoff sim signoff/pll.toml loop --corner tt_1v80_27C`` on that copy
  (schematic) read a worst charge error of 148.3% against 20%, two cycles with the charge the
  wrong way, and an error falling only from +42.7 ps to +30.4 ps, so loop_charge and
  loop_correction failed. The patch is not run by CI.

Fitted oscillator answered vctrl at the wrong gain
  Cause: XSPICE's ``d_osc`` does not carry its phase through a change of its control input.
  Alone on a deck with the settling run's ff line (0.2848 of the feedback rate per volt), a
  4 mV pulse of vctrl lasting 10 ns moved the later edges by 0 ps when it began 1 ns after a
  falling edge of the output and by 21.3 ps when it began 4 ns later, against the 11.4 ps its
  static gain gives, and a pulse decaying over 10.3 ns, as the filter's does after a pump
  pulse, moved them by 0.69 of the static figure. The settling run's loop therefore answered the
  50 ps step at about half the model's rate at ff (29.4 ps against 14.1 ps of error 80 ns after
  the step) and step_mismatch_pct read 30.7% at ff. The TA was not the cause: in the settling
  run its output skew grew by 5.03 ps per ps of input from the static error to the step's
  69.5 ps, against the 5.14 of the TA run.
  Fix: the fitted oscillator is XSPICE's analog ``square`` model with the same control and
  frequency arrays, 1/16 duty and 60 ps edges. It adds its phase at every time point and puts
  breakpoints on its edges, and on the same deck it moves the edges by 1.000 of the static
  figure for both square pulses and by 0.998 for the decaying one, with the same first edge
  (within 0.2 fs) and period. At ff step_mismatch_pct now reads 13.6% and the lock error 17.8 ps
  (signoff sim loop at ff, schematic around the fitted oscillator). Most of what is left is the
  pump: in the settling run each extra ps of up pulse added 7.7 uA times 1 ps to the filter,
  0.76 of the 10.09 uA that the pump run's operating point gives the model.

Ring steps rejected in the pll_top runs
  Cause: with a 25 ps step ceiling the whole transistor loop rejected one attempted step in
  three at the ring's edges (989 of 2,679 in the first 25 ns of the ff check run), each costing
  about four Newton iterations, and its first feedback edge came 10.3 ps later than with a
  12.5 ps ceiling, which itself lay 3.4 ps behind a 10 ps ceiling.
  Fix: the ``pll_top`` tuning and check runs step at most 12.5 ps. The same 25 ns took 211
  rejections and 15% fewer iterations. ``option bypass=1`` also cut the CPU by a fifth there, but
  moved the first feedback edge by 9.2 ps, so it stays off.

Settling run's static error follows the feedback edge (open)
  Cause: with the fitted oscillator mended, the settling run's static error at tt reads 8.2 ps
  (7.0 ps before), while a line through the ten cycles of the tt check run gives 97% of A*Icp
  and crosses zero charge at +4.2 ps. The five judged cycles, 33 to 14 ps above the static
  error, read 3% to 33% more charge than A*Icp*(error - static error), the more the nearer, so
  loop_charge missed at tt (33.3%; 31.2% against the old 7.0 ps). By hand, 0.32 us of the tt settling
  run read 9.1 ps of error at 0.3 us with the 60 ps ramp, 8.9 ps with a 1 Ohm source in place of
  100 Ohm, 9.1 ps with 100 fF on vctrl in place of 20 fF, and 17.7 ps, still rising, with a 30 ps
  ramp. The static error thus hangs on the feedback edge's shape, and the divider's own edge is
  not a ramp: it rises from 10% to 50% in 20.4 ps and from 50% to 90% in 30.1 ps at tt (18 and
  26 ps at ff), against 24 and 24 ps for the ramp.
  Fix planned: drive the settling run's feedback through a stage that gives the divider's edge,
  or take the edge's shape from the ``pll_top`` run at that corner.

Control logic (pll_ctrl)
------------------------

Trim slower than the reference period
  Cause: the first trim formed its numerator from three multipliers in series, compared it with
  a product of the counts in the same cycle, and divided on a 44-bit subtractor. Yosys synthesis
  on the ss_100C_1v60 library with OpenSTA, ideal wires and ref_clk at 20 ns, gave -12.1 ns of
  setup slack, and still -10.3 ns once the products had a step of their own.
  Fix: the fit terms are taken with the count at vhi, every step holds one multiplier or one adder
  of at most 24 bits, the division takes two quotient bits a step on a 19-bit divider, and the
  code scan is a four-stage pipeline. The same run gives +4.0 ns, and TRIM takes 21 cycles.

Submodules not found
  Cause: with the counter and the trim in files of their own, a build that verilates
  rtl/pll_ctrl.sv alone stops on the missing modules, and two modules in one file fail
  ``verilator -Wall`` on the file name.
  Fix: pll_ctrl is one module in rtl/pll_ctrl.sv.

Dead-ring retry spent on every start
  Cause: the loop model started the regulator's ready time only once the bias was ready, so the
  ring began 1.52 us after pd fell (parameter file tests/cases/model_params_tt.txt), after the
  1 us of POWERUP. The first band count read zero and the one return to POWERUP, meant for a dead
  ring, was spent on every start, 74 cycles late. The startup bench measures both times from pd
  falling.
  Fix: the model starts both times at pd falling, and every calibrating case of the logic bench
  checks that it powers up once and releases 635 cycles after POWERUP began.

Loop model
----------

Ratio write lost in the reset synchroniser
  Cause: the model wrote N on the first reference edge after ``rst_n`` rose, while the registers
  were still held by the two-flop synchroniser, so every calibration ran at N = 16.
  Fix: the model waits three reference cycles after ``rst_n`` before it writes a register.

Continuous loop formula off by 11%
  Cause: the half-period delay treats the detector as a hold over the whole period, but the pump
  charge is an impulse and the C2 pole (13.7 ns) is close to the period, so the continuous form
  gave 2.71 MHz where the event-driven loop measured 2.43 MHz at N = 16 on the test file.
  Fix: the sampled form sums the ring's response to each charge at the following feedback edges
  and agrees within 0.2%. It is the linear check and the loop shape for the jitter sums. The
  continuous form is still printed.

Transfer phase flipped
  Cause: stopping the reference modulation reset its start time before the fit read it, so the
  phase of the measured transfer came out 180 degrees off at some frequencies.
  Fix: the start time is taken before the modulation stops.

Regulator start counted from bias ready
  Cause: the first model started the regulator's ready time when the bias was ready, while the
  startup bench measures both from ``pd`` falling, so the ring started up to 170 ns late.
  Fix: both times run from ``pd`` falling (and ``ldo_en`` rising).

Model bench (benches/model.py and its decks)
--------------------------------------------

Spurious divider edge read as the low-supply delay
  Cause: the supply-delay deck releases the divider 0.5 ns after the kick, while the ring is still
  starting. At ff, with the ring's new bias and the phase buffers' 4 um first inverters, the
  divider gave a spurious edge 0.46 ns after its release, and the deck took that as the first
  feedback edge, so div_delay_per_v read -2.34 ns/V against -0.2 and the model's deterministic
  jitter read 109 ps at 1 MHz (clean-clone CI of 1e97281).
  Fix: the deck counts feedback edges from 4 ns; -0.195 ns/V at ff on the same run's deck.

Feedback pulses out of order
  Cause: ngspice's ``vector(n)`` holds 0 to n - 1, not zeros, so the skew and code tables of the TA
  deck started from their indices and the feedback PWL had times that went backwards.
  Fix: every table the control section fills is made as ``0 * vector(n)``.

Band readings low after a bank switch opens
  Cause: an opened bank capacitor's plate charges through its long keeper, so the ring's period
  keeps falling for tens of ns. One period after bit 4 opened (band 16 to 15 at vctrl 0.9 V, tt)
  the period read 2.41 ns against 2.378 ns 75 ns later, 1.3% off, while closing a switch settles
  within a cycle.
  Fix: the tuning deck steps the bands down, so each step opens one switch and every vctrl level
  has the same history, and waits three periods after bit 3 or 4 opens. The bands just after
  those steps still read up to about 0.5% low.

Helper measures printed as figures
  Cause: each ``meas`` in a control loop prints its result, so the bench saw the same name many
  times and refused the log.
  Fix: helper measures write to ``meas.log`` in the deck's folder, and only the figures are printed.

Supply-delay deck unreadable by the model bench
  Cause: the deck printed a helper measure eight times in a loop, and printed its two delay
  figures under the plot's prefix (``tran1.div_delay_per_v``), so the model bench refused the log
  and stopped at every corner.
  Fix: the loop's measures go to ``meas.log`` and the figures are copied into the noise plot and
  printed under their own names.

Model bench over its time limit at ff
  Cause: the model bench at ff took over 30 minutes of wall time on a loaded machine (about 25
  CPU-minutes alone), and signoff stopped it.
  Fix: the bench's limit is 60 minutes. Its CPU stays over its share and is listed.

Tuning table off after shorter waits
  Cause: to save CPU we tried shorter waits after each band step in the tuning deck. With a
  quarter of a period estimate the points at vctrl 0.5 V read up to 3.2% low at tt against the
  deck's one period, and with the bands in Gray-code order and 0.3 of a period up to 4.3% off
  either way. A run with trtol 10, an 8 ns level wait and two periods after bit 3 or 4 opened
  kept single points within 0.7%, but the frequency step between adjacent vctrl points moved by
  up to 10% in bands 0 to 10, and the model's bw_max_mhz rose from 2.86 to 2.95 MHz and rj_800_ps
  from 31.2 to 32.1 ps at tt.
  Steps of up to 50 ps in place of 20 ps alone moved the points at vctrl 0.5 V by 0.14% at most,
  but over the whole table at tt single points by up to 0.4% and that frequency step by up to 8%,
  and bw_min_mhz fell from 2.70 to 2.60 MHz.
  Even a 12 ns start in place of 20 ns and measuring windows 8% shorter, at 20 ps steps, moved
  single points at ss by up to 0.6% and the model's bw_n16_mhz at ss from 2.67 to 3.18 MHz,
  because the band steps then fall at other times while the opened plates still charge.
  Fix: the tuning deck stays as it was. Its table is the same to the last digit from run to run,
  but the model's gain per band rests on frequency steps that a 0.2% change of one point moves
  by several percent.

TA deck wrong at looser time steps
  Cause: the TA deck at trtol 4 read the gains at 50 ps off by up to 35% and the offset by a
  factor of 13, and with 1 ns steps in place of 200 ps the 50 ps points moved by up to 2.2%.
  Fix: the deck keeps trtol 1 and 200 ps steps, and saves CPU by leaving out the skews that set
  none of the model's TA figures.

KLU slower in the ring supply deck
  Cause: ``.options klu`` made the ring supply deck take 128 CPU-seconds against 113 with the
  default solver at tt, back to back, and moved ring_kvreg_tau_s from 22.3 to 24.8 ns.
  Fix: the deck keeps the default solver.

Tuning table above the held ring (open)
  Cause: we held the tuning deck's netlist at band 0 and vctrl 0.9 V from its operating point
  for 600 ns at 20 ps steps (tt, by hand). It settles at 888.7 MHz, while the deck's table reads
  904.5 MHz, 1.8% high, and at vctrl 0.5 and 0.7 V the table reads 2.0% and 2.1% above runs held
  from the operating point. At ss the same held run settles at 898.3 MHz against the table's
  916.9 MHz, 2.1% high. Two slow parts take hundreds of ns. The regulator recovers from the
  ring's start with vreg 5.6 mV low at 25 ns, 1.7 mV at 137 ns and 0.3 mV at 272 ns, which moves
  the frequency by 0.2%, 0.08% and 0.01%. Bank plates opened from 0 V charge through their long
  keepers for about 500 ns: with all five opened at once, the ring ran 0.8% fast 7 ns later and
  still 0.4% fast 40 ns later. In the deck bits 0 to 2 close again every 2 to 8 bands, so their
  plates never recharge, and a run of the deck's first level alone read band 0 at 834.9 MHz with
  vreg at 1.4008 V, against 818.7 MHz held from the operating point with vreg near 1.3965 V,
  about 820 MHz at the settled vreg. A vctrl step of 0.2 V settles to 0.05% in 8 ns going up from
  0.9 V but in 15 to 20 ns from 0.5 V, so stepping vctrl within a band costs more than stepping
  bands. The deck's figures therefore depend on the history of each point, which is why every
  cut of its waits moved them.
  Fix: none yet. A table within 0.1% of the held ring needs each point's plates and the
  regulator settled, which the deck's one transient can't give in less time than it now takes.
  Starting each group of bands from its own operating point settles the plates, but then the
  regulator's 200 ns recovery from each start has to be avoided as well.
  Steps of 40 ps in place of 20 ps read band 0 at vctrl 1.3 V 0.06% lower (967.80 against
  968.39 MHz, and 969.00 MHz at 10 ps) and saved little, because the larger steps need more
  iterations each.

Supply-delay deck at 20 ps steps
  Cause: a 20 ps step ceiling in place of 10 ps saved 11 of 78 CPU-seconds in the transient but
  moved div_delay_per_v from -302 to -274 ps/V and phbuf_delay_per_v from -127.8 to -125.1 ps/V
  at tt.
  Fix: the deck keeps 10 ps.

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

Detector bench (benches/detector.sp)
------------------------------------

Netlist conditionals stop the run
  Cause: to leave the ring, regulator and phase buffers out of the mismatch samples, the deck
  put them under ``.if (MC_MM_SWITCH == 0)``. With any ``.if`` in the deck, even ``.if (1 == 1)``,
  ngspice reads the kit's model cards in order, finds parameters such as rrdl and cp1f undefined
  because the resistor and capacitor corner file defines them later, and stops.
  Fix: the netlist stays whole. A sample starts with the regulator off and skips the ring run and
  the spur in ``.control``, so it still carries the idle ring in every step.

Device bypass broke the ring count
  Cause: ``option bypass=1`` for the ring run alone cut it from 70 to 19 CPU-seconds at tt, but
  the counts came out wrong and the trim found no code.
  Fix: the deck runs without bypass. In the detector run bypass moved spe_ps by up to 2.7 ps, so
  it is not used there either.

Mismatch drawn in netlist order
  Cause: a hand run of sample 2 with the idle ring, regulator and phase buffers left out of the
  netlist read spe_lo_ps +29.89 ps against -21.13 ps. The kit draws each device's mismatch in the
  order the netlist is expanded, so every device after the ring got other draws and the run was
  another sample. Leaving out only the spur's filter and pump, which come last, kept every figure
  (21.1328 ps both ways).
  Fix: none in this deck. The ring stays in place in every sample, because signoff also builds a
  run's cells from the instances of the deck's one circuit, so a second circuit loaded from
  ``.control`` can't hold cells that the first one lacks.

Gmin stepping at every operating point
  Cause: each run's operating point took 1,300 to 1,900 iterations of gmin stepping, about a
  quarter of a sample's CPU. Node guesses taken from a plain ``op`` missed, because ``op`` gives
  the pwl sources their DC value of 0 and so releases the detector's reset, and because the
  ``.ic`` on the spur filter's C1 moves the spur pump's nodes by up to 0.85 V in the transient's
  own operating point. A Newton limit (itl1) of 500 or 3,000, eight gmin steps and source
  stepping all failed as well.
  Fix: ``.nodeset`` on the bias sinks, the ladder and the four pumps' bias and steering nodes,
  read from the transient's own operating point at sample 2. Newton then converges in about 170
  iterations.

Step ceiling biased the figure
  Cause: a 400 ps step ceiling in the detector run, with a sample's kick and tuning steps moved
  past the end of the run, cut sample 2 from 971 to 804 time points and 10 to 20% of its CPU,
  but moved spe_ps by +0.72, +0.41, +0.67 and +0.80 ps at samples 1 to 4, all the same way. A
  300 ps ceiling moved sample 2 by +0.82 ps, and moving the ring's steps alone by +0.26 ps.
  Fix: the ceiling stays at 200 ps and the ring's steps stay in place.

Block benches (benches/div.sp, ldo.sp, startup.sp and the tadet bench)
----------------------------------------------------------------------

Startup edge count one short
  Cause: the deck counted the ring's edges as a mean of a 0/1 vector times its length, which can
  land just under a whole number. With the faster ring at ss 1.71 V 125 C with low R and C there
  were 31 edges, the count read a hair under 31, and ngspice stopped on an index out of range.
  Fix: the counts are rounded.

A vector of an earlier analysis is gone
  Cause: the regulator deck kept 99% of vreg at the corner's supply in a vector of its operating
  point and read it after the dropout sweep. By then the sweep's plot was the current one, so the
  vector was not found, the knee measure found nothing and the run was void.
  Fix: the deck carries the limit into the sweeps as a control-language variable.

Pacing breakpoints in the power-up run did nothing
  Cause: the power-up deck forced 40 ps steps after kick with the breakpoints of a triangle wave.
  Without it the tt run took 14,798 time points against 14,850 and gave the same figures within
  2 ps (ngspice by hand on the deck of the clean-clone run), because the running ring's own
  truncation error holds its steps near 26 ps. Each breakpoint also cut the step to a tenth and the
  order to one.
  Fix: the deck has no pacing source. What saves time is a shorter wait at vlo (64 ns from 100 ns),
  13,483 time points at tt.

A 100 ps step ceiling in the TA sweep moved the gains
  Cause: with the sweep's ceiling raised from 50 to 100 ps the tt run took 35,387 time points
  against 50,475, but the code gains moved by up to 0.9% (code 0 from 2.949 to 2.976, code 3 from
  5.336 to 5.292) and ta_step_max from 1.2269 to 1.2314, while the large-skew figures held
  (ta_large_slope_min 1.14844 against 1.14848, ta_reset_ns 3.4929 against 3.4923; ngspice by hand
  on the deck of the clean-clone run).
  Fix: the small skews keep the 50 ps ceiling, and the large skews run in a second deck with a
  200 ps ceiling.

compose read a list of signed skews as arithmetic
  Cause: the first plain tadet deck built its skew order with ``compose order values -10n 10n
  -1n ...``. ngspice read the list as one expression, so ``order`` held six values (10n - 1n gave
  9n), and the code gains came out of the wrong cycles.
  Fix: each negative value is written in parentheses, ``(-10n)``, which keeps nine values.

A variable before [pwl] in alter is read as a list index
  Cause: ``alter @vg$control[pwl] = wave`` in a foreach loop took ``$control[pwl]`` as an element
  of the list variable ``control``, so the gain bits kept their first waveform and every code read
  the gain of code 0 (2.917 at all eight).
  Fix: the deck names each source in its own alter line.

A divider clock without breakpoints moved the count
  Cause: the divider deck's clock pulse sets four breakpoints a cycle. A tanh-shaped sine of the
  same edge rate, which sets none, cut the tt run from 18,300 to 14,816 time points, but its ckin
  edges fell differently against the gate edges that lie within 50 ps of them: count_error_max read
  1 against 0 and fb_delay_ps 159.2 against 158.3 (ngspice by hand on the tt deck).
  Fix: the deck keeps its pulse clock.

Pump bench (benches/cp.sp)
----------------------------------------------------------------------

A reference run without the run folder's .spiceinit read other currents
  Cause: the tadet bench's pump part, run by hand outside signoff to compare with the new DC deck,
  read icp_error_pct 0.1014 against 0.1089 at ff and a unit current into ib of 10.0989 against
  10.0915 uA. ngspice started there without the .spiceinit that signoff writes, which sets
  ngbehavior=hsa among other lines.
  Fix: the by-hand reference runs with that .spiceinit copied beside its deck, and then agrees with
  the deck to seven digits at tt, ss and ff.

Detector layout (layout/pll_tadet.py)
-------------------------------------

Stacked gates drawn at a fraction of their width
  Cause: the transistor function first took w as the device's total width and split it among the
  fingers. The gate cells draw a series stack as one diffusion with a finger for each input, so
  each stacked nfet of pll_tadet_nand2 came out at 0.42 um against 0.84, and the met1 strap of the
  nand3's and nor3's pfets fell beside their shrunken diffusion. LVS found 8 nets against 6 in the
  nand2 and 14 against 8 in the nand3 and the nor3.
  Fix: w is the width of each finger, so the 20 um test device is drawn as 4 fingers of 5 um and
  a stack of three as 3 fingers of the stacked width.

A configuration of test cells alone is not signed off
  Cause: the test configuration with no rows, and then with a row on the inverter's area alone,
  ended in an error of the spec check ("no binding row is measured by a bench").
  Fix: the test configuration has one bench, the drawn inverter's switching threshold at each
  corner, and its row.

Switch row wider than the array
  Cause: the 14 segment switches, one 1 um finger for each unit, take about 82 um in a row, while
  the risers that join them to their buses were only offered lanes between the array's 20
  columns. The lane search ran out and the script stopped.
  Fix: the lanes go on at the column pitch past the array's right edge, and the row starts under
  the ring's first column. The cell is 82.6 um wide against 80.2 um of capm.

Select contacts outside their li
  Cause: the li from each switch's gate pad ended at the centre of its select line, so half of
  the mcon there had no li under it (ct.4, 14 places).
  Fix: the li runs half a contact and an li end past the line.

Bottom plate tabs narrower than met3's width
  Cause: the tab of the eighth met2 track sticks 0.245 um out past the bottom plate's side and met
  the plate only along the 0.14 um of plate below the capm, so KLayout and Magic found met3
  under 0.3 um wide there (m3.1 and met3.1, 68 and 34 places).
  Fix: a tab that leaves the plate's side is drawn 0.3 um out and joins the side over 0.3 um. It
  ends 1.36 um from the next capm, inside Magic's 1.34 um to met3 of another net.

Dummy via3 short of met3 on two sides
  Cause: the via3 that shorts a dummy's plates sat in a 0.32 um met3 pad, 0.06 um round the cut,
  where two adjacent sides need 0.09 um (via3.5, 74 places).
  Fix: a 0.38 um pad.

Via2 too close to the capm in Magic
  Cause: each bottom plate's via2 was drawn 0.1 um below its capm, the kit's figure, but Magic
  reads a via2 as a contact 0.04 um larger each side and found it 0.06 um away (capm.8, 278
  places). KLayout's deck passed it.
  Fix: the cut stays 0.15 um from the capm, and the script stops if any via2 lies under a capm.

Matched pair gates shorted
  Cause: the first pair drew every finger's poly with the long ends meant for the gate bars, so
  each finger reached both the A bar below and the B bar above, and LVS found ga and gb shorted.
  Fix: fingers get the plain end cap and only the A fingers reach down and the B fingers up.

Pair dummies compared as devices
  Cause: the end dummies had their gates on vss and their source and drain on s. signoff drops a
  dummy only when its gate, source and drain are on one net, so LVS found 3 nfets against 2.
  Fix: the dummies' gates go to s through li from the outer source column.

Dummy gate li in a notch
  Cause: the li joining a dummy's gate pad to the outer source column was narrower than the pad,
  which left a 0.12 um slot between the pad and the column (li.3 in both decks).
  Fix: the joining li is as tall as the pad.

Bottom plates of the MIM row too close
  Cause: the bias, threshold, hold, reset and stretch capacitors were placed 1.2 um apart capm to
  capm, but each met3 bottom plate reaches 0.14 um past its capm, so the plates were 0.92 um apart
  (KLayout capm.2b, 6 places) and each capm 1.06 um from the next plate (Magic capm.11 and
  met3.3c, 45 places).
  Fix: the row leaves 1.2 um between bottom plates, 1.48 um between capm.

Via3 pads over the next track
  Cause: the via3 under each met4 line sat in a 0.38 um square of met3 on a 0.33 um track, which
  left 0.295 um to the track beside it at the 0.65 um pitch (KLayout m3.2 107, Magic met3.2 428
  places in the rows).
  Fix: on a met3 wire the pad is as high as the wire and 0.38 um along it, so each corner keeps
  the 0.09 um enclosure on one side (via3.5).

Met3 islands under the minimum area
  Cause: the stacks from the select lines and resistor ends up to their met4 lines left a 0.38 um
  square of met3 (0.144 um2), and a track whose pins and line stand at one x was a 0.33 um square
  (KLayout m3.6 25, Magic met3.6 111 places).
  Fix: a stack's met3 pad runs 0.45 um down its line, and every track is at least 0.75 um long.

Met2 slot between a pin and its track
  Cause: where a pin lies 0.35 to 0.49 um from its track, the met2 pads of its via and via2 were
  joined only by the 0.14 um stub, which left a slot of 0.13 um between them (KLayout m2.2 4,
  Magic met2.2 12 places).
  Fix: such a stub is drawn as wide as the pads, 0.26 um.

Comparator pair straps off narrow fingers
  Cause: the comparator's 3 um devices take four fingers of 0.75 um in a matched pair, and
  matched_pair put the drain straps 0.6 um above and below the diffusion's centre, outside it.
  Their contacts had no li under them (ct.4), met1 and li came too close (m1.2, li.3), and LVS
  found 4 devices against 2 (scratch cell of matched_pair at w = 0.75 um).
  Fix: fingers too narrow for three straps inside take the drain straps 0.3 um beyond the
  diffusion on li raised from each drain column, with the gate bars moved out by 0.225 um. The
  test cell tadet_pair_narrow passes both decks and LVS.

Empty row piece after the input pair
  Cause: the input pair ends the first half row, and the row's taps, wells and implants were
  drawn on every piece between its pairs, so a piece of no width was left after it (KLayout 9
  places in nwell, implant and met1 rules, Magic 39, most of them diff/tap.10 and licon.1).
  Fix: a piece narrower than two gate margins gets no taps, wells or implants.

MIM array rules at the 1.62 um unit
  Cause: each unit had a met3 bottom plate of its own with a via2 tab down to one of eight met2
  tracks under its column, which the 2.3 um unit left room for. At the schematic's 1.62 um unit
  the tabs and plates came within 1.2 um of other bottom plates and within Magic's 1.34 um of
  other capm, and the tabs round their cuts fell under met3's width and area (KLayout capm.2b_a,
  capm.11, m3.2, m3.6, Magic capm.11, met3.2, met3.6 in the array).
  Fix: node B, which every unit of a channel shares, is one met3 plate under all that channel's
  units, which sit at the 0.84 um capm spacing, and no via2 is left in the array. The top plates
  are met4 strips, one for each run of a net up a column, and each run leaves by a met4 lane in
  the gap beside its column to a met3 bus below. Both decks pass the array as a test cell and
  find nothing in it within the whole cell.

Array planned for the first-cut TA
  Cause: the array still followed the first-cut TA, whose node-A capacitor went from node A to
  vss, and node B was the top plate of columns joined by buses above and below. The extract of
  the first whole drawing found 147 cap_mim_m3_1 groups against 31, node B of each channel in
  pieces and two MIM bottom plates on vss. The drawing was replaced rather than traced.
  Fix: C_A's top plates are on node A and its bottom plates are the channel's node B plate, so
  node B is one piece of met3. With the schematic's node-B MIMs listed bottom plate second
  (below), ``signoff extract`` matches 318 devices and 13 ports.

Segment switch fingers under 0.42 um
  Cause: the switches, 0.25 um for each unit, were folded into fingers of at most 1 um on a
  0.01 um grid, which split the 6.25 and 7.75 um switches into 25 fingers of 0.25 and 0.31 um
  (Magic diff/tap.2, 250 places in the whole cell).
  Fix: fold keeps every finger at 0.42 um or more, and the switches take fingers of up to 1.6 um,
  so those two are 5 fingers of 1.25 and 1.55 um.

Node B terminal pads under met4's area
  Cause: the via3 from each node-B plate to its line had a 0.33 um met4 pad (KLayout m4.4a and
  Magic met4.4a in the test cell).
  Fix: a 0.5 um pad.

Node B line cut beside the array's own
  Cause: the whole cell's node-B line ended in a via3 of its own on the plate, 0.31 um from the
  array's terminal cut (via3.2).
  Fix: the line joins the terminal's met4 pad and has no cut there.

Select line pads under met3's area
  Cause: the via stack from each select line up to its met4 line left a 0.38 um met3 pad alone
  (KLayout m3.6 in 7 places, Magic met3.6 in 21).
  Fix: the met3 pad is 0.38 by 0.7 um.

Channels interleaved by columns coupled their nodes B
  Cause: the first redraw interleaved the two channels' columns r f f r on plates joined by
  spines above and below, so every plate edge faced the other channel's 1.5 um away. The whole
  cell's extract gave 25.6 fF between the two nodes B, 51.0 and 42.5 fF from node B to vss, and
  10.6 and 13.9 fF from node A to node B in the r and f channels.
  Fix: each channel is one block on one plate, and the f block is the mirror image of the r block
  about a dummy column between them. The test cell's extract gives 38.6 fF from node B to vss and
  9.2 fF from node A to node B in both channels, and 0.02 fF between the two nodes B.

Schematic listed node B as the top plate of C_B
  Cause: spice/pll_tadet.spice had ``xcb b vss`` and, in pll_tadet_seg, ``xc b x``, so node B was
  the top plate of the base and segment MIMs there, while the drawn array has node B on the
  bottom plate of every unit. signoff compares a MIM's top plate first.
  Fix: the schematic lists them as ``xcb vss b`` and ``xc x b``, and the whole drawn cell matches.
  The drawn node B carries about 40 fF to vss and 83 fF to the segments' top plates, against the
  old 6 fF estimate, so the extracted gains differ from the schematic's (tadet_layout).

Plain wire-load capacitors fail the layout check
  Cause: signoff's lvs check counts an element with no model, such as the schematic's cw_*
  capacitors, as an ideal element and fails the cell ("the schematic holds ideal elements").
  Fix: the cw_* lines are gone from spice/pll_tadet.spice, since the extraction of the drawing
  carries the wiring, and the node-B segments were refitted for the schematic without them.

Segment top plates unequal between the channels and coupled across them
  Cause: every segment bus of both channels ran from the array's left edge, so the f channel's
  buses passed under the whole r channel, side by side with the r buses at 0.7 um, and each
  segment net went on by a met4 line over the rows to its keeper. The extract of the whole cell
  (``signoff extract signoff/tadet.toml pll_tadet``, totals per net) gave the segment top plates
  26.6 to 58.8 fF in the r channel against 36.7 to 61.8 fF in the f channel, and 4.5 to 7.9 fF
  between the two channels' top plates of one segment. An open plate floats with node B, so this
  coupled the two nodes B and loaded the f node B more.
  Fix: each channel's buses lie under its own columns only, a_r and a_f leave on opposite sides,
  the f switch row is the mirror image of the r row, and each segment keeper sits below its
  switch on the same riser, so no segment line leaves the array. The same extract gives 18.9,
  23.9, 24.6, 24.8, 25.1, 41.8 and 45.3 fF on the r segments and at most 0.2 fF more or less on
  the f ones, and under 0.02 fF between the two channels' segment nets. The two keep lines still
  leave by met4 lines over the rows to their release pfets, 13.4 fF on keep_r against 15.5 fF on
  keep_f, with 1.7 fF between them, which the join of the two branches below mends.

Drawn channels unequal, an offset of about 100 ps (open)
  Cause: the r half and the f half sat in different rows and reached their lines over different
  lengths, the f half was not drawn as a mirror image, and the arm, phase and logic tracks ran
  beside nodes A and B. ``signoff extract`` on the drawn cell gave 29.7 fF on armr against 48.8
  on armf, 7.2 on tr against 13.8 on tf, 47.1 on node A of the r half against 41.0, 11.8 on g
  against 8.6, and 4.1 and 5.2 fF from arm to node A. The static phase error deck, run with
  ``signoff sim`` on a scratch configuration at tt_1v80_27C, read -92 to -120 ps over the eight
  gain codes.
  Fix: both halves share one row. The f half is a copy of the r half placed mirrored about the
  array's middle and routed on the same tracks, and the input pair sits on the axis. The input
  row and the channels' select and pump logic are drawn the same way, every channel net and its
  twin take mirrored line slots with an empty slot beside each, and a net both halves share has
  a line in each. In the half row, nodes A and B take the top tracks and the arm lines the bottom
  ones. The same runs now give 34.6 fF on armr against 30.7, 16.8 on tr against 16.2, 39.9 on
  node A against 37.3, 11.6 on g against 10.2, equal couplings from each switching line to both
  halves, and arm to node A under 0.3 fF. The deck reads +21 to +34 ps, so the target of 5 ps is
  not met. Still unequal: node A's coupling to vss on its way to the array (14.9 fF against
  13.0), the keep nets (20.5 fF against 27.8, both up from 5 fF since the keeper pfets moved
  into the half rows), the arm lines where they cross the decoder and keeper rows, and armb to
  vbh at 3.6 fF in each half.

Joined layout branches found no line for keep_r
  Cause: the mirrored half rows put keep_r and keep_f on line slots mirrored about the array's
  axis, while the array brought both keep lines out at its left, one above and one below its vdd
  tap. ``make layout`` stopped with "no line left for keep_r".
  Fix: keep_f leaves the array at its right on the same height as keep_r, as a_f mirrors a_r, and
  its line takes the mirror slot right of the array. The resistors moved 1.4 um to the right, so
  that gap holds the a_f and keep_f lines with an empty slot between them. The release pfets are
  in the half rows and the segment keepers in the array, so the decoder and reset rows hold no
  keeper. DRC in both decks, LVS and ``make layout-test`` pass. The whole cell's extract gives
  11.6 fF on keep_r against 11.4 fF on keep_f with no coupling between them, 39.5 fF on node A
  against 39.3, 141.7 fF on node B against 141.1, 11.2 fF on g against 10.2, 33.8 fF on armr
  against 30.2, and the segment nets within 0.2 fF. The largest coupling across the channels is
  2.9 fF between qr and qf, and every other is under 0.4 fF. The static phase error deck at
  tt_1v80_27C with nominal devices reads +14.1 to +17.6 ps over the eight gain codes, so the
  target of 5 ps is still not met.

Mismatch seeds spread three times wider on the drawn cell (open)
  Cause: the drawn time amplifier turns each millivolt of device mismatch into about three times
  the offset that the schematic gives, because its ramps are slower. The fingers add little. With
  ``signoff sim`` on scratch configurations at tt_1v80_27C, the drawn deck's eight code offsets
  stood 33.1 ps rms from the nominal over ten seeds on the extraction and 11.7 ps on the
  schematic. With reltol at 1e-4 in place of the default, the extraction's nominal run moved by
  0.3 ps at most and its seeds 1 and 2 by 1.6 ps at most, so the spread is not integration error.

  The kit's nfet_01v8 and pfet_01v8 draw one threshold shift for each instance, with a sigma of
  3.356 and 5.856 mV at 1 um2 that falls as the square root of the area. No bin has a coefficient
  of its own. The nfet's shift is scaled by factors that grow for narrow, short and small devices
  (0.965 + 0.245/w, 0.992 + 0.064/l and 0.999 + 0.056/wl), and the pfet's is not. A device split
  into fingers therefore keeps its Pelgrom sigma apart from those factors. M1 goes from 1.68 mV as
  one 10/0.5 device to 1.87 mV as four 2.5 um fingers, the comparator pair from 3.33 to 4.55 mV,
  the tail from 1.90 to 2.53 mV and the gate pass from 2.73 to 4.14 mV. Each finger and each drawn
  MIM unit is a draw of its own, while the schematic's ``m=16`` MIM is one draw.

  Fingers were tested both ways. The schematic with the ten wide devices of each TA half and the
  phase-line sink split as drawn read 9.6 ps rms over ten seeds. The extraction with its parallel
  fingers merged into one device each read 23.0 ps rms over six seeds.

  A 5 mV threshold shift on one device of the r half (``alter`` of its delvto, nominal devices)
  measured how far each device moves the offset. M1 moved it by 1.6 to 2.2 ps/mV on the schematic
  and 4.4 to 6.1 ps/mV on the extraction. The comparator's threshold device moved it by 0.8 to 0.9
  against 2.2 to 3.2 ps/mV, its load by 0.3 against 1.0 to 1.3, its tail by 0.5 against 1.5 to
  2.1, and the refresh switch by 0.06 to 0.2 against 0.4 to 1.2 ps/mV. These figures times the
  kit's sigmas, over both halves, give 6.9 and 8.8 ps at codes 0 and 7 on the schematic and 31.8
  and 36.4 ps on the extraction, which would read 26.2 and 29.7 ps with unfingered sigmas. The
  fingers account for a factor of 1.2 and the conversion for a factor of 3.4 to 3.8.

  In one comparison at +30 ps, node A of the extraction falls at 3.4 V/ns in phase 1 at code 0
  against 6.0 V/ns on the schematic, and in phase 2 at 0.56 and 0.13 V/ns at codes 0 and 7 against
  1.0 and 0.20 V/ns. The extraction adds about 40 fF to node A and 142 fF to node B of each half,
  and M1 as four 2.5 um fingers carries 17% less current than as one 10 um device at the same bias
  (45 against 54 uA, the mean of 100 instances each at 0.75 V on the gate). M1's current error
  acts for the time node A takes to fall its whole swing at the phase-1 rate, and a comparator
  offset converts at C_A/I, so both grow as the ramps slow. The schematic with the extracted
  totals added as capacitors on nodes A, B, g and arm moved the offset by 3.7 to 13.6 ps/mV for
  M1. The schematic with fingers alone moved it by 2.1 to 2.9 ps/mV. The refresh switch's share
  rises with the code. With nominal devices, just before each comparison the hold node vbh sits
  9.2 to 14.1 mV below vbn on the extraction, growing over the run, against 4.5 to 6.2 mV on the
  schematic, so the refresh does not settle and vbh follows the switch's strength.

  Fix: none yet. Drawing the devices unfingered would take back the factor of 1.2 at most. The
  schematic reads low because it has carried no wire load on nodes A and B since its cw_*
  capacitors were removed, and the extraction is right for this drawing. With the nominal offset
  gone, 33 ps rms over 30 seeds reaches 70 to 80 ps at the worst seed, and 50 ps needs about 20 ps
  rms. The conversion must therefore fall by about 1.7. The ramps can be brought back to the
  schematic's rate by taking wiring off nodes A and B, or by scaling M1's current and the phase-1
  wait with the drawn capacitance. The largest shares after that are 20 ps from the comparator's
  threshold device and 15 ps from its load at code 0, and 25 ps from the refresh switch at code 7,
  so larger comparator devices and a settled refresh come next.

Drawn channels still unequal, an offset of +18 ps at tt
  Cause: with nominal devices the drawn-detector deck on the extracted cell read +14.1 to +17.9
  ps over the gain codes at tt, +34.6 ps at ss and +12.8 ps at ff. A few femtofarads to vss on
  one net of the r half, added to a copy of the extract and run through the deck with ngspice at
  tt_1v80_27C on codes 0 and 7, moved the offset by 9.4 ps/fF on qr, 11.7 ps/fF on co at code 0
  and 3.2 at code 7, about 5.4 on node A, 4.6 on armb, 3.9 to 4.1 on arm, 4.1 to 5.4 on g, 2.9
  to 3.6 on t, 3.1 and 0.9 on cr, 2.3 and 0.8 on tr, and 1.2 and 0.1 on keep. The extract showed
  where the nets differed. The armr line crossed the decoder and reset rows between two select lines
  (33.8 fF against 30.2 on armf). The qf track in the phase row ran 15 um further than qr's (16.1
  fF against 14.9). The input pair drew its A gate bar, dummy pads and drain strap wider than its
  B ones (g 11.2 against 10.2, t 9.2 against 8.3). The select lines passed over the r half only
  (co 8.3 against 7.9), cr ran beside rn in the reset row, and the resistor jogs crossed a_f and
  keep_f only.
  Fix: a channel's line keeps 2 um clear of every single row it passes, so armr now runs beside
  the axis. The pair's B side mirrors its A side, and the M1 gate and drain stubs of both channels
  reach both pin levels. In the phase row qr and qf run over one span, each between two vdd guard
  tracks, and in the reset row cr runs between enb and ta_en and cf between ta_en and a vdd guard
  track. A dummy line tied to vdd crosses the f half at the mirror slot of each select line, the
  mirrored line of a shared net runs as far as the net's own, and each resistor jog runs on to the
  mirror of its far end. The extract now gives 28.47 fF on armr against 28.29, 19.79 on qr against
  19.91, 11.89 on g against 11.86, 9.45 on t against 9.44, 9.01 on co on both, 40.40 on node A
  against 40.37, 11.39 on keep against 11.38, 23.49 on cr against 23.53 and 15.96 on tr against
  15.73. The deck (``signoff sim`` on a scratch configuration of the drawn deck, ``--samples 0``)
  reads -0.63 to -0.04 ps at tt, -1.71 to +0.30 ps at ss except code 6 (below) and -0.34 to
  +0.09 ps at ff, where the schematic reads -0.91 to -0.55 ps at tt. The tadet deck on the
  extract (``signoff sim`` on a scratch configuration with the layout key) gives a ta_offset_ps
  of -0.85 ps at tt against 17.58 ps for the drawing before. DRC in both decks and LVS pass,
  ``make layout-test`` passes, and the cell keeps its 156.0 by 180.6 um.

Twin nets side by side compressed the time difference
  Cause: the first pass of the fix above ran qr beside qf in the phase row and cr beside cf in
  the reset row, each pair between static tracks. That balanced the two nets of each pair, but
  put 4.7 fF between qr and qf and 6.8 fF between cr and cf, against 2.9 and 0.4 fF before. Two
  edges close in time pull each other along through that capacitance, so the tadet deck on the
  extract at tt read a bypass gain of 0.70 against 0.96 on the drawing before, a linearity error
  of 16.5% against 3.9%, and code gains of 2.33 to 8.78 against 2.96 to 9.63.
  Fix: each twin net runs between two static tracks of its own, so qr and qf, and cr and cf, are
  0.50 and 0.34 fF apart. The tadet deck now reads a bypass gain of 1.03, a linearity error of
  2.3% and code gains of 3.39 to 10.95 at tt. It still counts 3 sign errors and a least
  large-skew ratio of -16.4, against 2 and -16.6 for the drawing before, and its ta_reset_ns reads
  3.6e6 ns, against 1.2e7 ns before, values that no reset can take. These figures of the
  large-skew pass are not traced yet.

Code 6 at ss reads +7.3 ps (open)
  Cause: not traced. In the ss run of the drawing above code 6 reads +7.32 ps while the other
  codes read -1.71 to +0.30, and the schematic reads -1.12 to -0.63 ps at every code at ss. With
  ref and fb exchanged, and up with dn, the same deck on the same extract reads +4.26 ps at code
  6, so about 1.5 ps of it follows the channels and about 5.8 ps does not. On the first pass of
  the fix, which read +4.78 ps at code 6, the deck run with ngspice outside signoff read code 6
  at -2.28 ps as the second of codes 5, 6 and 7, -2.15 and -2.49 ps as the only code, -4.20 ps
  right after code 7, and +3.99 ps after six blocks of code 4, while code 4 in the seventh block
  read -4.15 ps. The reading seems to follow how long the code-7 segment has stood open at 125 C
  rather than the time in the run. Repeats of code 4 within one ss run scatter from -2.29 to -4.55
  ps.

Drawn detector about twice as slow as its schematic (open)
  Cause: in direct ngspice runs of a cut-down tadet deck at code 7 on the extracted netlist of
  the drawing of commit 3339421, before its channels were equalised (tt_1v80_27C, nominal
  devices, comparisons at -1, +1, -10, +10 ns and -50, +50 ps), both pump pulses end 7.0 to 7.4 ns after the later edge, against 3.5 ns for the
  schematic in the same deck, and 12.3 ns at ss_1v71_125C. At +50 ps the arm line rises 0.62 ns
  after the reference against 0.33 ns, phase 1 lasts 0.55 ns against 0.34, M1's gate sits at
  0.894 V against 0.915 V, node A falls at 0.118 V/ns in phase 2 against 0.21, and the output
  rises once node A is near 0.86 V against 0.975 V. Phase 2 takes 4.5 of the 7.3 ns, because the
  late channel's node A enters it about 0.6 V above the trip. The drawn capacitance behind it is
  about 40 fF on each node A, 141 fF on each node B, 30 to 34 fF on each arm line (28 fF on
  this release's drawing) and 8 to 9 fF on each comparator output, and M1's four 2.5 um fingers draw 17% less than one 10 um device at
  the same bias. A -10 ns comparison 9 ns after a +1 ns one then falls inside the reset and reads
  the wrong sign, which is where the tadet deck's large-skew sign errors on the extraction come
  from (2 at tt and 13 at ss). With each group's drawn capacitance removed in turn from a copy of
  the extract, the reset after the later edge read 5.6 ns without the arm lines (85 fF in both
  halves), 6.0 ns without node A's (80 fF), 6.7 ns without node B's, the segment plates', g and
  vbh's or t's, and 7.1 ns without co's, against 7.4 ns.
  Tried on copies of the extract (not in this release): the comparator tail at 16 um in place of
  8 um gave 6.3 ns at tt and 9.2 ns at ss with the sign error; a 9.6 um phase-1 sink with it gave
  5.6 ns at tt; halving the arm, co and node-A wiring with the doubled tail gave 4.25 ns at tt,
  with code 7's gain at 9.89 and 0.435 mW, but still 6.7 to 7.4 ns and the sign error at ss; a
  pfet beside the gate pass device added 0.2 ns, because the falling armb pulls g down through
  it. At ss the comparator trips near 0.62 V on node A against a vthr near 1.01 V, because its
  tail node follows node A down and the tail device leaves saturation, which is the schematic's
  ss reset miss as well (ta_reset).
  A refit of the node-B counts on the extraction (a trial drawing with 18 rows of units, base 23,
  segments 11, 14, 19, 22, 27, 27 and 37) read gains within 4.2% of the contract at tt and 4.1%
  at ff on the extract, but 21.4% at ss, where the code-6 and code-7 comparisons ran 13 to 17 ns
  into a 20 ns period, and the schematic with those counts read 13.3% with a step of 1.258. It is
  not in this release, because the ta_* rows of signoff/pll.toml simulate the schematic, which
  meets them with the present counts.
  Not fixed. A comparator whose load follows its tail current and whose tail stays saturated at a
  low node A, shorter arm lines and node-A wiring, and M1's schematic written as its drawn
  fingers come next; the counts are then fitted again on the extract.

tadet deck read a reset of 1.2e7 ns
  Cause: on the extracted cell a pulse at code 7 stayed high past the end of its comparison's
  window, and the deck interpolated the pulse's end between two samples that were both high, so
  ta_reset_ns read 1.2e7 ns at tt and 9.4e7 ns at ss (``signoff sim`` of the tadet deck on a
  scratch configuration with the layout key), a figure that is no time.
  Fix: the end is interpolated only where the next sample is low; a pulse still high at the
  window's end reads as lasting the window out. The extract now reads 19.5 ns at tt, which fails
  the row as it should, and the schematic's figures are unchanged (3.598 ns at tt).
