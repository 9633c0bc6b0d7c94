Loop model
==========

The loop model is an event-driven C++ simulator of the strobe PLL built around the Verilated
``pll_ctrl``. It runs a calibration and the locked loop in a fraction of a second, so we use it
for cold start, lock time, bandwidth, jitter and the phase step that the loop bench compares with
the transistor loop. Every block enters through figures that the block benches measure at the
corner, read from a plain parameter file. Nothing in ``model/`` holds a constant of a block.

``make model`` Verilates ``rtl/pll_ctrl*.sv`` into ``build/model/logic`` and builds
``build/model/pllmodel`` and the archive ``build/model/libpllmodel.a``, which holds the model and
the Verilated logic together. ``make model-test`` builds and runs the model's own tests.

How the loop is modelled
------------------------

Time advances from one event to the next. The events are the rising and falling reference
edges, the feedback edges, the ends of the detector's up and down pulses, the counter clock
edges of the divider's prescaler, the count gate opening and closing, and the moment the ring
starts. The logic is evaluated at both reference edges and at every counter clock edge, and its
outputs act on the analog parts at once.

Between events the pump current *I* is constant, so the filter is solved exactly. With the
charge *Q* = C1·v1 + C2·vctrl and the difference *d* = vctrl − v1, and τ = R·C1·C2/(C1 + C2),

.. math::

   Q(t) = Q_0 + I t, \qquad
   d(t) = d_\infty + (d_0 - d_\infty) e^{-t/\tau}, \qquad
   d_\infty = I R \frac{C_1}{C_1 + C_2},

   v_{ctrl} = \frac{Q + C_1 d}{C_1 + C_2}, \qquad v_1 = \frac{Q - C_2 d}{C_1 + C_2}.

The ring's phase in cycles is the integral of its frequency, taken from the tuning table of the
band the logic has set, linear between the ``tune_v`` points, so the bend of the curve is seen.
We integrate it by three-point Gauss-Legendre on steps of at most 1 ns and find each ring edge
that matters (the next feedback edge or the next counter clock edge) by a safeguarded Newton
search on the phase.

The detector takes the skew *x* = t_fb − t_ref − ``ta_offset_s`` and the TA gives the output
skew *y* = A·x for \|x\| up to ``ta_linear_s``, and beyond it the larger of A·``ta_linear_s``
and ``ta_large_slope``·\|x\|, with the sign of *x*. A TA that saturates is therefore modelled
with the pull-in it really gives. With ``ta_en`` low, *y* is the input skew. Each input edge
starts its own pulse. Once both have arrived, the up pulse ends ``pfd_reset_s`` + max(y, 0)
after the reference edge and the down pulse ``pfd_reset_s`` + max(−y, 0) after the feedback
edge, and the detector rearms when both have ended. A second edge of the same input while the
first waits is ignored, as in a tri-state detector. The pump sources ``icp_up_a`` and sinks
``icp_dn_a`` of the code the logic sets.

The divider counts ring edges. When ``div_rst`` falls, its first feedback edge is the
(N + ``div_release_cycles``)-th ring edge after release, and then every N-th. Each leaves the
divider ``div_delay_s`` later. The prescaler state counts ring edges while ``cnt_en`` is high
and ``cnt_clr`` low, ``cnt_lsb`` is its three low bits, and ``cnt_ck`` is high for states 0 to 3,
so it rises on the step from 7 to 0. ``cnt_clr`` sets the state to 0. A different delay of the
gate's opening and closing edges can be set from the library.

While ``pre_en`` is high, vctrl and the C1 node both settle exponentially to vlo, vmid or vhi,
with the time constant that reaches 1 mV from a (vhi − vlo) step in ``preset_settle_s``, and
the pump has no effect. The ring stays idle until the bias (``bias_ready_s`` after ``pd``
falls), the regulator (``vreg_ready_s`` after both ``pd`` falls and ``ldo_en`` rises) and the
release of ``kick`` have all happened, plus ``ring_start_s``.

Linear loop
-----------

The model prints two linear forms beside the measured figures. The continuous form is the open
loop A·Icp·Kvco·Z(s)/(N·s) with the half-period sampling delay e^{−sT/2}. The sampled form
takes each comparison's pump charge as an impulse and adds up the ring's time shift at the
following feedback edges exactly, kT/(C1 + C2) plus C1·τ/(C2·(C1 + C2))·(1 − e^{−kT/τ}) for a
unit charge k periods earlier. Because τ = 13.7 ns is close to the reference period, the
half-period delay is only a rough fit. On the test file the continuous form gives a bandwidth
11% above the event-driven loop, while the sampled form agrees within 0.2% and 0.01 dB of
peaking. The jitter sums therefore use the sampled form. Kvco is the local slope of the tuning
curve at the C1 voltage of lock, and A·Icp takes the mean of the up and down currents.

Figures
-------

With the parameter file alone, ``pllmodel`` calibrates and locks the loop at every N from 8 to
16, each from reset.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is found
   * - ``lock_time_us``
     - From the release of ``rst_n`` until every later comparison stays within 20 ps of the
       final error, band search and trim included. The final error is the mean of the last 5 us
       of an 80 us run, long enough to measure a lock that needs a second calibration. Worst of
       N = 8, 12 and 16.
   * - ``bw_min_mhz``, ``bw_max_mhz``
     - -3 dB frequency of the jitter transfer after trim, least and greatest over N = 8 to 16.
       The reference phase is modulated by 20 ps peak, and after 5 us the feedback edges of the
       next 4 us or more (whole modulation periods) are fitted with a sine. The crossing is
       bracketed near the linear estimate and interpolated in log f.
   * - ``peaking_db``
     - Largest jitter transfer over N, from a parabola in log f through three modulated points
       about the linear peak.
   * - ``rj_800_ps``
     - Random jitter estimate from 10 kHz to 25 MHz at N = 16 with the trimmed codes. The ring's
       ``osc_pn`` is shaped by \|1 − H\|², ``det_noise_s2_per_hz`` by \|H\|², the resistor's
       4kTR through C1/(C1 + C2)/(1 + sτ) and the ring gain by \|1 − H\|², and the phase buffer
       noise is added directly. Each term is printed as ``rj_src_<name>_ps``.
   * - ``dj_pp_ps``
     - Peak-to-peak output jitter for 20 mV peak on vdd at 1, 2, 3, 5, 7, 10, 14 and 20 MHz,
       worst over frequency and N. The regulator's rejection and the ring's vreg sensitivity
       (settled gain plus the fast part with ``ring_kvreg_tau_s``) are shaped by 1 − H, the
       reference buffer and divider delays by H, and the phase buffer delay enters directly. The
       table of rejection carries no phase, so the four terms are added in magnitude.
       ``dj_event_n16_pp_ps`` checks it in the time domain at N = 16, with the sine on vdd in the
       event-driven loop and the regulator's phase taken as zero, so it comes out lower.
   * - ``trim_*_nN``, ``count_*_nN``
     - Band, TA gain and pump codes, and the counts at vlo, vmid and vhi read from the
       registers, at N = 8, 12 and 16.

Per-N lines (``bw_n12_mhz``, ``bw_linear_n12_mhz``, ``bw_continuous_n12_mhz``,
``peaking_n12_db``, ``lock_time_n12_us``, ``static_error_n12_ps`` and the like) are printed as
well. The random-jitter figures are estimates, because every block is noiseless in a transient
and the noise comes from .noise runs and the ring's impulse sensitivity.

Two files can be written alongside the figures, both at N = 16 and for the datasheet's plots.
``--noise-out FILE`` writes ``offset_hz total osc det res phbuf``, the output phase noise of each
source after the loop's shaping in dBc/Hz at 81 offsets from 10 kHz to 25 MHz, the same
densities that ``rj_800_ps`` integrates, so it is an estimate as well. ``--lock-out FILE`` writes
``time_s ring_hz phase_error_s band ta_gain icp state locked`` after every reference cycle of
the lock from reset, with time 0 at the release of ``rst_n``. The state is the sequencer's
(POWERUP to TRACK), read from the Verilated logic, and a cycle without a comparison has its error
written ``-``. The traced run stops on every reference edge and takes the same steps as the
untraced one, so it prints the same lock time.

``--trim-only --ratio N`` runs the calibration alone and prints the codes, the counts, the
calibration time and ``cal_fail``. ``--step-ps PS --ratio N --band B --ta-gain G --icp C
--step-out FILE`` holds those codes in place of the logic, starts the loop in lock, lets it
settle for 10 us, delays the reference by PS and writes ``time_s error_s`` for every comparison
of the next 4 us, with time 0 at the first delayed reference edge. The error is the feedback
edge minus the reference edge at the detector inputs, so a positive step first gives a negative
error. The step needs the tuning line of band B alone, and of ``icp_up_a``, ``icp_dn_a`` and
``ta_gain`` only codes C and G, so that the loop bench can write the file from its own runs. A
code it did not measure is written ``-``, which only the step mode accepts, and a band or code
that the step runs and the file lacks stops the model naming the key. Every mode exits non-zero
on any error, and a parameter error exits with status 3.

Parameters
----------

The file has one ``key value...`` line each, ``#`` starts a comment, and every key a mode needs
is required. A missing, repeated, short, non-numeric or unknown entry stops the model with the
file, line and key. ``pllmodel`` with no arguments lists the keys of each mode.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Needed by
   * - ``corner``, ``temp_c``
     - corner name, temperature in C
     - figures, step
   * - ``fref_hz``
     - reference frequency
     - all
   * - ``r_ohm``, ``c1_f``, ``c2_f``
     - filter at the corner
     - figures, step
   * - ``vlo_v``, ``vmid_v``, ``vhi_v``
     - preset levels, ascending
     - all
   * - ``icp_up_a``, ``icp_dn_a``
     - 15 pump currents, codes 1 to 15
     - figures, step (code C only)
   * - ``ta_gain``
     - 8 small-signal gains, codes 0 to 7
     - figures, step (code G only)
   * - ``ta_offset_s``, ``ta_linear_s``, ``ta_large_slope``, ``pfd_reset_s``
     - TA transfer and reset overlap
     - figures, step
   * - ``tune_v``
     - 5 or more vctrl points, ascending
     - all
   * - ``tune_hz``
     - one line a band, 0 to 31, a frequency at each ``tune_v``
     - all (step: band B only)
   * - ``div_delay_s``
     - ring tap to feedback edge
     - figures, step
   * - ``div_release_cycles``
     - whole ring cycles added to N before the first feedback edge
     - figures, calibration
   * - ``bias_ready_s``, ``vreg_ready_s``, ``ring_start_s``, ``preset_settle_s``
     - start-up and preset times
     - figures, calibration
   * - ``ring_kvreg_per_v``, ``ring_kvreg_fast_per_v``, ``ring_kvreg_tau_s``
     - ring's (1/f)·df/dvreg, settled and fast, and the time between
     - figures
   * - ``ldo_psrr``
     - (Hz, dB) pairs covering 1 to 20 MHz
     - figures
   * - ``div_delay_per_v``, ``refbuf_delay_per_v``, ``phbuf_delay_per_v``
     - delay change per volt of vdd
     - figures
   * - ``osc_pn``
     - (offset Hz, dBc/Hz) pairs of the free-running ring at 800 MHz
     - figures
   * - ``det_noise_s2_per_hz``, ``phbuf_noise_s2_per_hz``
     - one-sided white timing noise
     - figures

``tests/cases/model_params_tt.txt`` is a hand-written test input with first-cut figures at tt.
It is not a bench result, and the ``model_params_missing_*`` and ``model_params_bad_*`` files
beside it are the inputs that must be refused.

Library
-------

The logic bench includes ``model/loop.h`` and ``model/figures.h`` and links
``build/model/libpllmodel.a`` with ``-pthread``. The headers need no Verilator include, so
``-std=c++17 -Imodel`` is enough to compile against them.

.. list-table::
   :header-rows: 1

   * - Call
     - Effect
   * - ``load_params(path, Mode::figures)``
     - reads a parameter file, throws ``ParamError`` naming the key
   * - ``Loop loop(params)``
     - a loop at time 0 with the logic in reset and the ring idle
   * - ``loop.params()``
     - the loop's own parameters, editable at any time (for example scale ``tune_hz[band]``)
   * - ``loop.reset(bool)``, ``loop.write(addr, data)``, ``loop.read(addr)``
     - ``rst_n`` and the register bus, one reference cycle a write or read
   * - ``loop.run(s)``, ``loop.run_cycles(n)``, ``loop.run_until(t)``
     - advance time
   * - ``loop.control()``
     - every ``pll_ctrl`` output as the loop sees it
   * - ``loop.phase_error()``, ``loop.comparisons()``, ``loop.gates()``
     - last error, every comparison (reference and feedback times), every count window
   * - ``loop.kill_ring()``, ``loop.scale_ring(k)``
     - stop the ring, or multiply its frequency by k from now on
   * - ``loop.set_gate_delays(open_s, close_s)``
     - delays of the count gate's opening and closing edges
   * - ``loop.jump_reference(s)``, ``loop.modulate_reference(a, f)``
     - move every later reference edge, or modulate their phase
   * - ``loop.set_supply_ripple(v, f)``
     - a sine on vdd through the regulator and ring and the reference and divider delays
   * - ``loop.hold(codes)``
     - fixed codes in place of the logic, loop placed in lock
   * - ``calibrate(loop, N)``, ``lock_run(loop, N, s)``
     - reset, set N and run the calibration, or calibration and lock with the lock time

Results on the test file
------------------------

These are model figures from ``build/model/pllmodel tests/cases/model_params_tt.txt`` on the
hand-written test input, not from a corner's benches. The run took 1.9 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Linear, sampled
     - Linear, continuous
   * - lock time, worst of N = 8, 12, 16
     - 17.5 us (N = 12)
     -
     -
   * - bandwidth over N = 8 to 16
     - 2.37 to 2.60 MHz
     - 2.37 to 2.60 MHz
     - 2.63 to 2.92 MHz
   * - peaking, worst N
     - 0.90 dB
     - 0.90 dB
     -
   * - random jitter at 800 MHz (estimate)
     - 5.1 ps rms
     -
     -
   * - deterministic jitter, 20 mV on vdd
     - 21.0 ps pp at 1 MHz (12.6 in the time domain)
     -
     -

The random-jitter estimate splits into 4.1 ps from the ring, 2.8 ps from the detector and pump,
0.56 ps from the filter resistor and 1.0 ps from the phase buffers. The trim's default K is set
from the transistor parameters of the model bench at its three corners, not from this file, so
on this hand-written file the bandwidth sits below the design's 2.8 MHz.
