Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
They worked concrete cases through it and reported faults they could show. The plan was then
fixed. Rows R1 to R12 are the first review, C1 to C4 a second one. Rows D1 to D11 come from the
review of the first cut, E1 to E5 from the review of the plan revised after it, and F1 from a
later finding. Where the part that covers a finding is not built yet, the row says so, and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Current-fed ladder taps drive the 33 pF filter through 5 to 24 kOhm, so a preset settles in
       130 to 590 ns against 160 ns. vhi reads low, the counted Kvco step reads 6 to 50% low and
       the trim lands outside its bandwidth window or its table.
     - breaks both bandwidth rows
     - One unity-gain preset buffer in ``pll_lpf`` (0.3 mA, off after release) whose input is
       switched between the taps, so its offset cancels in vhi - vlo. Settling to 1 mV in 160 ns.
     - ``lpf`` bench, ``preset_settle_ns`` at every corner; ``startup`` bench. Bandwidth rows:
       model, not built yet.
   * - R2
     - With the half-period sampling delay, A*Icp = 90 uA gives 3.44 MHz, and 13% more loop gain
       reaches 4 MHz. The pump error was missing from the budget.
     - breaks bandwidth_high
     - C1 = 32 pF and A*Icp = 77 uA for 2.8 MHz (phase margin 67 deg, peaking 0.93 dB); window 58
       to 101 uA; pump error of 4% in a 22.7% budget.
     - Loop filter values in ``pll_lpf``. Model bandwidth rows over N at every corner: not built
       yet.
   * - R3
     - Counting osc/4 for 128 cycles at N = 8 gives a step of 23 counts, so one count is 8.7% of
       Kvco against a 4% budget.
     - breaks bandwidth_low
     - Count oscillator cycles exactly: the divide-by-8 prescaler state ``cnt_lsb[2:0]`` freezes
       with ``cnt_en`` and is read with the counter. The step is 92 counts, 2.2% a count.
     - ``div`` bench, ``count_error_max``. Logic count of a known frequency: not built yet.
   * - R4
     - A search that keeps the band at or above target may need a whole band below vmid. At ss and
       N = 16 vctrl then sits at 0.27 to 0.46 V. End codes are never counted, so a slow ring sets
       cal_fail though band 0 reaches 800 MHz.
     - breaks lock at N = 16 (ss) and N = 8 (ff)
     - Count the bracketing neighbour and keep the nearer band, count an end band before failing,
       and preset the nearest of vlo, vmid and vhi.
     - Logic bench cases (end band at ss N = 16, ff N = 8, target past a band edge): not built
       yet. ``osc`` bench gives the band overlap that the search relies on.
   * - R5
     - A TA that saturates beyond 100 ps drops the large-signal detector gain by A, and pull-in from
       6% takes 25 to 42 us. A 300 ps comparison step is three times the linear range.
     - breaks lock_time and model_agreement
     - TA output skew at least the input skew and of the right sign out to half a reference
       period; A kept between 4 and 8; release within 3% of frequency; comparison step of 50 ps;
       the model uses the whole measured TA transfer.
     - ``tadet`` bench, ``ta_large_slope_min`` and ``ta_sign_errors`` over +-10 ns; ``loop`` bench
       starts 50 ps off lock. Model lock time and comparison: not built yet.
   * - R6
     - A starved ring whose swing follows vreg has (1/f) df/dvreg of about 0.71 /V. With 35 dB of
       PSRR the ring path alone gives 32 to 54 ps pp at 1 MHz.
     - breaks deterministic_jitter
     - Ring sensitivity of at most 0.3 /V and PSRR of at least 40 dB from 1 to 3 MHz.
     - ``osc`` bench, ``kvreg_per_v``; ``ldo`` bench, PSRR rows. Model ``dj_pp_ps``: not built yet.
   * - R7
     - A symmetric ring started from its operating point stays at p = n in a noiseless
       simulator, and silicon can latch the same way. A dead ring counts zero and cal_fail ends it.
     - breaks start-up and every oscillator and loop row
     - ``kick`` holds ck0 low and ck4 high until POWERUP ends. A zero count returns to POWERUP
       once.
     - ``osc`` bench started from p = n at every corner (``start_ns``); ``startup`` bench. Logic
       case with a dead oscillator: not built yet.
   * - R8
     - ``lol`` armed at release fires during acquisition, and auto recalibration picks the same
       band again for ever.
     - breaks lock
     - Arm ``lol`` only once locked; no lock within 500 cycles after one retry sets cal_fail.
     - Logic bench cases: not built yet.
   * - R9
     - With a divide-by-4 prescaler the counter clock reaches 224 to 340 MHz at ff.
     - breaks the count at ff
     - Divide-by-8 prescaler, at most 180 MHz; the flow times ``cnt_ck`` at 5 ns.
     - Divide-by-8 in ``pll_div``. Flow slack rows: not built yet.
   * - R10
     - The benches as first planned cost 600 to 970 core-minutes.
     - breaks the CI aim
     - One transient steps every band, PSRR by .ac, short block runs inside the model and loop
       benches, about 175 core-minutes in all.
     - CI wall time, printed by ``.ci/run``.
   * - R11
     - A TA gain set by a parasitic node capacitance is no ratio of like devices, and the trim
       never measures it.
     - costs bandwidth margin
     - An explicit MIM capacitor on node A and matched load units on node B; 7% per code over
       corners. Fallback: measure A*Icp in place.
     - ``tadet`` bench, gain per code at every corner. The first-cut TA sets its gain by a current
       ratio of like legs rather than load units on node B; that structure is listed as pending.
   * - R12
     - The power budget left out the regulator's dropout loss and underrated the phase buffers.
     - costs margin
     - 10.5 mW budget with ring power counted from vdd.
     - ``loop`` bench, ``power_mw``.
   * - C1
     - In lock the gate edges meet the oscillator at a fixed phase. With 60 ps between the rising
       and falling gate paths, every window can read 64*N +- 1, never exact, so ``locked`` never
       comes and a good loop is shut down by cal_fail.
     - breaks lock for some dies
     - ``locked`` after two consecutive counts within 1 of 64*N; ``lol`` on an error of more than
       2.
     - Logic bench case with unequal gate delays: not built yet (logic).
   * - C2
     - A prescaler with no agreed carry edge or clear time reads 8*2 + 4 = 20 for 12 cycles, and
       clearing while the gate is low conflicts with reading after it closes.
     - breaks the Kvco count, so bandwidth
     - ``cnt_ck`` rises on the 7-to-0 step; state and ``cnt_ck`` hold when ``cnt_en`` falls; a
       separate ``cnt_clr`` clears them after the read.
     - ``div`` bench, ``count_error_max`` from gated transistor runs. Comparison with the model's
       count: not built yet.
   * - C3
     - No bench starts bias, regulator, ring and preset buffer from an unpowered state, so a weak
       start-up at ss that takes 3 us, or a bias stuck at zero, passes every row.
     - breaks calibration and lock time
     - ``startup`` bench at every corner from vdd ramped up through ``pd`` falling, ``kick``
       release and a vlo to vhi preset step; the model's lock time takes those times.
     - ``startup`` bench rows. Use in the model: not built yet.
   * - C4
     - Only the loop runs the transistor divider, at N = 16. Wrong extension gating at N = 8 to 15
       would lock at the wrong frequency with every row passing.
     - breaks lock at N = 8 to 15
     - Run the transistor divider at every N from 8 to 16 at 960 MHz with real loads at every
       corner; any wrong output period fails.
     - ``div`` bench, ``wrong_ratio_count``.
   * - D1
     - The loop bench's ten transistor cycles did not start in lock. The error ran from +48 ps to
       -84 ps at tt (-292 ps at ff) while the regulator settled, and the check judged only the
       sign of each correction, so a pump at a fifth of its current passed.
     - the lock rows on transistors can't fail
     - The check run starts from the end state of a ``pll_top`` tuning run at the lock voltage,
       and each cycle's filter charge is judged against A*Icp*dt within 20% (rows loop_charge and
       loop_correction). The regulator starts at its operating point under the ring's mean
       current, so the ten cycles fall steadily at every corner. The settling run's oscillator
       now follows vctrl at its true gain, and its static error (8.2 ps at tt, 10.0 at ss) lies
       above the line through the check run's charges, so both rows miss at tt and ss
       (``signoff/pending``, attempt 3). With the pump at a fifth of its code the check fails
       (weak-pump record in ``doc/failures.rst``).
     - ``loop`` bench at every corner.
   * - D2
     - The detector bench measured static phase error at TA code 3 and pump code 12 under a
       comment naming codes 2 and 9. Over 30 seeds the pump moved the zero crossing 8.6 ps rms
       with vctrl, and the worst seed gave 56.6 ps.
     - breaks static_phase_error
     - The bench runs the codes the trim picks at that corner, the pump's pu and pdn nodes and
       switches are equalised, and the pump's charge per cycle at zero skew has a row of its own.
     - ``detector`` bench.
   * - D3
     - The ss and ff loop runs used tt's hand codes, about 1.4 MHz and 4.3 MHz of bandwidth, and
       a 0.6 us settling run left a settling tail in the static figure.
     - the corner runs were not the trimmed loop
     - A settling run of 2 us after the step with its own row (loop_settled). The codes come from
       the trim rule applied by the bench to its own tuning run with the logic's reset K of 380;
       running the logic's trim through the model's ``--trim-only`` mode is listed in
       ``signoff/pending``.
     - ``loop`` bench at every corner.
   * - D4
     - The ring's frequency jumped 0.96 /V just after a vreg step and settled to 0.40 /V, because
       node pb lagged vreg by 4 to 5 ns, and the osc bench held vreg ideal at 1.40 V.
     - deterministic jitter read up to 1.5 times low at 20 MHz
     - pb decoupled to vreg; the ring's vreg-to-frequency transfer from its step response and the
       regulator's PSRR from .ac go to the model, checked by one 20 MHz sine through the real
       regulator.
     - ``osc`` bench; ``ring_supply`` and ``ldo_psrr`` decks in the ``model`` bench;
       ``dj_pp_ps``.
   * - D5
     - The regulator's 1.2 nF of MIM took 0.60 mm2, 97% of the PLL's capacitor area.
     - floorplan
     - MOS capacitance on the regulator output, and an area table by block.
     - ``doc/area.rst``; ``ldo`` bench rows.
   * - D6
     - The spur used a ring gain of 120 MHz/V where the ring measures 98 to 258 MHz/V.
     - spur 4 to 7 dB optimistic at tt and ff
     - The detector bench measures the ring's gain at its own corner.
     - ``detector`` bench, ``ref_spur_dbc``.
   * - D7
     - ``pfd_rst`` was released on a reference rising edge and raced that edge's set pulse.
     - first comparison may be lost
     - Release on the falling edge.
     - Logic bench; ``pll_ctrl`` RELEASE state.
   * - D8
     - The first cut's CI used about 415 CPU-minutes, 90 detector transients and three check runs
       above all.
     - work would not land on a 2-core machine
     - One transient a seed, settled operating points loaded, shorter runs where the figure has
       settled, KLU in transients, and mismatch seeds of the detector bench without the ring run
       (its 33 runs from about 2 CPU-hours to 48 CPU-minutes), node guesses for the detector
       seeds' operating points, and the circuit fault caught by the short pump bench instead of
       the model bench; ``.ci/run`` prints its CPU total. The clean-clone run of commit 1cfafd4
       took 313 CPU-minutes, still over 240 (``ci_cpu`` in ``signoff/pending``).
     - ``.ci/run``.
   * - D9
     - Every bench was a Python script that wrote its deck, so no bench could be rerun by hand.
     - style, duplication
     - New benches are plain decks with a post script only where ngspice can't compute the figure.
     - The benches; the ones still in Python are listed in ``signoff/pending``.
   * - D10
     - The first-cut TA is a dual-slope current-ratio circuit with a 2.5 ns ramp, the opposite end
       of its noise relation, with 565 ps of slow-leg mismatch referred through T/A and a 5.4 ns
       reset at ss.
     - breaks static_phase_error and ta_reset
     - The charge-transfer TA with an explicit node-A capacitor and code-selected node-B units.
       The same current runs both phases, first through C_A and C_B in series and then from
       node B alone, so A = 1 + C_B/C_A; one comparator per channel against a shared threshold.
     - ``tadet`` bench at every corner on the schematic: gain within 5.1% of the contract, steps
       at most 1.215, offset under 1.1 ps, linearity under 6.5%; ta_reset still misses at ss
       (6.52 ns). The drawing is DRC clean and matched and its channels now agree within 2 ps
       (7.3 ps at ss, code 6), but the extracted cell is about twice as slow as the schematic
       and misses the gain contract and the large-skew signs, so the loop benches still run
       the schematic after three recorded attempts (``tadet_layout`` in ``signoff/pending``).
   * - D11
     - ``make loop`` printed every figure and exited 2 on the unprinted ``step_mismatch_pct``.
     - the main command looks broken
     - ``make loop`` builds the model, runs the bench with the model comparison and prints
       every loop row. It exits 0 when the rows hold. At tt it now exits 2, because
       loop_correction and loop_charge miss there (hand run of ``make loop`` on commit 4c67fa3,
       33.3% charge error).
     - README's first command on a clean clone.
   * - E1
     - A 2 us settling run, the check run, repeated block runs in the loop bench, 20 quad seeds
       and 30 detector seeds came to more than twice the 200 CPU-minute table.
     - CI would not land
     - 240 CPU-minutes with each bench's share set from measured rates; the loop bench takes its
       own tuning and short TA and pump runs and starts from a settled operating point.
     - ``.ci/run`` CPU total.
   * - E2
     - Measuring A*Icp in place can't work: ring phases are 156 ps apart at least, integration
       onto C1 tracks R*C, and counting takes about 23 us.
     - both bandwidth rows, lock time
     - Dropped. The TA holds its gain contract over corners by construction.
     - ``tadet`` bench gain rows over corners.
   * - E3
     - The drawn detector's row asked for the trim's code, which a bench of the detector alone
       can't know.
     - the drawn row would be judged at a stale code
     - The drawn row takes the worst over every gain code, stepped in one transient.
     - ``tadet`` bench of ``signoff/tadet.toml`` (``benches/tadet_drawn.sp``) on the extracted
       cell, every code in one transient, 30 seeds; the row misses and is pending
       (``tadet:spec:static_phase_error_drawn``).
   * - E4
     - The trim counted the chord from vlo to vhi, while bandwidth follows the local gain, up to
       20% off at ss.
     - bandwidth_low at ss
     - Counts at vlo, vmid and vhi, and the trim uses the gain fitted at the vctrl of lock. The
       model's tuning curve has five or more points a band.
     - ``model`` bench bandwidth rows at every corner and N.
   * - E5
     - Faults and crossings came last, after the layout.
     - fault and crossing rules
     - The logic fault and the circuit fault come with the logic and the model, and the
       crossings run when the corners close. The circuit fault, a pump reference diode with half
       its units, doubles Icp and so the model's bandwidth (bandwidth_high caught it in the
       clean-clone run of commit 0e30e45); it is now aimed at the pump bench's cp_current, which
       catches it at every corner in seconds. The detector brings the second circuit fault (a
       node-B segment on the wrong code line, caught by ta_gain_contract) and the layout fault
       (a keeper via left out on one channel, caught by LVS).
     - ``[[fault]]`` entries; ``doc/crossings.rst``.
   * - F1
     - A band picked at 27 C can't reach 800 MHz at 125 C or -40 C.
     - breaks lock over temperature
     - Fixed sink share from a diode voltage over res_high_po.
     - ``temp_hold`` bench, ``osc_temp_hold``.
