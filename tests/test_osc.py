import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import osc  # noqa: E402
import pllmeas as pm  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def ring_table(frequency, stop, phase_error=0.0):
    """Eight ideal ring phases, ck_k lagging ck0 by k*45 degrees."""
    t = np.arange(0, stop, 1 / frequency / 200)
    table = {"time": t}
    for k in range(8):
        lag = k / 8 + (phase_error if k == 2 else 0.0)
        table[f"v(ck{k})"] = 0.7 + 0.7 * np.sin(2 * np.pi * (frequency * t - lag))
    return table


# frequency

def test_window_frequency_of_a_known_ring():
    table = ring_table(800e6, 20e-9)
    windows = [(2e-9, 10e-9), (10e-9, 19e-9)]
    single = osc.window_frequencies(osc.ring_edges(table), windows)
    quad = osc.window_frequencies(osc.ring_edges(table, osc.QUADRATURE), windows, 4)
    assert single == pytest.approx([800e6, 800e6], rel=1e-3)
    assert quad == pytest.approx([800e6, 800e6], rel=1e-3)


def test_differential_edges_follow_the_phase_order():
    table = ring_table(1e9, 5e-9)
    ck0 = osc.ring_edges(table, ((0, 4),))
    ck2 = osc.ring_edges(table, ((2, 6),))
    lag = (ck2[0] - ck0[0]) % 1e-9
    assert lag == pytest.approx(0.25e-9, abs=2e-12)


def test_window_without_edges_fails():
    table = ring_table(300e6, 10e-9)
    with pytest.raises(pm.BenchError):
        osc.window_frequencies(osc.ring_edges(table), [(1e-9, 4e-9)])


def test_truncated_waveform_fails():
    with pytest.raises(pm.BenchError):
        osc.ring_edges(pm.read_table(os.path.join(CASES, "osc_truncated.txt")))


def test_missing_waveform_and_missing_phase_fail():
    with pytest.raises(pm.BenchError):
        pm.read_table(os.path.join(CASES, "no_such_file.txt"))
    table = ring_table(1e9, 5e-9)
    del table["v(ck6)"]
    with pytest.raises(pm.BenchError):
        osc.ring_edges(table, osc.QUADRATURE)


# band overlap

def test_overlap_of_two_bands():
    # spans 20 and 15 MHz, overlap 5 MHz, so a third of the narrower band
    assert osc.band_overlap_pct([110, 100], [130, 115]) == pytest.approx(100 / 3)
    assert osc.band_overlap_pct([100, 110], [115, 130]) == pytest.approx(100 / 3)


def test_overlap_picks_the_worst_pair_in_either_order():
    low = [200, 180, 165]
    high = [230, 205, 185]
    # pair 0-1: overlap 5 of 25, pair 1-2: overlap 5 of 20
    assert osc.band_overlap_pct(low, high) == pytest.approx(20.0)
    assert osc.band_overlap_pct(low[::-1], high[::-1]) == pytest.approx(20.0)


def test_gap_between_bands_is_negative():
    assert osc.band_overlap_pct([120, 100], [130, 110]) == pytest.approx(-100.0)


def test_swapped_ends_or_unequal_lists_fail():
    with pytest.raises(pm.BenchError):
        osc.band_overlap_pct([130, 115], [110, 100])
    with pytest.raises(pm.BenchError):
        osc.band_overlap_pct([110, 100, 90], [130, 115])


def test_reversals_count_steps_that_do_not_fall():
    assert osc.band_reversals([900, 800, 700]) == 0
    assert osc.band_reversals([900, 900, 700, 710]) == 2


# start-up

def test_start_time_of_a_ring_that_slows_down():
    release = 1e-9
    periods = [0.5e-9, 0.8e-9, 0.95e-9] + [1e-9] * 10
    edges = release + 0.2e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    # the third period is 5% short, so the steady run begins at the fourth edge
    assert osc.start_time(edges, release, 1e-9) == pytest.approx(0.2e-9 + 2.25e-9)


def test_start_time_fails_when_the_ring_never_settles():
    edges = np.cumsum(np.linspace(1e-9, 2e-9, 12))
    with pytest.raises(pm.BenchError):
        osc.start_time(edges, 0.0, 1e-9)
    with pytest.raises(pm.BenchError):
        osc.start_time([2e-9, 3e-9], 0.0, 1e-9)


# gain and sensitivity

def test_relative_slope_value_and_sign():
    assert osc.relative_slope(990e6, 1010e6, 1000e6, 0.025) == pytest.approx(0.4)
    assert osc.relative_slope(1010e6, 990e6, 1000e6, 0.025) == pytest.approx(-0.4)
    with pytest.raises(pm.BenchError):
        osc.relative_slope(990e6, 1010e6, 1000e6, 0.0)


def test_crossing_point_and_slope():
    x, slope = osc.crossing_point([0.5, 0.7, 0.9], [700e6, 780e6, 860e6], 800e6)
    assert x == pytest.approx(0.75)
    assert slope == pytest.approx(400e6)
    with pytest.raises(pm.BenchError):
        osc.crossing_point([0.5, 0.7], [700e6, 780e6], 800e6)


def test_nearest_band_in_either_order():
    assert osc.nearest_band([1000, 900, 810, 700], 800) == 2
    assert osc.nearest_band([700, 810, 900, 1000], 800) == 1


# stimulus

def test_band_sources_step_the_code_in_binary():
    for bit in range(5):
        text = osc.band_source(bit, 1.8)
        values = [float(v) for v in text[4:-1].split()]
        t, v = np.array(values[0::2]), np.array(values[1::2])
        for code, (begin, end) in enumerate(osc.band_windows()):
            level = np.interp((begin + end) / 2, t, v)
            assert level == pytest.approx(1.8 * ((code >> bit) & 1))


# quadrature spacing

def quadrature_edges(period, cycles, offsets):
    base = np.arange(cycles) * period
    return [base + (k * period / 4 + offsets[k]) for k in range(4)]


def test_spacing_of_ideal_and_skewed_phases():
    period = 1.25e-9
    ideal = quadrature_edges(period, 8, [0, 0, 0, 0])
    assert np.abs(osc.spacing_errors_deg(ideal, 0, 10e-9)).max() < 1e-9
    # q90 late by 10 ps is +2.88 degrees at 800 MHz, q270 early by 5 ps is -1.44
    skewed = quadrature_edges(period, 8, [0, 10e-12, 0, -5e-12])
    worst = pm.worst(osc.spacing_errors_deg(skewed, 0, 10e-9))
    assert worst == pytest.approx(2.88, abs=0.01)
    swapped = quadrature_edges(period, 8, [0, -5e-12, 0, 10e-12])
    errors = osc.spacing_errors_deg(swapped, 0, 10e-9)
    assert pm.worst(errors) == pytest.approx(2.88, abs=0.01)
    assert errors.min() == pytest.approx(-1.44, abs=0.01)


def test_spacing_fails_without_edges():
    period = 1.25e-9
    edges = quadrature_edges(period, 8, [0, 0, 0, 0])
    with pytest.raises(pm.BenchError):
        osc.spacing_errors_deg(edges[:3], 0, 10e-9)
    edges[2] = edges[2][:1]
    with pytest.raises(pm.BenchError):
        osc.spacing_errors_deg(edges, 0, 10e-9)
