import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import div  # noqa: E402
from pllmeas import BenchError  # noqa: E402

VDD = 1.8
PERIOD = 1e-9


def square(t, rises, width, edge=20e-12):
    """Pulses of the given width starting at each rise time, with linear edges."""
    v = np.zeros_like(t)
    for start in rises:
        up = np.clip((t - start) / edge, 0, 1)
        down = np.clip((t - start - width) / edge, 0, 1)
        v += VDD * (up - down)
    return v


def clock_table(ratio, release, first_edge, delay, periods=2, stop=40e-9):
    t = np.arange(0, stop, 5e-12)
    rises = np.arange(0.1e-9, stop, PERIOD)
    edges = rises + 10e-12
    after = edges[edges > release]
    launches = [after[first_edge + k * ratio] for k in range(periods)]
    fb = square(t, [launch + delay - 10e-12 for launch in launches], PERIOD)
    return {"time": t, "v(ckin)": square(t, rises, PERIOD / 2), "v(fb)": fb}


# logic levels and the bus

def test_read_code_bit_order():
    assert div.read_code([VDD, 0.0, 0.0], VDD) == 1
    assert div.read_code([0.0, 0.1, 1.75], VDD) == 4
    assert div.read_code([1.7, 1.7, 0.05], VDD) == 3


@pytest.mark.parametrize("levels", [[0.9, 0.0, 0.0], [], [0.0, 1.0, 1.8]])
def test_read_code_rejects_unreadable_bus(levels):
    with pytest.raises(BenchError):
        div.read_code(levels, VDD)


# launching edge and ratio

def test_launch_edge_index_and_delay():
    edges = 0.1e-9 + PERIOD * np.arange(10)
    index, delay = div.launch_edge(edges, 0.55e-9, 3.25e-9)
    assert index == 2
    assert delay == pytest.approx(0.15e-9)


def test_launch_edge_needs_an_edge():
    with pytest.raises(BenchError):
        div.launch_edge([1e-9, 2e-9], 2.5e-9, 2.8e-9)


def test_ratio_case_passes_the_rule():
    edges = 0.1e-9 + PERIOD * np.arange(40)
    release = 2.6e-9
    first = edges[edges > release][10 + div.FIRST_EDGE_OFFSET] + 0.2e-9
    passed, delays = div.ratio_case(10, edges, [first, first + 10 * PERIOD], True, release, 40e-9)
    assert passed
    assert delays == pytest.approx([0.2e-9, 0.2e-9])


@pytest.mark.parametrize("first_shift, period, low", [(1, 10, True), (-1, 10, True), (0, 11, True),
                                                      (0, 9, True), (0, 10, False)])
def test_ratio_case_catches_misses(first_shift, period, low):
    edges = 0.1e-9 + PERIOD * np.arange(60)
    release = 2.6e-9
    first = edges[edges > release][10 + div.FIRST_EDGE_OFFSET + first_shift] + 0.2e-9
    passed, _ = div.ratio_case(10, edges, [first, first + period * PERIOD], low, release, 60e-9)
    assert not passed


def test_ratio_case_fails_with_one_edge():
    edges = 0.1e-9 + PERIOD * np.arange(40)
    passed, delays = div.ratio_case(10, edges, [15.3e-9], True, 2.6e-9, 40e-9)
    assert not passed and delays == []


def test_judge_ratios_on_waveforms():
    release = 2.6e-9
    segments = [{"ratio": 10, "release": release, "end": 40e-9}]
    good = clock_table(10, release, 10 + div.FIRST_EDGE_OFFSET, 0.15e-9)
    wrong, delays = div.judge_ratios(good, segments, VDD)
    assert wrong == 0
    assert max(delays) == pytest.approx(0.15e-9, abs=2e-12)
    late = clock_table(10, release, 11 + div.FIRST_EDGE_OFFSET, 0.15e-9)
    assert div.judge_ratios(late, segments, VDD)[0] == 1


# count

def test_true_count_and_counted():
    edges = 0.1e-9 + PERIOD * np.arange(200)
    assert div.true_count(edges, 3.5e-9, 40.5e-9) == 37
    prescaler = np.array([1e-9, 20e-9, 28e-9, 36e-9, 90e-9])
    assert div.counted(prescaler, 5e-9, 50e-9, 5) == 29


def test_true_count_rejects_reversed_gate():
    with pytest.raises(BenchError):
        div.true_count([1e-9, 2e-9], 5e-9, 1e-9)


@pytest.mark.parametrize("code", [-1, 8])
def test_counted_rejects_bad_state(code):
    with pytest.raises(BenchError):
        div.counted([], 0, 1e-6, code)


# power and figures

def test_mean_power_sign_and_scale():
    t = np.linspace(0, 10e-9, 101)
    assert div.mean_power(t, np.full_like(t, -1e-3), VDD, 0, 10e-9) == pytest.approx(1.8e-3)
    square_current = np.where(t < 5e-9, -2e-3, 0.0)
    assert div.mean_power(t, square_current, VDD, 0, 10e-9) == pytest.approx(1.8e-3, rel=0.03)


def test_mean_power_needs_points():
    with pytest.raises(BenchError):
        div.mean_power(np.array([0.0, 1e-9]), np.array([0.0, 0.0]), VDD, 0, 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_in_either_order(order):
    figures = div.figures(0, [120e-12, 180e-12][::order], [0, 1][::order], 0.5e-3)
    assert figures["fb_delay_ps"] == pytest.approx(180)
    assert figures["count_error_max"] == 1
    assert figures["power_mw"] == pytest.approx(0.5)


def test_figures_need_measurements():
    with pytest.raises(BenchError):
        div.figures(0, [], [0], 0.5e-3)
    with pytest.raises(BenchError):
        div.figures(0, [1e-10], [], 0.5e-3)


# stimulus

def test_pwl_flips_with_an_edge():
    assert div.pwl([(1e-9, 1), (1e-9, 1), (3e-9, 0)], VDD, 0) == \
        "pwl(0 0 1e-09 0 1.1e-09 1.8 3e-09 1.8 3.1e-09 0)"


@pytest.mark.parametrize("ratio, bits", [(8, [0, 0, 0, 1, 0]), (13, [1, 0, 1, 1, 0]), (16, [0, 0, 0, 0, 1])])
def test_ratio_schedule_codes(ratio, bits):
    _, changes, _ = div.ratio_schedule([ratio], PERIOD)
    assert [changes[f"n{bit}"][-1][1] for bit in range(5)] == bits


# missing or garbled waveforms

def test_load_rejects_missing_file(tmp_path):
    with pytest.raises(BenchError):
        div.load(str(tmp_path), "absent")


def test_load_rejects_missing_signal(tmp_path):
    (tmp_path / "short.txt").write_text("time v(ckin) v(fb)\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(BenchError):
        div.load(str(tmp_path), "short")


def test_load_rejects_garbled_row(tmp_path):
    names = ["time"] + [f"v({signal})" for signal in div.SIGNALS] + ["i(vdd)"]
    rows = [" ".join(names), " ".join(["0"] * len(names)), " ".join(["1e-9"] * (len(names) - 2))]
    (tmp_path / "cut.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(BenchError):
        div.load(str(tmp_path), "cut")
