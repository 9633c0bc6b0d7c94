# Test cells of the detector's layout: DRC and LVS of each, and one row on the drawn inverter.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_1v80_27C"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_1v71_125C"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_1v89_m40C"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[library]
cells = ["pll_tadet_inv", "tadet_inv_2", "tadet_inv_long", "pll_tadet_nand2", "pll_tadet_nand3", "pll_tadet_nor3", "tadet_nfet20", "tadet_mim4", "pll_tadet_edge", "tadet_strip", "tadet_mim_array", "tadet_pair", "tadet_pair40", "tadet_pair_narrow"]
layout = "build/layout_test/{cell}.gds"
schematic = "tests/cases/layout/{cell}.spice"

[[cell]]
name = "pll_tadet_inv"
schematic = "spice/pll_tadet.spice"

[[cell]]
name = "pll_tadet_nand2"
schematic = "spice/pll_tadet.spice"

[[cell]]
name = "pll_tadet_nand3"
schematic = "spice/pll_tadet.spice"

[[cell]]
name = "pll_tadet_nor3"
schematic = "spice/pll_tadet.spice"

[[cell]]
name = "pll_tadet_edge"
schematic = "spice/pll_tadet.spice"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "inv"
deck = "tests/cases/layout/inv_trip.sp"
cell = ["pll_tadet_inv"]
minutes = 2

[[spec]]
name = "inverter_trip"
figure = "inv.trip_v"
min = 0.6
max = 1.1
unit = "V"
cell = "pll_tadet_inv"
about = "switching threshold of the drawn minimum inverter, extracted layout"
