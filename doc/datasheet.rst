Strobe PLL datasheet
====================

The strobe PLL multiplies a 50 MHz reference by N = 8 to 16 and gives four quadrature phases
from 400 to 800 MHz to the DDR PHY's strobe path. It is an integer-N charge-pump loop. The
detector is a tri-state PFD with a resettable time amplifier (TA) in front of it, so the pump
sees a pulse A times wider than the phase error at its inputs. The pump current then needs to be
only 1/A of what a plain PFD would need for the same bandwidth, and the pump's noise and mismatch
reach the input divided by A.

Every analog block is a schematic on the kit's devices with estimated wire loads, except the
detector, which is drawn and whose schematic carries no wire loads now that its extraction
exists. The control logic ``pll_ctrl`` powers the loop up, finds the band, counts the ring's
gain and trims the TA gain and pump current, and the event-driven loop model around the
Verilated logic gives lock time, bandwidth, jitter and peaking from block runs at each corner.
Every figure below names the run that made it and says whether it comes from the model or from
schematic transistors, or from an extracted layout where the section says so (the detector's
and the routed logic's).

Normal operation
----------------

After reset the sequencer in ``pll_ctrl`` takes the loop through its calibration, clocked by the
50 MHz reference. The register map and the states are in ``doc/registers.rst``.

.. list-table::
   :header-rows: 1

   * - State
     - What happens
     - Reference cycles
     - Time
   * - POWERUP
     - bias and regulator start, ``kick`` holds the ring in its differential mode, the filter is
       preset to vmid, and ``kick`` is released at the end
     - 50
     - 1.0 us
   * - BAND
     - binary search over the 32 bands at vmid, then the bracketing neighbour, keeping the band
       whose count lies nearest 16 * N
     - 144
     - 2.9 us
   * - KVCO
     - counts over 128 cycles at vlo, vmid and vhi
     - 420
     - 8.4 us
   * - TRIM
     - the ring's gain at the vctrl of lock from the three counts, then the TA code and pump
       code whose A * icp times that gain lies nearest K * N
     - 21
     - 0.42 us
   * - RELEASE
     - preset off, divider released, detector released on the next falling reference edge
     - 1
     - 20 ns
   * - TRACK
     - 64-cycle counts; ``locked`` after two in a row within 1 of 64 * N
     - until loss of lock
     -

The calibration reaches RELEASE 635 cycles (12.7 us) after reset, and the loop then pulls in from
the preset. Because Icp, vhi - vmid and the filter resistor all follow the bias unit current and
the same resistor type, the product A * icp * gain / N that the trim holds fixes the loop gain
whatever the corner. K resets to 380, set from the model bench's transistor parameters at the
three corners.

The band is searched once, at the temperature of the calibration, and held through TRACK. The
ring's fixed sink share is a diode voltage over a res_high_po resistor, so at a fixed band and
vctrl the ring moves by only a few percent from -40 to 125 C, and the loop can follow a die that
warms or cools through the whole range without a new search. The ``temp_hold`` bench picks the
band as the search does at -40, 27 and 125 C for N = 8, 12 and 16 and reads each pick at vctrl
0.5 and 1.3 V at all three temperatures. N * 50 MHz stays at least TEMP_HOLD_MARGIN inside the held
band's window at tt, ss and ff (CI run of this release), and 3.10% at tt 1.71 and 1.89 V, 3.17% at
ss 1.89 V and 5.61% at ff 1.71 V (``make temp-hold-supplies``). All are schematic figures. A die
that moves further than the margin allows raises ``lol``, and with auto recalibration set the
sequencer searches again.

The plot below shows the model's lock from reset at N = 16 and tt, with the ring frequency and the
phase error at the detector against time and the band search, KVCO counts and trim shaded. It
comes from the loop model (``pllmodel --lock-out``) on the tt parameter file of the clean-clone
CI run of commit e2a8656, drawn by ``python3 doc/plots.py`` on that run's spec folder.

.. image:: lock_transient.png
   :width: 600px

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

Loop figures from the model
---------------------------

The ``model`` bench runs short block decks at each corner (tuning table of every band at five
vctrl points, TA gain per code, pump current per code, filter values, divider delay, start-up
times, the ring's supply transfer, the regulator's rejection, noise and supply delays), writes the
model's parameter file and runs ``pllmodel`` with the Verilated ``pll_ctrl``. The figures below
come from the model bench in the clean-clone ``.ci/run`` of commit 1cfafd4. They
are model figures on parameters from schematic transistors. Random jitter is an estimate from
.noise and the ring's impulse sensitivity.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - lock time from reset, worst of N = 8, 12, 16
     - at most 20 us
     - 15.06 us
     - 15.40 us
     - 15.96 us
   * - least -3 dB bandwidth after trim, N = 8 to 16
     - at least 2 MHz
     - 2.70 MHz
     - 2.69 MHz
     - 2.58 MHz
   * - greatest -3 dB bandwidth after trim, N = 8 to 16
     - at most 4 MHz
     - 2.86 MHz
     - 3.39 MHz
     - 2.76 MHz
   * - jitter peaking, worst N (stretch)
     - at most 1.5 dB
     - 0.82 dB
     - 0.67 dB
     - 1.08 dB
   * - random jitter, 10 kHz to 25 MHz at 800 MHz (estimate)
     - at most 12 ps
     - **30.8 ps**
     - **37.4 ps**
     - **34.0 ps**
   * - deterministic jitter, 20 mV on vdd, worst of 1 to 20 MHz
     - at most 40 ps
     - 25.0 ps
     - 36.9 ps
     - 19.7 ps
   * - trim at N = 16: band, TA code, pump code
     -
     - 2, 3, 8
     - 2, 2, 15
     - 3, 2, 9

The random-jitter estimate by source, in ps rms at 800 MHz, each source shaped by the loop:

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - ring (phase noise of the free-running ring)
     - 30.82
     - 37.37
     - 33.98
   * - detector and pump, referred to the detector input
     - 0.46
     - 0.60
     - 0.34
   * - filter resistor
     - 0.63
     - 0.38
     - 0.64
   * - phase buffers
     - 0.005
     - 0.008
     - 0.004

The ring sets the random jitter. Its L(1 MHz) is about -77 dBc/Hz at 800 MHz against the -95
dBc/Hz of its budget, because the flicker noise of its sink and bias devices reaches the frequency
through the tuning gain. The row stands in ``signoff/pending``. The deterministic jitter takes the
ring's supply path through the regulator only. A 20 MHz sine on vdd moves the ring 3 to 4 times
more than that path predicts, through the ring's own vdd pin, so the figure reads low until that
path is mended (``ring_vdd_path`` in ``signoff/pending``).

The plot below shows the output phase noise at 800 MHz and tt by source after the loop's shaping,
which is the model's estimate that ``rj_800_ps`` integrates (29.2 ps in this run). It comes from
the loop model (``pllmodel --noise-out``) on the tt parameter file of the clean-clone CI run of
commit e2a8656, drawn by ``python3 doc/plots.py`` on that run's spec folder.

.. image:: phase_noise_sources.png
   :width: 600px

Area
----

The area estimate of every block is in ``doc/area.rst``: 0.198 mm2 for the analog blocks,
0.151 mm2 of it the regulator, against 0.25 mm2 for the whole PLL. The logic synthesises to
0.053 mm2 of sky130_fd_sc_hd cells (``make rtl``, Yosys at tt, before placement), which the
estimate does not count.

Routed logic
------------

The stock OpenROAD flow routes ``pll_ctrl`` on sky130hd (``flow/run.sh``, run as ``signoff sim
signoff/pll.toml flow`` on commit a7ebc35, whose flow inputs are unchanged since). It places 6,409
cells of 61,779 um2 in a square die of 385 by 385 um (0.148 mm2, 40% core utilisation), and
detailed routing ends with no DRC or antenna violation. The flow extracts the routed parasitics
with OpenRCX, and the script then times the final layout with one corner loaded at a time, with the
5% early and late derate of ``flow/pll_ctrl.sdc``.

.. list-table::
   :header-rows: 1

   * - Corner (Liberty)
     - Worst setup slack
     - Worst hold slack
   * - slow (ss, 100 C, 1.60 V)
     - 0.244 ns
     - 0.216 ns
   * - fast (ff, -40 C, 1.95 V)
     - 3.562 ns
     - 0.100 ns

The worst setup path at the slow corner is the 10-bit counter at its 5 ns cnt_ck period. The
flow's power report gives 6.6 mW at the slow corner, with OpenSTA's default switching activity
and both clocks running all the time. The counter clock runs only while a count window is open,
so the counter's share of this estimate reads high. The routed netlist also passes the reset test on the kit's
functional cell models in Icarus (``make reset-test-routed``), with no unknown output.

Results over corners
--------------------

Each table below names the run that made it. The corners are tt at 1.80 V and 27 C, ss at
1.71 V and 125 C with high R and C, and ff at 1.89 V and -40 C with low R and C. Every figure is
from schematic transistors. A figure in bold misses its limit and stands in ``signoff/pending``.

Oscillator and phases (``osc``, ``ring_supply`` and ``ring_noise`` benches)

The figures in this table come from ``signoff sim signoff/pll.toml BENCH --corner CORNER`` on the
circuits of commit dcae937, with the regulator of that commit feeding the ring, and are from
schematic transistors. Phase noise is an estimate; at ff it comes from the ``ring_noise`` deck of
commit 89567e4, which took the sink noise from a second ring with its nodes held, and at tt and ss
from this release's deck, which holds the ring itself (the older deck gave -77.2 and -76.2 dBc/Hz
at 1 MHz there).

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
     - 960.6 MHz
     - 929.2 MHz
     - 1064.5 MHz
   * - least overlap of adjacent bands
     - at least 10%
     - 60.6%
     - 21.5%
     - 72.3%
   * - start from p = n after kick, band 2
     - at most 20 ns
     - 3.42 ns
     - 4.86 ns
     - 4.16 ns
   * - ring supply sensitivity, worse of 0.3 ns and 50 ns after a 25 mV step
     - at most 0.3 /V
     - **0.44 /V**
     - **0.60 /V**
     - **0.53 /V**
   * - the same settled (``ring_supply``)
     -
     - 0.38 /V
     - 0.60 /V
     - 0.45 /V
   * - the same just after the step, one-pole fit (``ring_supply``)
     -
     - 0.44 /V
     - 0.55 /V
     - 0.54 /V
   * - time constant of the fit (``ring_supply``)
     -
     - 22.4 ns
     - 7.7 ns
     - 11.7 ns
   * - 20 mV at 20 MHz on vdd, (1/f) df per volt of vdd (``ring_supply``)
     -
     - 0.0180 /V
     - 0.0211 /V
     - 0.0182 /V
   * - the same predicted from vreg ripple and the step fit
     -
     - 0.0047 /V
     - 0.0078 /V
     - 0.0047 /V
   * - Kvco in band 2 at vctrl 0.9 V (``ring_noise``)
     -
     - 204 MHz/V
     - 142 MHz/V
     - 272 MHz/V
   * - ring power from vreg, band 2 at vctrl 0.9 V
     - at most 3 mW
     - 1.96 mW
     - 2.17 mW
     - 1.94 mW
   * - phase noise at 1 MHz, scaled to 800 MHz, estimate
     - at most -95 dBc/Hz
     - **-77.1 dBc/Hz**
     - **-76.0 dBc/Hz**
     - **-76.6 dBc/Hz**
   * - phase noise at 100 kHz and 10 MHz, estimate
     -
     - -50.9 and -105.0 dBc/Hz
     - -50.3 and -104.3 dBc/Hz
     - -49.9 and -104.0 dBc/Hz

The ring's supply sensitivity still misses its budget. In the first cut the bias node pb and the
shared pull-down node vgnd were decoupled to vss and lagged a vreg step by 4 to 5 ns, so a fast
step read up to 1.5 /V. Both now hold to vreg, and a fast step reads within 0.1 /V of a slow one,
but the settled figure stays near 0.38 /V at tt and 0.6 /V at ss. With the sink's gate held still
the ring alone reads 0.14 /V at tt and 0.52 /V at ss, so the rest is the ring itself: the
pull-ups on 1.4 V have about 0.4 V of overdrive against a pfet threshold near 1 V.

The 20 MHz sine on vdd moves the ring three to four times more than the regulator's ripple on vreg
and the ring's step response predict, so a path from vdd to the ring's frequency that bypasses the
regulator dominates at 20 MHz. Hand runs of the ``ring_supply`` deck at tt with one block on a clean
vdd point at the ring's own vdd pin, which drives the run switch's gate through the kick inverter:
0.0110 /V with that pin clean and 0.0271 /V with the phase buffers clean. The phase noise estimate is set by the sink and bias flicker noise
through Kvco; the ring nodes' own devices give about -95 dBc/Hz at 1 MHz at tt. The ring's gain spreads
over corners, which the bandwidth trim has to absorb. The osc deck reads each band's frequency from
a half period of ck0 - ck4, which by the ring's symmetry is exact, so every band is read within
6.5 ns of its switch in one transient.

The tuning curves below are from schematic transistors in the clean-clone CI run of commit
e2a8656 (``python3 doc/plots.py`` on that run's spec folder). The lines are the model bench's
tuning deck at five vctrl points, and the circles are the osc deck's band table at 0.5 and
1.3 V. The two decks agree within 1.6% at 0.5 V and within 1% at 1.3 V, except in band 0, where
the band table reads 2.4 to 3.5% lower at 1.3 V. The cause is not traced.

.. image:: tuning_curves.png
   :width: 600px

Detector, pump and filter (``tadet`` bench)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - TA gain, code 0 and code 7
     - about 3 and 11.6
     - 3.05, 11.11
     - 2.99, 11.00
     - 3.09, 11.19
   * - largest error against A = 3*1.213^code
     - at most 7%
     - 4.1%
     - 5.1%
     - 3.5%
   * - largest gain step between codes
     - at most 1.22
     - 1.212
     - 1.215
     - 1.212
   * - linearity within +-100 ps
     - at most 10%
     - 3.9%
     - 4.3%
     - 6.5%
   * - least large-signal slope, out to +-10 ns
     - at least 1
     - 1.04
     - 1.06
     - 1.02
   * - wrong signs over +-10 ns
     - 0
     - 0
     - 0
     - 0
   * - TA offset, worst code, nominal devices
     - +-10 ps
     - -0.81 ps
     - -1.01 ps
     - -0.65 ps
   * - reset after the later edge
     - at most 5 ns
     - 3.60 ns
     - **6.52 ns**
     - 2.34 ns
   * - detector power at 50 MHz
     - at most 0.5 mW
     - 0.28 mW
     - 0.28 mW
     - 0.30 mW
   * - wrong signs around a missing feedback edge and a second one inside the reset
     - 0
     - 0
     - 0
     - 0
   * - pump current error (``cp`` bench)
     - at most 4%
     - 0.08%
     - 0.63%
     - 0.11%
   * - pump up/down mismatch (``cp`` bench)
     - at most 3%
     - 0.12%
     - 0.69%
     - 0.13%
   * - preset settling to 1 mV (``lpf`` bench)
     - at most 160 ns
     - 84.8 ns
     - 108.8 ns
     - 86.3 ns

The pump's current error and up/down mismatch come from the ``cp`` deck (``signoff sim
signoff/pll.toml cp`` at each corner, schematic), which reads the up and down currents of codes 8,
12 and 15 at vctrl 0.5, 0.9 and 1.3 V from DC operating points, each against the code times the
unit current that the bias cell really gives. It replaces the tadet bench's pump part and reads
the same figures to seven digits. With the pump's reference diode at four units instead of eight
(``tests/faults/circuit_pump_mirror.patch``, applied to a copy and run by hand at each corner),
the current error reads 99.93% at tt, 99.90% at ss and 99.95% at ff against 4%.

The TA figures come from the plain ``tadet`` deck on the charge-transfer TA (``signoff sim
signoff/pll.toml tadet`` at each corner, this release's deck and schematic without wire-load
estimates, segments of 10 to 30 units). It drives the detector into copies of the pump's steering switches, runs the
skews within 100 ps of every code at a 50 ps step ceiling and the 1 and 10 ns skews, the power and
the edge cases at 200 ps, and reads each comparison's output as the up area less the dn area. With
up and dn swapped in a copy of the detector, every code's gain reads negative, the gain error
200%, the least large-signal slope -2.9 and all 64 skews and all four edge comparisons take the
wrong sign. With the node-B segment of code 3 switched by the code 4 line
(``tests/faults/circuit_ta_segment.patch`` on a copy, tt), code 3 reads the gain of code 2, and the
gain error reads 17.9%, the largest step 1.45 and the least step 0.99996. The preset settling
comes from the ``lpf`` deck, which reads the Python bench's figures
to four digits at every corner.

Static phase error of the detector, pump and filter (``detector`` bench, schematic, at the codes
the trim rule picks with K = 380, the reset value of pll_ctrl, from the bench's own ring run at
each corner, figures from the clean-clone ``.ci/run`` of commit e2a8656 with the charge-transfer
TA and its refitted segments). With nominal devices at tt the trim picks ta_gain 4 and icp 7 from a
ring gain of 174 MHz/V, and the error is 3.5 ps, with 1.1 ps between vctrl 0.5 and 1.3 V. At ss it
picks 3 and 13 from 93 MHz/V (6.3 ps), and at ff 3 and 8 from 219 MHz/V (5.5 ps). The 30 mismatch
seeds at tt run at the nominal tt codes. With the first-cut TA they gave 5.6 to 36.6 ps, the worst
at sample 17, and with the charge-transfer TA of this release 2.8 to 36.5 ps, the worst at sample
6, against 50 ps.
Over 10 seeds at codes 0, 3 and 7 the TA alone moves its zero by 6.0 ps rms, nearly the same at
every code, so the spread comes from the input buffers, edge capture and arm drivers that both
TAs share rather than from the comparators. The reference spur, from the pump's ripple through the filter and
the ring gain measured at that corner, is -81.5 dBc at tt, -80.2 dBc at ss and -73.1 dBc at ff
(stretch limit -35 dBc, same run).

A mismatch seed of the bench skips the ring run and the spur, and starts its operating point from
node guesses. It took 50 to 79 CPU-seconds (59 on average) on a machine loaded with other runs,
where a nominal run took 187 at tt, 175 at ss and 339 at ff. The 33 runs took 41.6 CPU-minutes,
still over the bench's 30-minute share (``signoff sim signoff/pll.toml detector -j 2``, commit
f6ab74a). The node guesses moved no seed's error by more than 0.19 ps.

The detector and pump timing noise at the detector input (``det_noise`` deck, ``signoff sim
signoff/pll.toml det_noise`` at each corner on commit 464b212, schematic, an estimate from .noise
at the bias points, ta_gain 4 and icp 7 at every corner) is 2.05e-31 s^2/Hz at tt, 2.09e-31 at ss
and 1.66e-31 at ff, one-sided and white, about 0.45 fs/sqrt(Hz) at tt, and the TA gives 89% of
the variance there. The reference buffer's delay changes by -7.4 ps/V of vdd at tt, -4.5 at ss and
-6.9 at ff.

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

The regulator rows come from ``signoff sim signoff/pll.toml ldo --corner CORNER`` on the circuits of
commit dcae937, with 1.35 nF of output capacitance, and the bench of this release reads the same
figures. The start-up rows come from ``signoff sim signoff/pll.toml startup --corner CORNER`` on
the schematic transistors of this release at all three corners.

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
     - 42.6 dB
   * - least PSRR, 3 to 20 MHz
     - at least 35 dB
     - 39.0 dB
     - 37.1 dB
     - 41.1 dB
   * - least phase margin, 0.3 and 3 mA
     - at least 45 deg
     - 53.6 deg
     - 54.0 deg
     - 54.2 deg
   * - bias ready after pd falls
     - at most 500 ns
     - 168 ns
     - 334 ns
     - 253 ns
   * - vreg ready after pd falls
     - at most 1000 ns
     - 567 ns
     - 682 ns
     - 419 ns
   * - preset vlo to vhi after power-up
     - at most 160 ns
     - 127 ns
     - 158 ns
     - 120 ns

The regulator's output capacitor is 1.35 nF: 340 nfet gate units of 20 by 20 um (1.06 nF) with two
270 by 270 um MIM tiles over them (0.29 nF), 0.15 mm2 in all, where the first cut's 1.2 nF of MIM
alone took 0.60 mm2. Gate capacitance alone (0.99 nF) cost 7 degrees of phase margin at 3 mA.
``ldo_psrr`` gives the rejection at 1, 2, 3, 5, 10 and 20 MHz for the model: 45.4, 42.3, 42.1, 43.9,
45.0 and 38.9 dB at tt, 42.4, 40.6, 41.3, 43.4, 42.1 and 37.0 dB at ss, and 47.9, 43.7, 42.6, 43.3,
47.1 and 41.0 dB at ff. The area of every block
is in ``doc/area.rst``. The preset after power-up meets 160 ns at ss with 2 ns to spare.

Each point of a DC sweep costs a whole operating point under the runs' HSPICE compatibility
setting, so the ``ldo`` bench solves the corner's supply once and sweeps the supply only from 1.66
to 1.40 V in 2 mV steps, where the dropout knee can lie. It reads the same 120.593 mV at tt as the
whole sweep to 1.20 V and takes 38 CPU-seconds at tt, 48 at ss and 97 at ff, where it took 101 at
tt. The ``startup`` bench runs on KLU, which took the same tt deck from 258 to 214 CPU-seconds in
two runs one after the other on the same loaded machine, and it takes 205 CPU-seconds at tt, 234 at ss
and 293 at ff.

TA gain per code (``tadet`` bench, charge-transfer TA, ``signoff sim`` at each corner on this release's deck and
schematic, chgtol 3e-15)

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
     - 3.05
     - 3.69
     - 4.46
     - 5.41
     - 6.42
     - 7.73
     - 9.25
     - 11.11
   * - ss
     - 2.99
     - 3.63
     - 4.39
     - 5.34
     - 6.37
     - 7.65
     - 9.14
     - 11.00
   * - ff
     - 3.09
     - 3.73
     - 4.49
     - 5.44
     - 6.44
     - 7.81
     - 9.32
     - 11.19

Every code stays within 2% of its tt value at ss and ff, and within 5.1% of the contract.

The time amplifier
------------------

The TA is the resettable low-noise time amplifier of the report "Frequency Discriminator Based
Phase Noise Filter (PNF) for Ultra-Clean Local Oscillator (LO)/Clock, Evolving at Commercial
Timescales", section 1.2.2, built so that its gain is a ratio of like capacitors. Each half has a
wide input NMOS, a small node A and a node-B load. Node A and node B are precharged to vdd while
the channel is idle. An explicit MIM C_A sits between node A and node B, and the code-selected
MIM units C_B sit between node B and ground.

When a channel's edge arrives, its input device M1 turns on as a current source of about 200 uA
and draws its current from node A through two steering switches. In this first phase the current
passes through C_A and C_B in series, so node A falls at s1 = I(1/C_A + 1/C_B). A fixed time
after both channels have armed, both halves switch together to the second phase, in which the
transfer device draws the same current from node B. Node A then follows node B and falls at
s2 = I/C_B. The channel that started first leads by s1 times the input skew when the phases
switch, so the two node-A voltages cross the shared comparator threshold A times the skew apart,
with

    A = s1/s2 = 1 + C_B/C_A.

The current cancels, so A does not follow the process corner, the supply or the bias. The gain
codes add thermometer segments of node-B units (code >= k for k = 1 to 7) through bottom-plate
switches scaled with each segment, so nothing switches at the edge. Each half has one
differential comparator against the shared threshold, and its offset reaches the input divided
by s1, which is nearly the same at every code. Beyond the linear range the early channel crosses
the threshold within its first phase, so the output skew stays larger than the input skew with
the right sign out to half a reference period.

The report's TA was optimised for noise, and its gain was left to the parasitic capacitance of
node A and the transfer rate of its devices. Here the gain sets the loop bandwidth, so node A
carries an explicit capacitor, the gain is a trimmed ratio, and the second phase runs on the same
current as the first. The phase-2 start comes from a starved stage whose sink mirrors M1 and whose
load is MIM, so the delay tracks C/I like the ramps and the late channel always has some first
phase.

The input devices are sized against their noise. The report's relation, S proportional to
C(eta*W + C)/W^3, favours a wide input device. In this kit the noise of M1 at 1 MHz is flicker
noise, which depends on length and current and hardly on width, so width buys nothing beyond
matching and the input buffer's load. The sweep below holds node A at its phase-1 bias point with
M1 at 190 uA and code 3 (``benches/ta_noise_sweep.sp``, tt, .noise, an estimate). The node-A noise
current is converted to time by s1, and the last column divides it by the gain as well.

.. list-table::
   :header-rows: 1

   * - M1 W/L (um)
     - gate capacitance
     - noise current at 1 MHz
     - node-A noise over s1
     - over s1 and A
     - gate drive power
   * - 5/0.5
     - 17 fF
     - 26.1 pA/sqrt(Hz)
     - 21.9 fs/sqrt(Hz)
     - 4.08 fs/sqrt(Hz)
     - 1.5 uW
   * - 10/0.5 (built)
     - 33 fF
     - 28.1 pA/sqrt(Hz)
     - 23.5 fs/sqrt(Hz)
     - 4.40 fs/sqrt(Hz)
     - 2.6 uW
   * - 20/0.5
     - 64 fF
     - 28.4 pA/sqrt(Hz)
     - 23.8 fs/sqrt(Hz)
     - 4.45 fs/sqrt(Hz)
     - 4.6 uW
   * - 40/0.5
     - 124 fF
     - 26.7 pA/sqrt(Hz)
     - 22.4 fs/sqrt(Hz)
     - 4.18 fs/sqrt(Hz)
     - 8.2 uW
   * - 20/1
     - 122 fF
     - 17.7 pA/sqrt(Hz)
     - 14.8 fs/sqrt(Hz)
     - 2.77 fs/sqrt(Hz)
     - 9.4 uW
   * - 20/2
     - 241 fF
     - 10.4 pA/sqrt(Hz)
     - 8.7 fs/sqrt(Hz)
     - 1.62 fs/sqrt(Hz)
     - 20.5 uW

The last column is a continuous-time figure for a ramp that runs at 1 MHz offset. The loop sees
the TA's noise once a reference period, as the crossing-time error of each comparison. The
``det_noise`` deck takes that view. It integrates M1's noise current over the two phases of the
transient, counts the first phase at full weight and the second divided by the gain, and samples
the result at 50 MHz. At tt with the trim codes (4 and 7) the detector reads 0.45 fs/sqrt(Hz) at
its input, 0.43 of it from the TA and 0.15 from the pump (``signoff sim signoff/pll.toml
det_noise --corner tt_1v80_27C`` on commit 56d8af8, schematic, estimate). That is well below the
detector's share of the random-jitter budget. A longer input device (20/2 um) would cut the TA's
part by about 2.7 but needs four times the gate charge and a larger hold capacitor, so it is left
for the next pass.

With and without the TA
~~~~~~~~~~~~~~~~~~~~~~~

The table compares the detector with ``ta_en`` at 1 and at 0 at tt, from the same decks on commit
464b212 (schematic). Both columns run at the codes that the trim picks with the TA, ta_gain 4
and icp 7. The trim in ``pll_ctrl`` takes A = 3*1.213^code whether or not ``ta_en`` is set, so it
picks the same codes with the TA bypassed. A trim that knew the bypassed gain of about 1.1 would
need icp near 42 for the same A*Icp, past the largest code of 15, and at icp 15 the loop gain would
still be 2.8 times short.

.. list-table::
   :header-rows: 1

   * - Figure
     - with the TA
     - TA bypassed
     - Run
   * - detector gain from 100 ps of skew
     - 6.60
     - 1.10
     - ``det_noise`` deck, ta_enable 1 and 0
   * - A*Icp from the skews of -40 to +40 ps, vctrl 0.9 V
     - 58.0 uA
     - 9.55 uA
     - ``detector`` bench, nominal devices
   * - pump noise at the detector input
     - 0.15 fs/sqrt(Hz)
     - 0.88 fs/sqrt(Hz)
     - ``det_noise`` deck, estimate
   * - TA noise at the detector input
     - 0.43 fs/sqrt(Hz)
     - none
     - ``det_noise`` deck, estimate
   * - detector noise at the detector input, in all
     - 0.45 fs/sqrt(Hz)
     - 0.88 fs/sqrt(Hz)
     - ``det_noise`` deck, estimate
   * - detector's share of the random jitter at 800 MHz
     - 0.92 ps
     - 1.78 ps
     - ``pllmodel`` on the model bench's tt parameter file, model estimate
   * - random jitter at 800 MHz, every source
     - 29.95 ps
     - 29.98 ps
     - ``pllmodel`` on the same file, model estimate
   * - static phase error, nominal devices
     - 1.7 ps
     - 18.6 ps
     - ``detector`` bench
   * - pump charge where up and dn are equally wide, referred to the input
     - 3.5 ps
     - 19.8 ps
     - ``detector`` bench, nominal devices
   * - static phase error, worst of 30 seeds
     - 36.6 ps (sample 6), none over 50 ps
     - 144.5 ps (sample 6), 17 seeds over 50 ps
     - ``detector`` bench, 30 mismatch seeds at the fixed codes
   * - drawn cell area
     - 28,183 um2 (156.0 by 180.6 um)
     - the same cell, which holds the bypass
     - ``make layout``, DRC clean and matched

The noise rows come from ``signoff sim signoff/pll.toml det_noise --corner tt_1v80_27C``, and the
bypassed column from the same command with ``--at ta_enable=0``. The model bench at tt (``signoff
sim signoff/pll.toml model --corner tt_1v80_27C``) wrote the parameter file, and ``pllmodel`` ran on
it twice, once as written and once with ``det_noise_s2_per_hz`` set to the bypassed 7.78e-31
s^2/Hz. Every other parameter stays that of the TA, so the loop that shapes the detector's noise is
the trimmed loop with the TA, and the bypassed figure is the detector's noise through that loop.
With the TA bypassed at icp 7 the real loop gain would fall about six times, which the model was
not run on. The ring sets the random jitter, so the total moves by 0.04 ps.

The static phase error rows come from ``signoff sim CONFIG detector --samples 30 --corner
tt_1v80_27C``. The bypassed column runs a scratch configuration, a copy of ``signoff/pll.toml``
whose detector bench is a copy of ``benches/detector.sp`` with ``vta_en`` at 0 V. Without the TA
the pump's charge errors reach the input through an A*Icp about six times smaller, so the error
with nominal devices rises from 1.7 to 18.6 ps and the worst seed from 36.6 to 144.5 ps, past the
50 ps row. The worst seed is sample 6 in both columns, and the column with the TA repeats the
clean-clone CI of commit 56d8af8. Both nominal runs pick ta_gain 4 and icp 7 from their own ring
run, which reads 173.1 MHz/V with the TA and 177.0 MHz/V with it bypassed. The detector fires
during that run, and the cause of the 2% is not traced. The bypassed run took 1,374 CPU-seconds
for its 31 runs and the run with the TA 1,773 (``/usr/bin/time``, two runs at once).

Two rows of the TA are open. The reset at ss takes 6.52 ns against 5 ns, because the comparator's
tail node follows node A down and its tail device leaves saturation near the end of the code-7
ramp. The offset over mismatch seeds (6.0 ps rms at tt) is above the 6 ps that the static phase
error budget gives the TA, though the row itself holds.

Drawn detector
--------------

The detector is drawn by ``layout/pll_tadet.py`` (156.0 by 180.6 um, 28,183 um2). Both halves
sit in one row under the MIM array, the f half a mirrored copy of the r half about the array's
axis, with the shared input device M1 drawn as one A B B A pair on that axis and each comparator
pair drawn A B B A. Each channel's MIM units sit on one met3 plate, which is node B, at the
0.84 um capm spacing, with their top plates on met4 runs to A, vss and the seven segment buses.
The units of each channel are placed common-centroid from a table of runs (worst centroid offset
0.21 um), and the f array is the mirror image of the r array about a dummy column. The segment
switches and their keepers sit under each channel's own columns. The cell is DRC clean in the
kit's KLayout deck and in Magic's full rules and matches its schematic (318 devices and 13 ports,
``signoff run signoff/tadet.toml --only drc,lvs,pex``), and its extraction holds 1,761 fF of
wiring.

The drawn cell is judged in ``signoff/tadet.toml`` by its static phase error, the input skew at
which its up and dn pulses are equally wide, worst over every gain code (``benches/tadet_drawn.sp``,
one transient of sixteen comparisons at -30 and +30 ps). With nominal devices the extracted cell
now reads -0.63 to -0.04 ps over the codes at tt, -1.71 to +0.30 ps at ss except +7.32 ps at code
6, and -0.34 to +0.09 ps at ff (``signoff sim`` of the deck at each corner without samples, on the
extraction of this release's drawing). The mirrored drawing before it read +17.9 ps at tt, +34.6
ps at ss and +12.8 ps at ff, from unequal wiring of the twin nets: a few femtofarads on one net of
one half move the offset by 9.4 ps/fF on the edge-capture output, up to 11.7 ps/fF on the
comparator output, about 5 ps/fF on node A and the gate of M1, and about 4 ps/fF on the arm
lines. Each twin pair now runs the same length beside the same neighbours, and the arm lines read
28.5 and 28.3 fF against 33.8 and 30.2 before (doc/failures.rst, Detector layout). The mismatch
seeds spread about three times wider on the extracted cell than on the schematic, 33.1 against
11.7 ps rms over ten seeds at tt, because its slower ramps turn each millivolt of mismatch into
3.4 to 3.8 times the offset, while drawing the wide devices as fingers adds a factor of 1.2.
Over the 30 seeds at tt the extracted cell reads 8.3 to 70.6 ps, the worst at sample 20, and 8
seeds are over the 50 ps of static_phase_error_drawn (``signoff run signoff/tadet.toml`` on this
release's drawing), against 82.4 ps on the mirrored drawing before. These figures are the cell
alone at fixed codes and leave the pump out. The specification's static phase error includes the
pump, and the drawn detector with the pump at the codes the trim picks on it misses 50 ps as well.

The extracted cell is about twice as slow as its schematic. At code 7 both pulses end 7.0 to 7.4
ns after the later edge at tt, against 3.5 ns on the schematic, because node A carries about
40 fF of wiring, node B 141 fF, each arm line about 30 fF and each comparator output 8 fF, and
M1's four drawn fingers draw 17% less than one device of their total width. A comparison 9 ns
after a slow one then falls inside its reset. On the extraction the tadet deck reads 3 wrong
signs in its large-skew pass at tt and code gains of 3.39 to 10.95, 13.1% from the contract, so
the loop benches of ``signoff/pll.toml`` still simulate the detector's schematic, which meets
those rows (pending row tadet_layout, with its three attempts). With the extract of this
release's drawing the loop bench at tt locks with a lock error of 9.37 ps, a static phase error
of 9.09 ps and a model agreement of 6.6%, at codes 3 and 8 and a measured TA gain of 5.74, in
1,829 CPU-seconds against 2,425 on the schematic in the clean-clone CI of commit 1cfafd4 (``signoff sim`` of ``signoff/pll.toml`` with
the drawn cell's layout key, on this release's drawing).

.. image:: pll_tadet_layout.png
   :width: 320px

Closed loop
-----------

The whole transistor loop took 45 minutes of CPU for 0.9 us at tt, over the 30 minutes a corner
that CI allows, so the ``loop`` bench runs the specification's two-run form at every corner, at
N = 16, with the codes that the trim picks at that corner.

1. A tuning run of bias, regulator, ring and phase buffers steps bands 0 to 8 through the ladder
   taps vlo, vmid and vhi. The band whose vmid frequency lies nearest 800 MHz is kept, as the
   band search keeps it. The counts at the three taps give the gain at the vctrl of lock through
   a parabola, and the trim rule of the logic (K = 380, the reset default of ``pll_ctrl``,
   A(code) = 3 * 1.213^code, codes 2 to 5 first) picks the TA gain and pump codes. The bench
   computes the rule itself until the model's ``--trim-only`` mode runs. The same run reads the
   ring's mean current from vreg at each point.
2. An operating point of bias, regulator, pump and filter at the estimated lock voltage, with
   the ring replaced by its mean current there, gives the regulator's settled node voltages.
   The next run starts from them, so that the regulator does not recover from the ring's start
   through the check run.
3. A tuning run of ``pll_top`` itself, with the detector held in reset, holds vctrl at the
   estimate, 20 mV above it, and at the voltage where the line through those two points reaches
   800 MHz. Its end state, with the regulator and ring settled for 60 ns at that voltage, is
   written with ``wrnodev``. This run and the check run step at most 12.5 ps.
4. Short runs measure the TA at the trimmed code (gain from the skews of -50 to +50 ps, offset,
   linear range and large-signal slope from skews of up to 200 ps, and the reset overlap of up
   and dn at zero skew), the pump's up and down currents at the lock voltage, and the filter's
   C1, C2 and R by .ac at 10 kHz, 2 GHz and 1 MHz.
5. The settling run puts a behavioural oscillator and divider, fitted to the ``pll_top`` points,
   around the transistor bias, detector, pump and filter. It is XSPICE's analog ``square`` model
   at the feedback rate with a 1/16 duty and 60 ps edges, which adds its phase at every time
   point. It starts in lock, steps the reference
   50 ps earlier after 0.3 us and runs 2 us after the step. The lock error is the largest phase
   error at the detector inputs over the last ten reference cycles, and the static phase error
   their mean. The run counts as settled when the mean of the last ten cycles lies within 0.5 ps
   of the mean of the ten before.
6. The check run loads the end state of step 3 into the whole transistor loop, with vctrl and the
   C1 node at the lock voltage, releases the detector after a falling reference edge and places
   the next reference edge 50 ps ahead of the predicted feedback edge. Over ten cycles it counts
   16 ring cycles per feedback period and judges each cycle whose error lies more than 10 ps
   from the static phase error: its filter charge must lie within 20% of A*Icp times that
   difference, with the right sign, and the error must fall to under half. Power is read here.
7. The bench writes the loop model's parameter file from steps 1 to 5 alone: the taps, the
   trimmed codes' TA and pump figures (other codes written ``-``), the filter, the settling run's
   fitted oscillator as the tuning line of the trimmed band, and the 30 ps to the middle of its
   edge as the divider delay. ``pllmodel --step-ps -50`` moves the reference 50 ps earlier, as the settling
   run does, and ``step_mismatch_pct`` is the largest difference of the two responses after the
   step, each less its mean over the settling run's last ten cycles, in percent of the step.

The figures below are from ``signoff sim signoff/pll.toml loop --corner ...`` at each corner on
this release's bench, two corners at a time on a machine loaded by other runs, so the CPU figures
vary by about a third with the load (the unchanged tuning deck took 1.3 times its CPU of the
clean-clone CI run). The clean-clone ``.ci/run`` of commit 1cfafd4 printed the same figures at
every corner and took 2425, 1843 and 1984 CPU-seconds at tt, ss and ff. All are from schematic
transistors; the settling run's oscillator and divider are behavioural, and
``step_mismatch_pct`` compares it with the loop model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - band, TA gain code, pump code (trim rule, K = 380)
     -
     - 2, 3, 8
     - 2, 3, 12
     - 3, 3, 8
   * - ring gain near lock, counted at the taps / ``pll_top`` secant
     -
     - 189 / 184 MHz/V
     - 101 / 100 MHz/V
     - 225 / 232 MHz/V
   * - ring's mean vreg current at the lock voltage, tuning run
     -
     - 1.46 mA
     - 1.65 mA
     - 1.36 mA
   * - A, Icp and A*Icp, TA and pump runs
     -
     - 5.38, 10.01 uA, 53.9 uA
     - 5.48, 15.71 uA, 86.2 uA
     - 5.14, 10.09 uA, 51.9 uA
   * - filter R, C1 and C2, pump run
     -
     - 19.99 kOhm, 32.17 pF, 0.716 pF
     - 23.95 kOhm, 36.05 pF, 0.806 pF
     - 16.69 kOhm, 28.48 pF, 0.631 pF
   * - lock error, last ten cycles, settling run
     - at most 20 ps
     - 8.28 ps
     - 10.09 ps
     - 17.78 ps
   * - static phase error, settling run
     - at most 50 ps
     - 8.21 ps
     - 10.02 ps
     - 17.53 ps
   * - settling drift over the last ten cycles
     - within 0.5 ps
     - 0.14 ps
     - 0.03 ps
     - 0.09 ps
   * - step response against the loop model (``step_mismatch_pct``)
     - within 20%
     - 6.2%
     - 6.3%
     - 13.6%
   * - ring cycles per feedback period, check run
     - 16
     - 16
     - 16
     - 16
   * - worst filter charge against A*Icp*dt, check run
     - within 20%
     - **33.3%**
     - **67.3%**
     - 14.0%
   * - phase error at the ten cycles of the check run
     -
     - +41.4, +38.9, +32.6, +26.9, +21.8, +17.3, +14.4, +11.9, +10.0, +8.5 ps
     - +41.3, +37.9, +30.7, +23.6, +16.5, +11.1, +6.5, +3.1, +1.0, -0.5 ps
     - +44.1, +40.0, +35.3, +30.9, +27.3, +23.9, +22.2, +20.4, +18.4, +17.2 ps
   * - power of the analog blocks, check run
     - at most 14 mW
     - 7.45 mW
     - 7.44 mW
     - 7.66 mW
   * - CPU of the bench (tune, preset, TA, settle, check)
     -
     - 1880 s (149, 279, 62, 657, 728)
     - 1761 s (125, 221, 57, 644, 710)
     - 2350 s (182, 446, 71, 755, 892)

The settling run's oscillator was XSPICE's ``d_osc`` until this release. That model loses phase
when its control input moves, so the settling run answered the 50 ps step at about half the
model's rate at ff and ``step_mismatch_pct`` read 30.7% there (clean-clone CI run of 0e30e45).
With the ``square`` model the three corners read 6.2%, 6.3% and 13.6%. What is left at ff is
mostly the pump: in the settling run each extra picosecond of up pulse moves 0.76 of the charge
that the pump run's DC current gives the model (design failures, Closed loop).

The ten cycles of the check run fall steadily at every corner, and every judged charge has the
right sign. A line through the ten charges gives 97%, 88% and 87% of A*Icp at tt, ss and ff,
but crosses zero at +4.2, +1.9 and +16.5 ps, against the settling run's static errors of 8.2,
10.0 and 17.5 ps. The check judges each charge against the settling run's static error, so at
tt and ss the cycles nearest it miss by up to 33% and 67%. The settling run's static error
follows the shape of its feedback edge, which is a ramp where the divider's edge is not (design
failures, Closed loop).

With the pump code of the check run cut from 8 to 2 (``tests/faults/loop_weak_pump.patch``,
which takes a fifth of the trimmed code rounded, applied to a copy and run by hand at tt with
``signoff sim signoff/pll.toml loop --corner tt_1v80_27C``; schematic), the check fails as it
must: the worst charge error reads 148.3% against 20%, two judged cycles move the charge the
wrong way, and the error falls only from +42.7 ps to +30.4 ps over the ten cycles. The other
loop figures of that run are those of the unpatched bench.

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
   * - 20 mismatch seeds (the clean-clone ``signoff run`` of this release)
     - 1.03 to 3.61 deg
     - 0 to 15
   * - worst seed (sample 10)
     - 3.61 deg (limit 4 deg)
     -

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
