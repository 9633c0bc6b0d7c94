import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import area  # noqa: E402

NETLIST = """* test block
.subckt unit a b vss wn=1
xm a b vss vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.5 ad=0.29 as=0.29 pd=1 ps=1
.ends unit

.subckt top a b vss
xu1 a b vss unit wn=1.5
xu2 a b vss unit
xr a b vss sky130_fd_pr__res_high_po w=0.5
+ l=9
xc a vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=3.5  ; plate
xg vss a vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=9 ad=1 as=1 pd=1 ps=1 m=2
.ends top
"""


def table(tmp_path, text=NETLIST):
    (tmp_path / "cells.spice").write_text(text)
    subckts = area.read_subckts([str(tmp_path / "cells.spice")])
    return area.subckt_area("top", subckts)


def test_known_areas(tmp_path):
    devices, plates, gates = table(tmp_path)
    # two transistors of w 3 and 2, one resistor 0.5 by 9
    assert devices == pytest.approx(3.5 * 1.5 + 2.5 * 1.5 + 1.0 * 10.0)
    # a 9.5 by 3.5 plate and two 9.5 by 9 gate capacitors
    assert plates == pytest.approx(10.0 * 4.0)
    assert gates == pytest.approx(2 * 10.0 * 10.0)


def test_doubling_a_device_shows(tmp_path):
    devices = table(tmp_path)[0]
    bigger = table(tmp_path, NETLIST.replace("w={2*wn}", "w={4*wn}"))[0]
    assert bigger - devices == pytest.approx(5.0 * 1.5)


def test_missing_width_fails(tmp_path):
    with pytest.raises(area.AreaError):
        table(tmp_path, NETLIST.replace("w=9.5 l=3.5", "l=3.5"))


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(area.AreaError):
        table(tmp_path, NETLIST.replace("xu2 a b vss unit", "xu2 a b vss nothing"))


def test_garbled_size_fails(tmp_path):
    with pytest.raises(area.AreaError):
        table(tmp_path, NETLIST.replace("l=0.5", "l=__import__"))


def test_every_block_is_found_and_sized():
    root = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice")
    rows = area.block_table(root)
    assert [row[0] for row in rows] == list(area.BLOCKS)
    assert all(row[1] > 0 for row in rows)


def test_plates_over_gates_count_once(tmp_path):
    netlist = NETLIST.replace(".subckt top a b vss", ".subckt top a b vss").replace(
        "xc a vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=3.5", "xc a vss sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5")
    (tmp_path / "cells.spice").write_text(netlist.replace(".subckt top", ".subckt pll_ldo"))
    rows = dict((row[0], row[2]) for row in area.block_table_from(str(tmp_path), ("pll_ldo",)))
    assert rows["pll_ldo"] == pytest.approx(400.0 / 1e6)
