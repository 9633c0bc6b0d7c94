import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import ldo  # noqa: E402
from pllmeas import BenchError  # noqa: E402

FREQ = np.logspace(2, 8, 601)

CELL = """* regulator
.subckt pll_ldo vdd vss en vref ib vreg
xpass vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.3
xrf1 vreg fb vss sky130_fd_pr__res_high_po w=0.69
+ l=200
xrf2 fb vss vss sky130_fd_pr__res_high_po w=0.69 l=200
xcff vreg fb sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
.ends pll_ldo
"""


def two_pole_loop(dc_gain, first, second, delay=0.0):
    s = 1j * FREQ
    gain = dc_gain / ((1 + s / first) * (1 + s / second)) * np.exp(-2j * np.pi * FREQ * delay)
    return gain.real, gain.imag


# phase margin

def test_phase_margin_of_a_known_two_pole_loop():
    # T = 1000 / ((1 + s/1k)(1 + s/10M)) crosses near 1 MHz, 6 deg from the second pole
    crossover, margin = ldo.phase_margin(FREQ, *two_pole_loop(1000, 1e3, 10e6))
    assert crossover == pytest.approx(0.995e6, rel=0.02)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(crossover / 10e6)), abs=0.5)


def test_phase_margin_sees_a_close_second_pole():
    _, wide = ldo.phase_margin(FREQ, *two_pole_loop(1000, 1e3, 10e6))
    _, close = ldo.phase_margin(FREQ, *two_pole_loop(1000, 1e3, 1e6))
    assert close == pytest.approx(51.8, abs=1.0)
    assert close < wide - 30


def test_phase_margin_rejects_positive_feedback():
    real, imag = two_pole_loop(1000, 1e3, 10e6)
    with pytest.raises(BenchError):
        ldo.phase_margin(FREQ, -real, -imag)


def test_phase_margin_needs_a_crossover():
    with pytest.raises(BenchError):
        ldo.phase_margin(FREQ, *two_pole_loop(0.5, 1e3, 10e6))
    with pytest.raises(BenchError):
        ldo.phase_margin(FREQ[:50], *[part[:50] for part in two_pole_loop(1e6, 1e3, 1e9)])


def test_phase_margin_rejects_garbled_arrays():
    real, imag = two_pole_loop(1000, 1e3, 10e6)
    with pytest.raises(BenchError):
        ldo.phase_margin(FREQ, real[:-1], imag)


# supply rejection

def test_value_at_interpolates_on_log_frequency():
    rejection = 60 - 20 * np.log10(FREQ / 1e2)
    assert ldo.value_at(FREQ, rejection, 3e6) == pytest.approx(60 - 20 * np.log10(3e4), abs=0.01)


def test_value_at_outside_the_sweep_fails():
    with pytest.raises(BenchError):
        ldo.value_at(FREQ, np.zeros_like(FREQ), 1e9)


def test_band_min_finds_a_dip_in_either_order():
    dip = 45 - 10 * np.exp(-((np.log10(FREQ) - np.log10(7e6)) / 0.1) ** 2)
    assert ldo.band_min(FREQ, dip, 3e6, 20e6) == pytest.approx(35, abs=0.1)
    rising = np.linspace(30, 50, FREQ.size)
    falling = rising[::-1]
    assert ldo.band_min(FREQ, rising, 1e6, 3e6) == pytest.approx(ldo.value_at(FREQ, rising, 1e6))
    assert ldo.band_min(FREQ, falling, 1e6, 3e6) == pytest.approx(ldo.value_at(FREQ, falling, 3e6))


# dropout

def sweep(knee, vreg=1.40, low=1.2, step=0.002):
    """Regulated until vdd - vreg falls to knee, then following vdd down."""
    vdd = np.arange(1.8, low - step / 2, -step)
    out = np.minimum(vreg, vdd - knee)
    return vdd, out


def test_dropout_of_a_known_knee():
    # at 1% below 1.40 V the output is 1.386 V and vdd is 1.386 + 0.150
    vdd, vreg = sweep(0.150)
    assert ldo.dropout_mv(vdd, vreg) == pytest.approx(150, abs=0.5)
    vdd, vreg = sweep(0.300)
    assert ldo.dropout_mv(vdd, vreg) == pytest.approx(300, abs=0.5)


def test_dropout_reads_a_sweep_in_either_direction():
    vdd, vreg = sweep(0.180)
    assert ldo.dropout_mv(vdd[::-1], vreg[::-1]) == pytest.approx(180, abs=0.5)


def test_dropout_needs_the_output_to_fall():
    vdd, vreg = sweep(0.150, low=1.6)
    with pytest.raises(BenchError):
        ldo.dropout_mv(vdd, vreg)


def knee_only(knee, top=1.8, vreg=1.40):
    """The top point alone, and the 2 mV sweep from 1.66 to 1.40 V."""
    vdd, out = sweep(knee, vreg=vreg, low=1.40)
    inside = vdd <= 1.66 + 1e-9
    return top, min(vreg, top - knee), vdd[inside], out[inside]


def test_knee_sweep_gives_the_whole_sweep_figure():
    full = ldo.dropout_mv(*sweep(0.150))
    joined = ldo.knee_sweep(*knee_only(0.150))
    assert ldo.dropout_mv(*joined) == pytest.approx(full, abs=1e-6)
    assert ldo.dropout_mv(*joined) == pytest.approx(150, abs=0.5)


def test_knee_sweep_in_either_direction():
    top, top_vreg, vdd, vreg = knee_only(0.120)
    joined = ldo.knee_sweep(top, top_vreg, vdd[::-1], vreg[::-1])
    assert ldo.dropout_mv(*joined) == pytest.approx(120, abs=0.5)


def test_knee_above_the_sweep_fails():
    # a 300 mV dropout puts the knee at 1.686 V, above the sweep's 1.66 V
    with pytest.raises(BenchError):
        ldo.knee_sweep(*knee_only(0.300))


def test_knee_sweep_needs_the_top_above_it():
    top, top_vreg, vdd, vreg = knee_only(0.150)
    with pytest.raises(BenchError):
        ldo.knee_sweep(1.60, top_vreg, vdd, vreg)
    with pytest.raises(BenchError):
        ldo.knee_sweep(top, top_vreg, vdd[:1], vreg[:1])


# power and printed values

def test_quiescent_power_leaves_out_the_load():
    assert ldo.quiescent_mw(1.8, 2.1e-3, 1.4, 700) == pytest.approx(0.18, rel=1e-6)
    with pytest.raises(BenchError):
        ldo.quiescent_mw(1.8, 1.9e-3, 1.4, 700)


def test_printed_values_reads_each_name_once_present():
    log = "v(vreg) = 1.401e+00\nnoise\nv(vref) = 7.0e-01\ni(vsup) = -2.1e-03\n"
    assert ldo.printed_values(log, ["v(vreg)", "i(vsup)"]) == {"v(vreg)": 1.401, "i(vsup)": -2.1e-3}


@pytest.mark.parametrize("log", ["v(vreg) = 1.401e+00\n", "v(vreg) = nope\ni(vsup) = 1\n", ""])
def test_printed_values_rejects_missing_or_garbled(log):
    with pytest.raises(BenchError):
        ldo.printed_values(log, ["v(vreg)", "i(vsup)"])


# opening the loop

def test_open_loop_cell_moves_the_divider_top():
    text = ldo.open_loop_cell(CELL)
    assert text.startswith(".subckt pll_ldo_open vdd vss en vref ib vreg vreg_open\n")
    assert "xrf1 vreg_open fb vss sky130_fd_pr__res_high_po w=0.69 l=200" in text
    assert "xcff vreg_open fb sky130_fd_pr__cap_mim_m3_1" in text
    assert "xpass vreg pg vdd vdd" in text
    assert "xrf2 fb vss vss" in text


def test_open_loop_cell_needs_the_divider_and_the_cell():
    with pytest.raises(BenchError):
        ldo.open_loop_cell(CELL.replace("vreg fb", "vreg mid"))
    with pytest.raises(BenchError):
        ldo.open_loop_cell(CELL.replace(".ends pll_ldo", ""))
    with pytest.raises(BenchError):
        ldo.open_loop_cell(CELL.replace("en vref ib vreg", "en vref vreg ib"))
