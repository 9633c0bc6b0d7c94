Crossings
=========

CI judges every row at tt, ss and ff as the locked limits name them. The specification's ranges
also allow crossings that those three corners do not reach, so each block's shortest bench is run
once outside CI at four more corners, defined in ``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - R and C
   * - ss_1v71_m40C
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_1v71_125C
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ss_1v71_125C_rclow
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ff_1v89_m40C_rchigh
     - ff
     - 1.89 V
     - -40 C
     - high

``make -j8 crossings`` runs the ``ldo``, ``startup``, ``osc``, ``div``, ``tadet``, ``lpf`` and ``cp``
benches at each of them with ``signoff sim benches/crossings.toml BENCH --corner CORNER``, and writes the rows of
each run to ``build/crossings/``. Every figure below is from schematic transistors, on the circuits
of this release. A figure in bold misses its row, and each miss stands in ``signoff/pending``
under a key of its own.

Regulator (``ldo`` bench)
-------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ss_1v71_m40C
     - ff_1v71_125C
     - ss_1v71_125C_rclow
     - ff_1v89_m40C_rchigh
   * - vreg at 2 mA
     - 1.33 to 1.47 V
     - 1.436 V
     - 1.406 V
     - **1.490 V**
     - 1.369 V
   * - dropout at 3 mA
     - at most 200 mV
     - 120.6 mV
     - 109.7 mV
     - 102.5 mV
     - 135.9 mV
   * - least PSRR, 1 to 3 MHz
     - at least 40 dB
     - **38.1 dB**
     - 40.7 dB
     - **31.9 dB**
     - 41.7 dB
   * - least PSRR, 3 to 20 MHz
     - at least 35 dB
     - 35.6 dB
     - 39.6 dB
     - **31.8 dB**
     - 38.1 dB
   * - least phase margin, 0.3 and 3 mA
     - at least 45 deg
     - 55.3 deg
     - 51.8 deg
     - 51.3 deg
     - 54.1 deg

vreg is twice the bias's vref. With slow transistors and low resistance the bench reads vref at
0.745 V (0.703 V at ff_1v71_125C), so vreg leaves its window there, and the rejection falls by
about 9 dB at the same corner. Cold and slow, the rejection from 1 to 3 MHz is 2 dB short. The
cause of either miss is not diagnosed yet.

Start-up (``startup`` bench)
----------------------------

The figures below come from ``make crossing-startup-CORNER``, one run each on the circuits of this
release.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ss_1v71_m40C
     - ff_1v71_125C
     - ss_1v71_125C_rclow
     - ff_1v89_m40C_rchigh
   * - bias ready after ``pd`` falls
     - at most 500 ns
     - 287.0 ns
     - 276.6 ns
     - 352.5 ns
     - 285.2 ns
   * - vreg ready after ``pd`` falls
     - at most 1000 ns
     - 852.0 ns
     - 526.0 ns
     - 878.9 ns
     - 649.0 ns
   * - ring start after ``kick``
     - at most 20 ns
     - 5.25 ns
     - 3.01 ns
     - 3.26 ns
     - 4.53 ns
   * - preset vlo to vhi, to 1 mV
     - at most 160 ns
     - **165.7 ns**
     - 113.8 ns
     - 92.2 ns
     - **201.0 ns**

The preset misses at both cold crossings with high resistance. The cause is not diagnosed yet.

Oscillator (``osc`` bench)
--------------------------

The osc deck ran to the end at every crossing, and at ss 1.89 V -40 C with high R and C as well
(``make crossing-osc-CORNER``, and ``signoff sim benches/crossings.toml osc --corner ss_1v89_m40C``
for the last, one run each on the circuits of this release). The ring's fixed share no longer
follows temperature, so the slow cold ring reaches 800 MHz at both ends of the supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ss_1v71_m40C
     - ss_1v89_m40C
     - ff_1v71_125C
     - ss_1v71_125C_rclow
     - ff_1v89_m40C_rchigh
   * - lowest frequency
     - at most 400 MHz
     - 201.0 MHz
     - 200.9 MHz
     - 369.0 MHz
     - 355.6 MHz
     - 213.2 MHz
   * - highest frequency
     - at least 800 MHz
     - 880.0 MHz
     - 877.8 MHz
     - 1175.6 MHz
     - 1102.1 MHz
     - 988.0 MHz
   * - least band overlap
     - at least 10%
     - 56.3%
     - 56.2%
     - 65.8%
     - 62.1%
     - 62.6%
   * - band reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - start from p = n
     - at most 20 ns
     - 3.90 ns
     - 3.83 ns
     - 6.53 ns
     - 4.85 ns
     - 5.90 ns
   * - vreg sensitivity
     - at most 0.3 /V
     - **0.85 /V**
     - **0.86 /V**
     - **0.44 /V**
     - **0.48 /V**
     - **0.71 /V**
   * - ring power from vreg
     - at most 3 mW
     - 2.06 mW
     - 2.06 mW
     - 2.99 mW
     - **3.33 mW**
     - 1.86 mW

The fixed share is a diode voltage over high-resistance poly, so the ring's current still follows
the resistor corner as 1/R. With low R at ss and 125 C the ring draws 3.33 mW from vreg in band 2
at vctrl 0.9 V, against 3 mW. The supply sensitivity misses as it does at the three corners
(``osc_vreg_sensitivity`` in ``signoff/pending``).

Detector (``tadet`` bench)
--------------------------

The figures below come from the plain ``tadet`` deck on the charge-transfer TA with this release's
refitted segments and charge tolerance (``make crossing-tadet-CORNER``, one run each on commit
d4941de's circuits and deck, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ss_1v71_m40C
     - ff_1v71_125C
     - ss_1v71_125C_rclow
     - ff_1v89_m40C_rchigh
   * - TA gain, code 0 and code 7
     - about 3 and 11.6
     - 2.26, 10.78
     - 3.14, 11.10
     - 2.99, 10.82
     - 2.96, 11.10
   * - largest error against A = 3*1.213^code
     - at most 7%
     - **24.8%**
     - 4.8%
     - 6.7%
     - 4.3%
   * - largest gain step between codes
     - at most 1.22
     - **1.450**
     - 1.209
     - **1.223**
     - 1.217
   * - least gain step between codes
     - at least 1
     - 1.199
     - 1.183
     - 1.187
     - 1.193
   * - linearity within +-100 ps
     - at most 10%
     - **101.4%**
     - 5.4%
     - 7.5%
     - 3.4%
   * - least large-signal slope, out to +-10 ns
     - at least 1
     - **-16.9**
     - 1.04
     - 1.04
     - 1.04
   * - wrong signs over +-10 ns
     - 0
     - **6**
     - 0
     - 0
     - 0
   * - TA offset, worst code, nominal devices
     - +-10 ps
     - -3.14 ps
     - -0.87 ps
     - -1.46 ps
     - -0.74 ps
   * - reset after the later edge
     - at most 5 ns
     - **7.1e7 ns**
     - 3.41 ns
     - 4.60 ns
     - 3.62 ns
   * - detector power at 50 MHz
     - at most 0.5 mW
     - 0.32 mW
     - 0.27 mW
     - 0.27 mW
     - 0.31 mW
   * - wrong signs around a missing feedback edge and a second one inside the reset
     - 0
     - 0
     - 0
     - 0
     - 0
   * - gain with the TA bypassed (printed, no row)
     - 
     - 1.07
     - 1.06
     - 1.08
     - 1.04

At ss_1v71_m40C the TA is too slow for the bench's 20 ns cycle. Two copies of the run's deck that
also wrote node A, the gate of M1, its hold capacitor and vbn (ngspice on the run's own ``run.sp``
and ``.spiceinit``) show the cause. The refresh device ``xrf`` passes vbn (0.95 V) to the hold
capacitor with its gate at vdd, and at 1.71 V and -40 C it no longer reaches it, so the hold
capacitor sits at 0.90 V after the first comparisons and droops to 0.81 V by the code-7 block.
M1 then draws about 52 uA, read from node A's slope and C_B, against the 226 uA of the
``det_noise`` deck's copy of M1 at tt, and the code-7 ramp crosses the threshold 15.8 ns after the
edge. The pulses end 5.4 ns after the later edge at code 2 and 14 to 18 ns after it at code 7, so
the control changes that the bench makes 10 ns after an edge land inside a comparison, and the
comparisons of the high codes overrun into the next cycle. The reset figure of 7.1e7 ns is not a
real time. The deck interpolates the end of a pulse between two time points, and in one window of
the second pass the output barely changed between them. The starved stage that times phase 1
mirrors vbn and not the drooped hold capacitor, so phase 1 is also too short there. A refresh path
that passes vbn at cold ss is the next step.

The largest gain step misses 1.22 at ss_1v71_125C_rclow, by 0.003, where the three CI corners read
1.212 to 1.215, and that crossing's gain error is 6.7%, 0.3% inside its row. Every other TA row
holds at the three crossings other than ss_1v71_m40C. The node voltages in the paragraph above come
from copies of that crossing's run on commit 464b212, before the segments were refitted, which
read the same misses. These misses stand in
``signoff/pending`` as ``crossing_tadet``.

Pump and filter (``cp`` and ``lpf`` benches)
--------------------------------------------

The pump's figures at the crossings come from the ``cp`` bench, a DC deck (``signoff sim
benches/crossings.toml cp`` at each crossing): 0.1356% and 0.1829% at ss_1v71_m40C, 1.3128% and
1.3634% at ff_1v71_125C, 3.4969% and **3.5856%** at ss_1v71_125C_rclow, and 0.1670% and 0.1870% at
ff_1v89_m40C_rchigh (current error and up/down mismatch, schematic). With slow transistors and low
resistance the pump's up and down currents part by more than 3%, which is not diagnosed yet. The
``lpf`` deck (``make crossing-lpf-CORNER``, one run each on commit 464b212, schematic, 11 to 14
CPU-seconds) reads a preset settling to 1 mV of 113.8 ns at ss_1v71_m40C, 80.0 ns at
ff_1v71_125C, 61.5 ns at ss_1v71_125C_rclow and 114.6 ns at ff_1v89_m40C_rchigh, against 160 ns,
as the first-cut Python tadet bench did.

Divider (``div`` bench)
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ss_1v71_m40C
     - ff_1v71_125C
     - ss_1v71_125C_rclow
     - ff_1v89_m40C_rchigh
   * - ratios 8 to 16 wrong at 960 MHz
     - 0
     - 0
     - 0
     - 0
     - 0
   * - prescaler count error
     - at most 1
     - 0
     - 0
     - 0
     - 0
   * - tap to feedback delay
     - at most 250 ps
     - 198.5 ps
     - 154.5 ps
     - 208.6 ps
     - 125.3 ps
   * - power at 800 MHz, counter running
     - at most 1.5 mW
     - 0.418 mW
     - 0.467 mW
     - 0.449 mW
     - 0.522 mW

The divider meets every row at the four crossings. Each run took 270 to 404 CPU-seconds on one
core (``/usr/bin/time``).
