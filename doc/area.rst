Area estimate
=============

The PLL is not drawn yet, so its area is an estimate from the schematic netlists in ``spice/``,
made by ``python3 benches/area.py``, which prints the table below. Each transistor and resistor
counts as its drawn width plus 0.5 um by its length plus 1 um, with 20% added for wiring except
where a transistor serves as a gate capacitor, and each MIM capacitor counts as its plate grown by
0.5 um each way, where MIM plates lying over a block's gate capacitors count only once.

.. list-table::
   :header-rows: 1

   * - block
     - transistors and resistors (mm2)
     - capacitors (mm2)
     - total (mm2)
   * - ``pll_bias``
     - 0.0043
     - 0.0028
     - 0.0071
   * - ``pll_ldo``
     - 0.0028
     - 0.1484
     - 0.1512
   * - ``pll_vco``
     - 0.0043
     - 0.0101
     - 0.0144
   * - ``pll_phbuf``
     - 0.0005
     - 0.0002
     - 0.0007
   * - ``pll_div``
     - 0.0007
     - 0.0000
     - 0.0007
   * - ``pll_tadet``
     - 0.0011
     - 0.0039
     - 0.0050
   * - ``pll_cp``
     - 0.0060
     - 0.0005
     - 0.0065
   * - ``pll_lpf``
     - 0.0021
     - 0.0167
     - 0.0188
   * - whole PLL
     - 0.0219
     - 0.1826
     - 0.2045

The budget is 0.25 mm2 for the whole PLL, of which the regulator's capacitance may take 0.15 mm2.
The regulator's 1.35 nF is 340 nfet gate units of 20 by 20 um (1.06 nF) with two 270 by 270 um MIM
tiles over them (0.29 nF). The same capacitance in MIM alone would take 0.68 mm2.
