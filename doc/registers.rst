Control logic registers and sequence
====================================

``pll_ctrl`` (``rtl/pll_ctrl.sv``) is clocked by the 50 MHz reference. Its register block is an
8-bit synchronous bus. A write takes ``wdata`` into the register at ``addr`` on the rising edge of
``ref_clk`` where ``wr`` is high. ``rdata`` is combinational from the registers at ``addr``, with
no wait cycle. Reset is asynchronous on ``rst_n`` and released through a two-flop synchroniser.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 12 58

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x0
     - CTRL
     - read, write
     - 0x13
     - bit 0 enable, bit 1 auto recalibration, bit 2 band override, bit 3 trim override
       (``ta_gain`` and ``icp``), bit 4 TA enable (``ta_en``)
   * - 0x1
     - N
     - read, write
     - 16
     - divide ratio on ``ndiv``; a write below 8 is taken as 8 and one above 16 as 16
   * - 0x2
     - BAND
     - read, write
     - 16
     - reads the band on ``band``; a write sets the manual band
   * - 0x3
     - TA_GAIN
     - read, write
     - 3
     - reads the code on ``ta_gain``; a write sets the manual code
   * - 0x4
     - ICP
     - read, write
     - 8
     - reads the code on ``icp``; a write sets the manual code
   * - 0x5
     - TRIM_K_LOW
     - read, write
     - 0x7C
     - bits 7 to 0 of the trim constant K
   * - 0x6
     - TRIM_K_HIGH
     - read, write
     - 0x01
     - bits 9 and 8 of K (K resets to 380)
   * - 0x7
     - STATUS
     - read; write 1 to bit 1
     - 0x00
     - bit 0 locked, bit 1 lol (writing 1 clears it), bit 2 cal_done, bit 3 cal_fail,
       bits 6 to 4 failure cause
   * - 0x8, 0x9
     - COUNT_LOW
     - read
     - 0
     - count at vlo over 128 cycles, low byte then bits 12 to 8
   * - 0xA, 0xB
     - COUNT_MID
     - read
     - 0
     - count at vmid over 128 cycles
   * - 0xC, 0xD
     - COUNT_HIGH
     - read
     - 0
     - count at vhi over 128 cycles
   * - 0xE, 0xF
     - COUNT_LAST
     - read
     - 0
     - the last count of any window, which in TRACK is the 64-cycle count

Failure causes in STATUS bits 6 to 4:

.. list-table::
   :header-rows: 1

   * - Code
     - Cause
   * - 0
     - none
   * - 1
     - the target count 128 * N lies outside the counts at vlo and vhi of the band found, which
       is how an end band that can't reach the target shows
   * - 2
     - zero or negative count step between vlo, vmid and vhi, a step c_hi - c_lo of 1024 or more,
       or no positive gain at the lock point
   * - 3
     - the trim lies outside its table (no ``icp`` of 1 to 15 at any TA code)
   * - 4
     - no lock within 500 cycles of RELEASE, after one retry
   * - 5
     - a zero count after the one return to POWERUP

With enable low the sequencer rests in OFF with ``pd`` high and the regulator off. Setting enable
starts a calibration, and clears both retries and the failure cause.

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 12 68 20

   * - State
     - Action
     - Reference cycles
   * - POWERUP
     - ``pd`` low, ``ldo_en`` high, ``kick`` held, filter preset at vmid; ``kick`` released at the end
     - 50
   * - BAND
     - binary search from band 16 at vmid, then the bracketing neighbour, each step 4 cycles to
       settle, 16 to count and 4 to read; the band whose count is nearer 16 * N is kept
     - 144 (120 when every step keeps its bit and the search ends at band 31)
   * - KVCO
     - counts at vlo, vmid and vhi, each 8 cycles to settle, 128 to count and 4 to read
     - 420
   * - TRIM
     - products of the fit, a six-step division with two quotient bits a step, and a four-stage
       scan of the eight TA codes; the preset moves to whichever of vlo, vmid and vhi counted
       nearest 128 * N in the first cycle
     - 21
   * - RELEASE
     - preset off and ``div_rst`` released on a rising edge, ``pfd_rst`` released on the falling
       edge that follows
     - 1
   * - TRACK
     - 64-cycle counts, each with 4 cycles before the gate opens and 4 to read (one every 72
       cycles); ``locked`` after two consecutive counts within 1 of 64 * N, ``lol`` on an error
       of more than 2 once locked
     - until loss of lock
   * - FAIL
     - ``cal_fail`` high, filter preset at vmid, detector and divider held in reset
     - until enable is cleared

The search keeps the count nearest 16 * N of every band it has counted, and both bands that bracket
the target are among its trials except when band 0 at vmid is slower than the target, so the
neighbour step is what counts band 0. A calibration takes 635 cycles from the start of POWERUP to
RELEASE, 12.70 us. A zero count in BAND or KVCO returns to POWERUP once. Without lock 500 cycles
after RELEASE the sequencer retries once from BAND. With auto recalibration set, ``lol`` restarts
BAND, and ``lol`` stays high until the loop locks again or it is cleared through STATUS. With the
band override the search is skipped and KVCO runs on the manual band. With the trim override the
trim still runs, but ``ta_gain`` and ``icp`` come from the manual codes and a trim outside its
table does not fail.

Counting
--------

``cnt_en`` is high for exactly the window, and the count is 8 times the ``cnt_ck`` counter plus
``cnt_lsb``. The logic takes the count on the fourth rising reference edge after ``cnt_en`` falls,
when neither the counter nor the prescaler can move, and raises ``cnt_clr`` on the next edge for
one cycle, so that the clear never races the read. The counter is 10 bits wide and clears
asynchronously because ``cnt_ck`` stops while the gate is closed. Since the reference domain reads
the counter only while it holds, ``cnt_ck`` and ``ref_clk`` are asynchronous clock groups for
timing.

Trim
----

The counts c_lo, c_mid and c_hi give the slopes of the two segments, c_mid - c_lo and c_hi - c_mid,
in counts per (vhi - vmid). The lock point x, in units of vhi - vmid from vmid, is placed on the
segment on the side of the target 128 * N, and the gain there is the two segment slopes
interpolated linearly in x between their midpoints, which is the slope of the parabola through the
three counts. The wanted product A * icp is K * N divided by that gain, held with four fractional
bits. Every step of the datapath holds one multiplier or one adder of at most 24 bits, so that it
meets the 20 ns reference period at ss. The fit takes count steps c_hi - c_lo below 1024, which
allows Kvco/f up to 0.62 /V over a 0.8 V span at N = 16, about twice the first cut's 0.32 /V at ff,
and fails with cause 2 beyond that. For each TA code the nearest ``icp`` comes from a table of 1/A,
and the code and ``icp`` whose product A * icp is nearest the wanted one are kept, among codes 2 to
5 if any of them has an ``icp`` from 1 to 15, otherwise among all eight. A is 3 * 1.213^code held
in units of 1/64.
