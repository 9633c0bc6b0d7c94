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
