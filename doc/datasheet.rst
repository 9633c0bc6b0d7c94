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
0.5 and 1.3 V at all three temperatures. N * 50 MHz stays at least 3.46% inside the held band's
window at tt, 4.95% at ss and 1.34% at ff (clean-clone CI run of commit fcd11d1). The least at ff
is N = 16 in band 8, picked at 27 C and held at 125 C. At the supply ends the margin reads 3.48%
at tt 1.71 V, 3.43% at tt 1.89 V, 4.95% at ss 1.89 V and 1.30% at ff 1.71 V (``make
temp-hold-supplies`` on commit fcd11d1). All are schematic figures. A die that moves further
than the margin allows raises ``lol``, and with auto recalibration set the sequencer searches
again.

The plot below shows the model's lock from reset at N = 16 and tt, with the ring frequency and the
phase error at the detector against time and the band search, KVCO counts and trim shaded. The
loop is within 20 ps at 15.18 us. The plot comes from the loop model (``pllmodel --lock-out``) on
the tt parameter file of the clean-clone CI run of commit fcd11d1, drawn by ``python3
doc/plots.py`` on that run's spec folder.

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
come from the model bench in the clean-clone ``.ci/run`` of commit fcd11d1. They are model figures
on parameters from schematic transistors. Random jitter is an estimate from .noise and the ring's
impulse sensitivity.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - lock time from reset, worst of N = 8, 12, 16
     - at most 20 us
     - 15.18 us
     - 15.28 us
     - 15.92 us
   * - least -3 dB bandwidth after trim, N = 8 to 16
     - at least 2 MHz
     - 2.90 MHz
     - 2.77 MHz
     - 2.68 MHz
   * - greatest -3 dB bandwidth after trim, N = 8 to 16
     - at most 4 MHz
     - 3.06 MHz
     - 3.05 MHz
     - 2.82 MHz
   * - jitter peaking, worst N (stretch)
     - at most 1.5 dB
     - 0.79 dB
     - 0.65 dB
     - 1.05 dB
   * - random jitter, 10 kHz to 25 MHz at 800 MHz (estimate)
     - at most 12 ps
     - **19.3 ps**
     - **14.0 ps**
     - **22.1 ps**
   * - deterministic jitter, 20 mV on vdd, worst of 1 to 20 MHz
     - at most 40 ps
     - 22.4 ps
     - 26.0 ps
     - 16.3 ps
   * - trim at N = 16: band, TA code, pump code
     -
     - 3, 3, 8
     - 0, 3, 7
     - 7, 2, 11

The random-jitter estimate by source, in ps rms at 800 MHz, each source shaped by the loop, from
the same run (model estimate):

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - ring (phase noise of the free-running ring)
     - 19.31
     - 13.90
     - 22.09
   * - detector and pump, referred to the detector input
     - 0.91
     - 0.91
     - 0.79
   * - filter resistor
     - 0.59
     - 0.73
     - 0.52
   * - phase buffers
     - 0.004
     - 0.006
     - 0.002

The ring sets the random jitter. Its L(1 MHz) at 800 MHz is estimated at -82.5 dBc/Hz at tt,
-85.6 dBc/Hz at ss and -81.2 dBc/Hz at ff against the -95 dBc/Hz of its budget, because the noise
of its sink and bias devices reaches the frequency through the tuning gain. The row stands in
``signoff/pending``. The deterministic jitter takes the ring's supply path through the regulator
only. A 20 MHz sine on vdd also reaches the ring through its own vdd pin, so the figure reads low
until that path is mended (``ring_vdd_path`` in ``signoff/pending``).

The plot below shows the output phase noise at 800 MHz and tt by source after the loop's shaping,
which is the model's estimate that ``rj_800_ps`` integrates (19.3 ps in this run). It comes from
the loop model (``pllmodel --noise-out``) on the tt parameter file of the clean-clone CI run of
commit fcd11d1, drawn by ``python3 doc/plots.py`` on that run's spec folder.

.. image:: phase_noise_sources.png
   :width: 600px

Area
----

The area estimate from the schematic netlists (``python3 benches/area.py`` on commit fcd11d1, by
the method of ``doc/area.rst``) is 0.204 mm2 for the analog blocks, 0.151 mm2 of it the regulator
and 0.014 mm2 the ring, against 0.25 mm2 for the whole PLL. The logic synthesises to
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

Oscillator and phases (``osc``, ``ring_supply``, ``ring_noise`` and ``temp_hold`` benches)

The figures in this table come from the clean-clone ``.ci/run`` of commit fcd11d1, from the
``osc``, ``ring_noise`` and ``temp_hold`` benches and the model bench's copy of the
``ring_supply`` deck at each corner. They are from schematic transistors, and phase noise is an
estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - lowest frequency, band 31 at vctrl 0.5 V
     - at most 400 MHz
     - 269.7 MHz
     - 214.7 MHz
     - 356.0 MHz
   * - highest frequency, band 0 at vctrl 1.3 V
     - at least 800 MHz
     - 1025.6 MHz
     - 842.2 MHz
     - 1289.3 MHz
   * - least overlap of adjacent bands, read 2.5 ns after each band switch
     - at least 10%
     - 63.8%
     - 60.7%
     - 69.4%
   * - least margin of N * 50 MHz inside vctrl 0.5 to 1.3 V, band picked at -40, 27 or 125 C
       and held at the others, N = 8, 12, 16 (``temp_hold``)
     - at least 0%
     - 3.46%
     - 4.95%
     - 1.34%
   * - start from p = n after kick, band 2
     - at most 20 ns
     - 3.22 ns
     - 3.82 ns
     - 4.46 ns
   * - ring supply sensitivity, worse of 0.3 ns and 50 ns after a 25 mV step
     - at most 0.3 /V
     - **0.63 /V**
     - **0.54 /V**
     - **0.70 /V**
   * - the same 50 ns after the step
     -
     - 0.26 /V
     - 0.21 /V
     - 0.26 /V
   * - the same settled (``ring_supply``)
     -
     - 0.26 /V
     - 0.23 /V
     - 0.25 /V
   * - the same just after the step, one-pole fit (``ring_supply``)
     -
     - 0.79 /V
     - 0.67 /V
     - 0.88 /V
   * - time constant of the fit (``ring_supply``)
     -
     - 4.6 ns
     - 5.2 ns
     - 4.4 ns
   * - Kvco in band 2 at vctrl 0.9 V (``ring_noise``)
     -
     - 199 MHz/V
     - 101 MHz/V
     - 311 MHz/V
   * - ring power from vreg, band 2 at vctrl 0.9 V
     - at most 3 mW
     - 2.35 mW
     - 2.11 mW
     - 2.72 mW
   * - phase noise at 1 MHz, scaled to 800 MHz, estimate
     - at most -95 dBc/Hz
     - **-82.5 dBc/Hz**
     - **-85.6 dBc/Hz**
     - **-81.2 dBc/Hz**
   * - phase noise at 100 kHz and 10 MHz, estimate
     -
     - -56.6 and -104.8 dBc/Hz
     - -60.4 and -108.5 dBc/Hz
     - -54.7 and -103.9 dBc/Hz

The ring's supply sensitivity misses the budget only in the first nanoseconds after a vreg step.
Settled, 50 ns after a 25 mV step, the ring reads 0.21 to 0.26 /V, under 0.3 /V, because its
fixed sink share is a diode voltage held across a res_high_po pair (xrf1, xrf2) by a small
amplifier on vreg rather than a current from the beta multiplier. That amplifier lets the first
nanoseconds of the step through, so 0.3 ns after it the ring reads 0.54 to 0.70 /V, and the
one-pole fit puts 0.67 to 0.88 /V at the step, with a time constant of 4.4 to 5.2 ns.

A 20 MHz sine on vdd moves the ring about three times more than the regulator's ripple on vreg
and the ring's step response predict, because the ring's own vdd pin drives the run switch's gate
through the kick inverter. The ``ring_supply`` deck's sine check is not part of CI and has not
been run on this release's circuits. On the ring of commit f0073ef it read 0.0139 /V of vdd at
tt, 0.0193 /V at ss and 0.0152 /V at ff, against 0.0054, 0.0051 and 0.0046 /V predicted
(``signoff sim signoff/pll.toml ring_supply`` at each corner, schematic).

The phase noise estimate is set by the sink and bias noise through Kvco. The ring nodes' own
devices give about -96 dBc/Hz at 1 MHz at every corner (the node spectra of the same
``ring_noise`` runs). The ``ring_noise`` deck reads Kvco 8 to 9 ns after the kick release and
after its vctrl step. At tt its 199 MHz/V agrees with the slope of the model bench's tuning table
in band 2 from 0.7 to 1.1 V (196 MHz/V), but at ss and ff its 101 and 311 MHz/V stand against
155 and 264 MHz/V there. On the tuning table's slope the estimate would read about 3.7 dB higher
at ss and 1.4 dB lower at ff.

The ring's gain spreads over corners, which the bandwidth trim absorbs. The osc deck sweeps all 32
bands at vctrl 0.5 V and then at 1.3 V in one transient, 7.5 ns a band, and reads each band's
frequency from the first two crossings of ck0 - ck4 from 2.5 ns after its switch. They lie a half
period of ck0 - ck4 apart, which the ring's symmetry makes half the ring's period. The overlap in
the table is read there. With each band held 40 ns at vctrl 0.5 and 1.3 V the least overlap at ss
reads 59.2%, between bands 1 and 2, against the deck's 60.7% between the same bands (hand ngspice
runs of the osc deck's circuit at ss on commit fcd11d1, schematic).

The tuning curves below are from schematic transistors in the clean-clone CI run of commit
fcd11d1 (``python3 doc/plots.py`` on that run's spec folder). The lines are the model bench's
tuning deck at five vctrl points, and the circles are the osc deck's band table at 0.5 and
1.3 V. The two decks agree within 0.9% at 0.5 V. At 1.3 V they agree within 0.7% except in the
fastest bands, where the band table reads lower, by 1.7 to 4.3% in band 0 and by 1.7% in band 1
at ss. The cause is not traced.

.. image:: tuning_curves.png
   :width: 600px

Detector, pump and filter (``tadet`` bench)

The figures in this table come from the ``tadet``, ``cp`` and ``lpf`` benches in the clean-clone
``.ci/run`` of commit fcd11d1, from schematic transistors.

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

The TA figures come from the plain ``tadet`` deck on the charge-transfer TA (schematic without
wire-load estimates, segments of 10 to 30 units). It drives the detector into copies of the pump's steering switches, runs the
skews within 100 ps of every code at a 50 ps step ceiling and the 1 and 10 ns skews, the power and
the edge cases at 200 ps, and reads each comparison's output as the up area less the dn area. With
up and dn swapped in a copy of the detector, every code's gain reads negative, the gain error
200%, the least large-signal slope -2.9 and all 64 skews and all four edge comparisons take the
wrong sign. With the node-B segment of code 3 switched by the code 4 line
(``tests/faults/circuit_ta_segment.patch`` on a copy, tt), code 3 reads the gain of code 2, and the
gain error reads 17.9%, the largest step 1.45 and the least step 0.99996. The preset settling
comes from the ``lpf`` deck, which reads the Python bench's figures
to four digits at every corner.

Static phase error of the detector, pump and filter (``detector`` bench, schematic, figures from
the clean-clone ``.ci/run`` of commit fcd11d1). A nominal run steps the ring's band from 2 at vmid
until the ring crosses 800 MHz, keeps the nearer band of that pair as ``pll_ctrl`` does, and picks
the codes by the trim rule with K = 380, the reset value of ``pll_ctrl``, from its own ring run.
With nominal devices at tt it keeps band 3 and picks ta_gain 5 and icp 6 from a ring gain of
169 MHz/V, and the error is 3.5 ps, with 1.0 ps between vctrl 0.5 and 1.3 V. At ss it keeps band
0 and picks 4 and 7 from 142 MHz/V (8.1 ps), and at ff band 7 with 4 and 8 from 179 MHz/V
(5.2 ps). The 30 mismatch seeds at tt run at the nominal tt codes and give 4.5 to 41.4 ps, the
worst at sample 18, against 50 ps.
Over 10 seeds at codes 0, 3 and 7 the TA alone moves its zero by 6.0 ps rms, nearly the same at
every code, so the spread comes from the input buffers, edge capture and arm drivers that both
TAs share rather than from the comparators. The pump's net charge where up and dn are equally
wide, referred to the input through the measured A*Icp, is **4.3 ps** at tt, **9.4 ps** at ss and
**5.4 ps** at ff against the 2 ps that the static phase error budget gives the pump. The reference
spur, from the pump's ripple through the filter and the ring gain measured at that corner, is
-80.4 dBc at tt, -103.6 dBc at ss and -74.5 dBc at ff (stretch limit -35 dBc, same run).

A mismatch seed of the bench skips the ring run and the spur, and starts its operating point from
node guesses. It took 50 to 79 CPU-seconds (59 on average) on a machine loaded with other runs,
where a nominal run took 187 at tt, 175 at ss and 339 at ff. The 33 runs took 41.6 CPU-minutes,
still over the bench's 30-minute share (``signoff sim signoff/pll.toml detector -j 2``, commit
f6ab74a). The node guesses moved no seed's error by more than 0.19 ps.

The detector and pump timing noise at the detector input (the model bench's copy of the
``det_noise`` deck in the clean-clone CI run of commit fcd11d1, schematic, an estimate from .noise
at the bias points, ta_gain 4 and icp 7 at every corner) is 2.09e-31 s^2/Hz at tt, 2.29e-31 at ss
and 1.55e-31 at ff, one-sided and white, about 0.46 fs/sqrt(Hz) at tt, and the TA gives 90% of
the variance there. The reference buffer's delay changes by -7.4 ps/V of vdd at tt, -4.5 at ss and
-6.9 at ff.

Divider (``div`` bench)

The figures in this table come from the ``div`` bench in the clean-clone ``.ci/run`` of commit
fcd11d1, from schematic transistors.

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

The regulator rows come from the ``ldo`` bench and the start-up rows from the ``startup`` bench
in the clean-clone ``.ci/run`` of commit fcd11d1, with 1.35 nF of output capacitance, all from
schematic transistors.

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
     - 580 ns
     - 759 ns
     - 426 ns
   * - kick release to steady oscillation after power-up
     - at most 20 ns
     - 3.80 ns
     - 4.74 ns
     - 3.00 ns
   * - preset vlo to vhi after power-up
     - at most 160 ns
     - 127 ns
     - 158 ns
     - 120 ns

The regulator's output capacitor is 1.35 nF: 340 nfet gate units of 20 by 20 um (1.06 nF) with two
270 by 270 um MIM tiles over them (0.29 nF), 0.15 mm2 in all, where the first cut's 1.2 nF of MIM
alone took 0.60 mm2. Gate capacitance alone (0.99 nF) cost 7 degrees of phase margin at 3 mA.
In the same run the model bench's ``ldo_psrr`` deck gives the model a rejection at 1, 2, 3, 5, 10
and 20 MHz of 45.4, 42.3, 42.1, 43.9, 45.0 and 38.9 dB at tt, 42.4, 40.6, 41.3, 43.4, 42.1 and
37.0 dB at ss, and 47.9, 43.7, 42.6, 43.3, 47.1 and 41.0 dB at ff. The area of every block
is in ``doc/area.rst``. The preset after power-up meets 160 ns at ss with 2 ns to spare.

Each point of a DC sweep costs a whole operating point under the runs' HSPICE compatibility
setting, so the ``ldo`` bench solves the corner's supply once and sweeps the supply only from 1.66
to 1.40 V in 2 mV steps, where the dropout knee can lie. It reads the same 120.593 mV at tt as the
whole sweep to 1.20 V and takes 38 CPU-seconds at tt, 48 at ss and 97 at ff, where it took 101 at
tt. The ``startup`` bench runs on KLU, which took the same tt deck from 258 to 214 CPU-seconds in
two runs one after the other on the same loaded machine, and it takes 205 CPU-seconds at tt, 234 at ss
and 293 at ff.

TA gain per code (``tadet`` bench, charge-transfer TA, clean-clone ``.ci/run`` of commit fcd11d1,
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
the result at 50 MHz. At tt with ta_gain 4 and icp 7 the detector reads 0.46 fs/sqrt(Hz) at its
input, 0.43 of it from the TA and 0.15 from the pump (the model bench's copy of the ``det_noise``
deck in the clean-clone CI run of commit fcd11d1, schematic, estimate). That is well below the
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

The figures below are from the ``loop`` bench in the clean-clone ``.ci/run`` of commit fcd11d1 at
each corner. All are from schematic transistors. The settling run's oscillator and divider are
behavioural, and ``step_mismatch_pct`` compares that run with the loop model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - band, TA gain code, pump code (trim rule, K = 380)
     -
     - 3, 5, 6
     - 0, 2, 8
     - 7, 4, 8
   * - ring gain near lock, counted at the taps / ``pll_top`` secant
     -
     - 171 / 193 MHz/V
     - 186 / 178 MHz/V
     - 184 / 205 MHz/V
   * - ring's mean vreg current at the lock voltage, tuning run
     -
     - 1.72 mA
     - 1.57 mA
     - 1.88 mA
   * - A, Icp and A*Icp, TA and pump runs
     -
     - 7.75, 7.51 uA, 58.2 uA
     - 4.39, 10.47 uA, 46.0 uA
     - 6.46, 10.09 uA, 65.2 uA
   * - filter R, C1 and C2, pump run
     -
     - 19.99 kOhm, 32.17 pF, 0.716 pF
     - 23.95 kOhm, 36.05 pF, 0.806 pF
     - 16.69 kOhm, 28.48 pF, 0.631 pF
   * - lock error, last ten cycles, settling run
     - at most 20 ps
     - 12.15 ps
     - 8.66 ps
     - 16.78 ps
   * - static phase error, settling run
     - at most 50 ps
     - 12.06 ps
     - 8.50 ps
     - 16.56 ps
   * - settling drift over the last ten cycles
     - within 0.5 ps
     - +0.16 ps
     - -0.08 ps
     - -0.18 ps
   * - step response against the loop model (``step_mismatch_pct``)
     - within 20%
     - 7.2%
     - 5.8%
     - 16.1%
   * - ring cycles per feedback period, check run
     - 16
     - 16
     - 16
     - 16
   * - worst filter charge against A*Icp*dt, check run
     - within 20%
     - **24.0%**
     - 19.0%
     - 15.5%
   * - every judged cycle corrects with the right charge and the error falls under half, check run
     - yes
     - **no**
     - **no**
     - yes
   * - phase error at the ten cycles of the check run
     -
     - +46.7, +43.5, +37.7, +30.4, +25.4, +20.3, +17.0, +14.6, +12.8, +11.3 ps
     - +29.1, +65.2, +92.9, +112.5, +125.2, +133.5, +138.0, +139.7, +139.9, +139.0 ps
     - +47.8, +44.6, +38.1, +33.4, +27.6, +25.0, +22.7, +20.3, +17.7, +16.4 ps
   * - power of the analog blocks, check run
     - at most 14 mW
     - 8.10 mW
     - 7.40 mW
     - 8.87 mW
   * - CPU of the bench (tune, preset, TA, settle, check)
     -
     - 612 s (66, 87, 14, 171, 272)
     - 546 s (48, 80, 14, 157, 245)
     - 775 s (94, 153, 18, 179, 327)

The settling run's oscillator is XSPICE's analog ``square`` model, because ``d_osc`` loses phase
when its control input moves. What is left of ``step_mismatch_pct`` at ff is mostly the pump. In
the settling run each extra picosecond of up pulse moves 0.76 of the charge that the pump run's DC
current gives the model (design failures, Closed loop).

At tt and ff the ten cycles of the check run fall steadily, and every judged charge has the right
sign. A line through the ten charges gives 90% and 86% of A*Icp at tt and ff, and crosses zero at
+7.5 and +15.8 ps, against the settling run's static errors of 12.1 and 16.6 ps. The check judges
each charge against the settling run's static error, so at tt the cycles nearest it miss by up to
24%. The settling run's static error follows the shape of its feedback edge, which is a ramp where
the divider's edge is not (design failures, Closed loop).

At ss the error of the check run grows from +29.1 to +139.0 ps and levels off, while every judged
charge lies within 19% of A*Icp times the error less the static error. The first steps, about
36 ps a cycle, are those of a ring about 0.2% off its frequency. The ``pll_top`` tuning run,
whose end state the check run starts from, drifts by -2,907 ppm over its last hold at ss, against
-214 ppm at tt and -106 ppm at ff. The cause is not traced. The settling run at ss, with its
fitted oscillator in place of the ring, settles (lock error 8.66 ps).

With the pump code of the check run cut to a fifth of the trimmed code, rounded
(``tests/faults/loop_weak_pump.patch``, applied to a copy and run by hand at tt with ``signoff
sim signoff/pll.toml loop --corner tt_1v80_27C`` on commit d7c48ff, where it cut the code from 8
to 2, schematic), the check fails as it must. The worst charge error reads 148.3% against 20%, two
judged cycles move the charge the wrong way, and the error falls only from +42.7 ps to +30.4 ps
over the ten cycles. This fault is not part of CI.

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
falling edges, over every band. The figures below are from the ``quad`` bench's 20 mismatch
seeds at tt in the clean-clone ``.ci/run`` of commit fcd11d1, from schematic transistors.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest spacing error
     - Worst band
   * - 20 mismatch seeds
     - 0.93 to 3.47 deg
     - 0 to 31
   * - worst seed (sample 18)
     - 3.47 deg (limit 4 deg)
     - 0

Averaged over the seeds the error rises only from 1.59 deg in band 31 (about 290 MHz) to 1.91 deg
in band 0 (about 940 MHz), so the ring's own mismatch sets most of it. The phase buffers' skew is
a time, so its share grows with the frequency, and at the worst seed the error rises from 2.35
deg in band 31 to 3.47 deg in band 0. The phase buffers' first inverters are 4 um. Driven by one
common edge, buffers with 2 um first inverters gave 3.9 ps rms between adjacent outputs over 10
seeds against a budget of 2 ps, and a first inverter of 8 um by 8 um gave 2.0 ps but slowed the
ring by 15%. The 4 um buffers have not been run alone.

Supply sensitivity and buffer noise (``supply_delay`` deck)
-----------------------------------------------------------

The deck runs the ring in band 0 at vmid with the phase buffers and the divider at N = 8, and
steps vdd by 20 mV in one transient. It counts feedback edges from 4 ns, after the ring has
started from its kick, so the first edge it reads is the divider's edge N + 2 ring cycles after
its release. The noise figure is
an estimate from .noise of one buffer chain held at its trip point, referred to timing by the
ring's edge slope there. The figures are from the model bench's copy of the deck in the
clean-clone ``.ci/run`` of commit fcd11d1, from schematic transistors, and the three corners took
105 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - divider delay per volt of vdd, ring tap to fb
     - -301 ps/V
     - -369 ps/V
     - -194 ps/V
   * - phase buffer delay per volt of vdd
     - -124 ps/V
     - -118 ps/V
     - -103 ps/V
   * - phase buffer timing noise, one-sided white (estimate)
     - 4.92e-37 s2/Hz
     - 1.57e-36 s2/Hz
     - 1.54e-37 s2/Hz
