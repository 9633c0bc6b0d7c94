Strobe PLL datasheet
====================

The strobe PLL multiplies a 50 MHz reference by N = 8 to 16 and gives four quadrature phases
from 400 to 800 MHz to the DDR PHY's strobe path. It is an integer-N charge-pump loop. The
detector is a tri-state PFD with a resettable time amplifier (TA) in front of it, so the pump
sees a pulse A times wider than the phase error at its inputs. The pump current then needs to be
only 1/A of what a plain PFD would need for the same bandwidth, and the pump's noise and mismatch
reach the input divided by A.

This is the first cut. Every block is a schematic on the kit's devices with estimated wire loads,
and nothing is drawn yet. The sequencing and calibration logic and the loop model are not built,
so the loop is run from preset codes. Every figure below names the run that made it. All are from
schematic simulations, and none is from a model or an extracted layout.

Normal operation
----------------

After power-up the bias and regulator start, ``kick`` holds the ring in its differential mode and
is then released. In the finished product the sequencer picks a band, counts the ring's gain and
trims the TA gain and pump current. Here those codes are given by hand. The filter is preset and
the divider and detector leave reset on one reference edge, and the loop pulls the feedback edge
onto the reference edge.

The loop settings at tt are band 2, TA gain code 2 (A = 4.43) and pump code 9 (11.25 uA), so
A*Icp = 50 uA. The ring's gain near 800 MHz is about 185 MHz/V at tt, higher than the 120 MHz/V
of the plan, so A*Icp is lower than the plan's 77 uA by the same ratio and the loop gain is
unchanged.

Pins of pll_top
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - 50 MHz reference, CMOS levels
   * - ``pd``, ``ldo_en``, ``kick``
     - in
     - bias power-down, regulator enable, ring start hold
   * - ``band[4:0]``
     - in
     - ring band; frequency falls as the code rises
   * - ``ta_en``, ``ta_gain[2:0]``
     - in
     - TA in the path, and its gain A = 3 * 1.21^code
   * - ``icp[3:0]``
     - in
     - pump current, 1.25 uA a step
   * - ``pre_en``, ``pre_sel[1:0]``
     - in
     - filter preset to vlo (00), vmid (01) or vhi (10)
   * - ``n[4:0]``, ``div_rst``
     - in
     - divide ratio 8 to 16, and synchronous divider reset
   * - ``pfd_rst``
     - in
     - detector and TA reset
   * - ``cnt_en``, ``cnt_clr``
     - in
     - frequency-count gate and clear
   * - ``clk_q0``, ``clk_q90``, ``clk_q180``, ``clk_q270``
     - out
     - quadrature outputs, 100 fF each
   * - ``cnt_ck``, ``cnt_lsb[2:0]``
     - out
     - divide-by-8 counter clock and prescaler state
   * - ``vctrl``
     - out
     - control voltage, for test

Results over corners
--------------------

The tables below come from one ``signoff run signoff/pll.toml`` of commit ca6fdc7, whose circuits
are the ones in this release. The corners are tt at 1.80 V and 27 C, ss at 1.71 V and 125 C with
high R and C, and ff at 1.89 V and -40 C with low R and C. Every figure is from schematic
transistors. A figure in bold misses its limit and stands in ``signoff/pending``.

Oscillator and phases (``osc`` bench: regulator, ring and phase buffers)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - lowest frequency, band 31 at vctrl 0.5 V
     - at most 400 MHz
     - 245.7 MHz
     - 246.3 MHz
     - 274.4 MHz
   * - highest frequency, band 0 at vctrl 1.3 V
     - at least 800 MHz
     - 964.6 MHz
     - 937.6 MHz
     - 1063.9 MHz
   * - least overlap of adjacent bands
     - at least 10%
     - 63.1%
     - 21.2%
     - 72.6%
   * - start from p = n after kick
     - at most 20 ns
     - 3.9 ns
     - 4.9 ns
     - 3.6 ns
   * - ring supply sensitivity (1/f) df/dvreg
     - at most 0.3 /V
     - **0.39 /V**
     - **0.52 /V**
     - **0.61 /V**
   * - Kvco near 800 MHz
     - (plan 120 MHz/V)
     - 183 MHz/V
     - 99 MHz/V
     - 246 MHz/V
   * - systematic quadrature spacing error
     -
     - 0.39 deg
     - 0.05 deg
     - 0.63 deg
   * - ring power from vreg near 800 MHz
     - (plan 3 mW)
     - 1.97 mW
     - 2.28 mW
     - 1.88 mW
   * - phase buffer power near 800 MHz
     - (plan 3.5 mW)
     - 3.75 mW
     - 3.64 mW
     - 4.00 mW

The ring's supply sensitivity misses its budget. The pfet threshold in this model set is close to
1 V, so a ring on 1.4 V has little overdrive and its frequency follows vreg. We moved the ring's
pull-downs onto a shared node held by a current sink, which took the figure from 1.7 /V to 0.39 /V
at tt. What is left comes from the sink's own reference and output conductance. The ring's gain
also spreads by 2.5 times over corners, which the bandwidth trim has to absorb.

Detector, pump and filter (``tadet`` bench)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - TA gain, code 0 and code 7
     - about 3 and 12
     - 2.99, 11.54
     - 2.98, 11.88
     - 2.92, 11.00
   * - largest gain step between codes
     - at most 1.22
     - **1.2235**
     - **1.253**
     - **1.236**
   * - linearity within +-100 ps
     - at most 10%
     - 3.9%
     - 3.5%
     - 3.8%
   * - least large-signal slope, out to +-10 ns
     - at least 1
     - 1.15
     - 1.25
     - 1.09
   * - wrong signs over +-10 ns
     - 0
     - 0
     - 0
     - 0
   * - TA offset, nominal devices
     - +-10 ps
     - -1.1 ps
     - -1.7 ps
     - -0.8 ps
   * - reset after the later edge
     - at most 5 ns
     - 3.5 ns
     - **5.40 ns**
     - 2.3 ns
   * - pump current error
     - at most 4%
     - 0.08%
     - 0.62%
     - 0.10%
   * - pump up/down mismatch
     - at most 3%
     - 0.12%
     - 0.69%
     - 0.12%
   * - preset settling to 1 mV
     - at most 160 ns
     - 84.8 ns
     - 108.9 ns
     - 86.2 ns

Static phase error of the detector, pump and filter (``detector`` bench, 30 mismatch seeds at tt):
the worst seed gives **56.6 ps** against 50 ps, and the seeds range from 9.0 to 56.6 ps. Four
seeds lie above 45 ps. The budget assumed 12 ps, so the first-cut detector's matching is far from
its plan. The reference spur is -68.3 dBc at its worst corner (stretch limit -35 dBc), from the
pump current's first harmonic through the nominal filter and a ring gain of 0.15 /V at 800 MHz.

Divider (``div`` bench)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ratios 8 to 16 wrong at 960 MHz
     - 0
     - 0
     - 0
     - 0
   * - prescaler count error
     - at most 1
     - 0
     - 0
     - 0
   * - tap to feedback delay
     - at most 250 ps
     - 158 ps
     - 209 ps
     - 125 ps
   * - power at 800 MHz, counter running
     - at most 1.5 mW
     - 0.48 mW
     - 0.45 mW
     - 0.52 mW

The first feedback edge after ``div_rst`` falls comes on the (N+2)th oscillator edge, and
``cnt_ck`` rises on the 7-to-0 step of the prescaler. Both counts hold when ``cnt_en`` falls and
clear on ``cnt_clr``, so the count is 8 times the ``cnt_ck`` edges plus ``cnt_lsb``.

Bias, regulator and start-up (``ldo`` and ``startup`` benches)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - vreg at 2 mA
     - 1.33 to 1.47 V
     - 1.402 V
     - 1.367 V
     - 1.431 V
   * - dropout at 3 mA
     - at most 200 mV
     - 121 mV
     - 125 mV
     - 114 mV
   * - least PSRR, 1 to 3 MHz
     - at least 40 dB
     - 42.0 dB
     - 40.3 dB
     - 42.7 dB
   * - least PSRR, 3 to 20 MHz
     - at least 35 dB
     - 38.1 dB
     - 36.9 dB
     - 39.9 dB
   * - least phase margin, 0.3 and 3 mA
     - at least 45 deg
     - 49.6 deg
     - 53.2 deg
     - 47.7 deg
   * - bias ready after pd falls
     - at most 500 ns
     - 168 ns
     - 334 ns
     - 261 ns
   * - vreg ready after pd falls
     - at most 1000 ns
     - 572 ns
     - 737 ns
     - 409 ns
   * - preset vlo to vhi after power-up
     - at most 160 ns
     - 127 ns
     - 159 ns
     - 120 ns

The regulator carries 1.2 nF of MIM capacitor, about 0.6 mm2, because 400 pF left the PSRR at
20 MHz at 24 dB. The preset after power-up meets 160 ns at ss with less than 1 ns to spare.

TA gain per code (``tadet`` bench, same run)

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 2.99
     - 3.66
     - 4.43
     - 5.39
     - 6.55
     - 7.89
     - 9.52
     - 11.54
   * - ss
     - 2.98
     - 3.74
     - 4.52
     - 5.48
     - 6.76
     - 8.19
     - 9.87
     - 11.88
   * - ff
     - 2.92
     - 3.61
     - 4.32
     - 5.14
     - 6.19
     - 7.48
     - 9.11
     - 11.00

Every code stays within 7% of its tt value at ss and ff.

The time amplifier
------------------

The TA comes from the resettable low-noise time amplifier of the report "Frequency Discriminator
Based Phase Noise Filter (PNF) for Ultra-Clean Local Oscillator (LO)/Clock, Evolving at Commercial
Timescales", section 1.2.2. There it was tuned for noise, and its gain was left to float with
process and was not linear. Here the gain sets the loop bandwidth, so we changed two things. The
gain is a ratio of like devices, so it holds over corners, and it is selected by a 3-bit code so
that the calibration can trim it. Each channel fires once per edge and is re-armed only by the
reset after both edges, so an error far beyond the linear range, or a missing edge, still gives
PFD behaviour of the right sign and at least unity gain.

In this first cut each half of the TA has a ramp node with a 242 fF MIM capacitor, precharged to
vdd. From its own input edge a slow unit leg discharges it, and the fast leg of the selected code
adds to that current until both edges have arrived. Both halves then ramp at the slow rate, so the
crossing times differ by A times the input skew, with A the ratio of fast plus slow to slow
current. The legs are stacks of the same shape with their gates at vdd, so the ratio holds over
corners and the ramp capacitor cancels. The report's charge-transfer form, with an explicit
capacitor on node A and code-switched load units on node B, is not built yet. Switching load
units onto one ramp node at the second edge shares charge and brings the time gain back towards
one, so that form needs its own transfer device and is listed as pending.

The pump runs at Icp = 11.25 uA for A*Icp = 50 uA, so its noise and its mismatch (0.12% with
nominal devices at tt) reach the input divided by 4.4.
The comparison of input-referred noise and static phase error with and without the TA, from the
same benches, is not made yet, nor is the detector drawn, so its area is not known.

Closed loop
-----------

The whole transistor loop took 45 minutes of CPU for 0.9 us at tt, over the 30 minutes a corner
that CI allows, so the ``loop`` bench runs the two-run form at every corner.

1. A tuning run of regulator, ring and phase buffers at band 2 reads the ring's frequency at vctrl
   0.8, 1.0 and 1.2 V. The pair of points around 800 MHz gives the ring's gain and the preset
   voltage for 800 MHz.
2. The settling run puts that line into a behavioural oscillator and a divide-by-16, around the
   transistor detector, pump, filter and bias. The loop starts with the filter at the preset
   voltage and the reference 50 ps ahead of the first feedback edge, and runs for 0.6 us. The lock
   error is the largest phase error at the detector inputs over the last ten reference cycles, and
   the static phase error is their mean.
3. The check run is the whole transistor loop ``pll_top``, started the same way, for ten
   reference cycles. It shows that every feedback period holds exactly 16 ring cycles and that
   every cycle with an error over 15 ps moves the charge on the filter capacitors the way the
   error asks. The power is read here.

The figures below are from ``signoff sim signoff/pll.toml loop`` at each corner, on this release's
bench, with band 2, TA gain code 2 and pump code 9 at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ring gain at band 2, tuning run
     -
     - 183 MHz/V
     - 98 MHz/V
     - 258 MHz/V
   * - preset vctrl for 800 MHz, tuning run
     -
     - 1.033 V
     - 1.156 V
     - 0.725 V
   * - lock error, last ten cycles, settling run
     - at most 20 ps
     - 1.09 ps
     - 12.7 ps
     - 5.70 ps
   * - static phase error, settling run
     - at most 50 ps
     - 0.65 ps (feedback early)
     - 11.9 ps (late)
     - 5.2 ps (late)
   * - ring cycles per feedback period, check run
     - 16
     - 16
     - 16
     - 16
   * - cycles judged and corrected the right way, check run
     - all judged
     - 9 of 9
     - 9 of 9
     - 9 of 9
   * - phase error at the first and tenth cycle, check run
     -
     - 48.0, -84.4 ps
     - 48.6, -124.3 ps
     - 49.4, -291.9 ps
   * - power of the analog blocks, check run
     - at most 14 mW
     - 7.51 mW
     - 7.52 mW
     - 7.57 mW

In the check run the phase error does not stay near 50 ps. At tt the ring's frequency creeps up
by about 0.2% over the first 100 ns after ``kick`` is released (the tuning run shows the same creep
at a fixed vctrl), and at ss and ff the preset also lies off the tuning points, so the feedback
edge drifts early and the loop pulls vctrl down to follow it. Ten
cycles are too few to settle that, which is why the lock error comes from the settling run.

Bring-up
--------

The loop was first closed at tt with every block behavioural (bench-only models in
``benches/behavioural``), and the blocks were then swapped for their transistors one at a time.
These runs used the first version of the loop bench, one closed run with the reference 50 ps
ahead of the first feedback edge and the detector released with the divider. They are repeated by
``make loop-behavioural REAL="..."``, which now runs the present bench in one closed run.

.. list-table::
   :header-rows: 1

   * - Transistor blocks
     - Run length
     - Lock error, last ten cycles
   * - none
     - 1.4 us
     - 7.7 ps
   * - lpf
     - 1.4 us
     - 6.6 ps
   * - lpf, bias
     - 1.4 us
     - 6.6 ps
   * - lpf, bias, tadet
     - 1.4 us
     - 9.2 ps
   * - lpf, bias, tadet, cp
     - 0.9 us
     - 3.8 ps
   * - lpf, bias, tadet, cp, div
     - 0.9 us
     - 7.5 ps
   * - all eight
     - 0.9 us
     - 44.7 ps, still settling

In the last run a reference edge reached the detector about 20 ns before the first feedback edge,
because the divider's first edge comes N + 2 ring cycles after its release. The pump ran for the
whole 20 ns, and the loop was still 34 ps off at the end of the run. The bench now releases the
detector one reference period ahead of the edge that meets the first feedback edge, as the
sequencer releases it on a reference edge. Even from that start the whole transistor loop pulled
the error down steadily from 0.9 ns, and drew 7.46 mW.

Quadrature spacing (``quad`` bench)
-----------------------------------

The ``quad`` deck runs the ring and the phase buffers with 100 fF on each output and the
divider's clock inverter on the tap. vreg comes from 1.40 V through 2 Ohm with 200 pF, vdd
through 0.5 Ohm with 50 pF, and vctrl sits at vmid behind the filter's 20 kOhm and 0.7 pF. One
transient releases the kick at 0.5 ns and steps the band from 31 down to 0. Each band is held
0.4 ns plus 2.4 ring periods and read over one whole cycle after one period of settling. The
figure is the largest error of any spacing of adjacent outputs against 90 deg, on rising and on
falling edges, over every band. The figures below are from schematic transistors at tt.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest spacing error
     - Worst band
   * - nominal devices (``signoff sim signoff/pll.toml quad --corner tt_1v80_27C --samples 0``)
     - 0.42 deg
     - 15
   * - 20 mismatch seeds (``signoff sim signoff/pll.toml quad --corner tt_1v80_27C``)
     - 0.99 to 3.16 deg
     - 0 to 15
   * - worst seed (seed 10)
     - 3.16 deg (limit 4 deg)
     - 0

A seed costs about 78 CPU-seconds, and the 20 seeds 26 CPU-minutes. The error in degrees hardly
changes from band 31 to band 0, so the ring's own mismatch sets most of it. Driven by one common
edge, the phase buffers alone give 3.9 ps rms between adjacent outputs over 10 seeds, against a
budget of 2 ps. A first inverter of 8 um by 8 um would meet it (2.0 ps) but slows the ring by 15%,
so the buffers keep their sizes while the quadrature row holds.

Supply sensitivity and buffer noise (``supply_delay`` deck)
-----------------------------------------------------------

The deck runs the ring in band 0 at vmid with the phase buffers and the divider at N = 8, and
steps vdd by 20 mV in one transient. The noise figure is an estimate from .noise of one buffer
chain held at its trip point, referred to timing by the ring's edge slope there. The figures are
from schematic transistors (``signoff sim signoff/pll.toml supply_delay``), and the three corners
took 409 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - divider delay per volt of vdd, ring tap to fb
     - -294 ps/V
     - -371 ps/V
     - -208 ps/V
   * - phase buffer delay per volt of vdd
     - -132 ps/V
     - -143 ps/V
     - -113 ps/V
   * - phase buffer timing noise, one-sided white (estimate)
     - 1.16e-36 s2/Hz
     - 2.31e-36 s2/Hz
     - 5.22e-37 s2/Hz
