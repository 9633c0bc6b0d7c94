import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import detector_cp  # noqa: E402
from pllmeas import BenchError  # noqa: E402

# settling

def exponential_step(start, target, tau, t_step=100e-9, t_end=600e-9, points=20001):
    t = np.linspace(0, t_end, points)
    v = np.where(t < t_step, start, target + (start - target) * np.exp(-(t - t_step) / tau))
    return t, v


@pytest.mark.parametrize("start,target", [(0.9, 0.6), (0.9, 1.2)])
def test_settle_time_of_exponential(start, target):
    tau = 15e-9
    t, v = exponential_step(start, target, tau)
    time, final = detector_cp.settle_time(t, v, 100e-9, 600e-9)
    assert time == pytest.approx(tau * math.log(0.3 / 1e-3), rel=0.01)
    assert final == pytest.approx(target, abs=1e-6)


def test_settle_time_rejects_flat_and_unsettled():
    t = np.linspace(0, 600e-9, 1001)
    with pytest.raises(BenchError):
        detector_cp.settle_time(t, np.full_like(t, 0.9), 100e-9, 600e-9)
    t, v = exponential_step(0.9, 0.6, 200e-9)
    with pytest.raises(BenchError):
        detector_cp.settle_time(t, v, 100e-9, 600e-9)


def test_settle_time_rejects_garbled_input():
    with pytest.raises(BenchError):
        detector_cp.settle_time([0.0], [0.9], 0.0, 1e-6)
    with pytest.raises(BenchError):
        detector_cp.settle_time([0.0, 1e-9, 2e-9], [0.9, 0.8], 0.0, 2e-9)


def two_step_table(tau_first, tau_second):
    t = np.linspace(0, 1000e-9, 40001)
    v = np.full_like(t, 0.9)
    first = (t >= 100e-9) & (t < 500e-9)
    v[first] = 0.6 + 0.3 * np.exp(-(t[first] - 100e-9) / tau_first)
    second = t >= 500e-9
    v[second] = 1.2 - 0.6 * np.exp(-(t[second] - 500e-9) / tau_second)
    return {"time": t, "v(vctrl)": v, "v(vlo)": np.full_like(t, 0.6), "v(vhi)": np.full_like(t, 1.2)}


STEPS = [(100e-9, 500e-9, "v(vlo)"), (500e-9, 1000e-9, "v(vhi)")]


@pytest.mark.parametrize("taus", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_preset_settle_picks_slower_step(taus):
    table = two_step_table(*taus)
    worst, levels = detector_cp.preset_settle(table, STEPS, ("v(vctrl)",))
    slow = max(taus)
    amplitude = 0.3 if taus[0] > taus[1] else 0.6
    assert worst == pytest.approx(slow * math.log(amplitude / 1e-3), rel=0.01)
    assert levels[0] == pytest.approx((0.6, 0.6), abs=1e-6)
    assert levels[1] == pytest.approx((1.2, 1.2), abs=1e-6)


def test_preset_settle_rejects_missing_node_and_wrong_level():
    table = two_step_table(10e-9, 10e-9)
    with pytest.raises(BenchError):
        detector_cp.preset_settle(table, STEPS, ("v(vctrl)", "v(xlpf.c1n)"))
    # swapped taps: the waveform lands on the other level
    swapped = [(100e-9, 500e-9, "v(vhi)"), (500e-9, 1000e-9, "v(vlo)")]
    with pytest.raises(BenchError):
        detector_cp.preset_settle(table, swapped, ("v(vctrl)",))


def test_span_error_known_case():
    # 596 mV reached across a 600 mV span
    assert detector_cp.span_error((0.601, 0.6), (1.197, 1.2)) == pytest.approx(-100 * 4 / 600, rel=1e-9)
    assert detector_cp.span_error((0.599, 0.6), (1.203, 1.2)) == pytest.approx(100 * 4 / 600, rel=1e-9)


def test_span_error_rejects_swapped_taps():
    with pytest.raises(BenchError):
        detector_cp.span_error((1.2, 1.2), (0.6, 0.6))
