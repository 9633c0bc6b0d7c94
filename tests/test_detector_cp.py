import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import detector_cp  # noqa: E402
from pllmeas import BenchError  # noqa: E402

UNIT = 1.25e-6


# pump errors

def test_pump_errors_known_case():
    # code 8 is 10 uA: up 4% high, down 2% low
    error, mismatch = detector_cp.pump_errors([(8, 0.9, 10.4e-6, 9.8e-6)])
    assert error == pytest.approx(4.0, rel=1e-9)
    assert mismatch == pytest.approx(100 * 0.6 / 10.1, rel=1e-9)


def test_pump_errors_scale_with_code():
    # the same absolute error is half as large at twice the code
    small, _ = detector_cp.pump_errors([(6, 0.9, 6 * UNIT + 0.1e-6, 6 * UNIT)])
    large, _ = detector_cp.pump_errors([(12, 0.9, 12 * UNIT + 0.1e-6, 12 * UNIT)])
    assert small == pytest.approx(2 * large, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_pump_errors_pick_worst_in_either_order(order):
    cases = [(8, 0.5, 10.1e-6, 10.0e-6), (15, 1.3, 18.75e-6, 19.5e-6)][::order]
    error, mismatch = detector_cp.pump_errors(cases)
    assert error == pytest.approx(4.0, rel=1e-9)
    assert mismatch == pytest.approx(100 * 0.75 / 19.125, rel=1e-9)


def test_pump_errors_reject_wrong_sign():
    # a down current read with the up sign means swapped switches or a swapped source
    with pytest.raises(BenchError):
        detector_cp.pump_errors([(8, 0.9, 10e-6, -10e-6)])
    with pytest.raises(BenchError):
        detector_cp.pump_errors([(8, 0.9, -10e-6, 10e-6)])


def test_pump_errors_reject_missing_and_garbled():
    with pytest.raises(BenchError):
        detector_cp.pump_errors([])
    with pytest.raises(BenchError):
        detector_cp.pump_errors([(8, 0.9, float("nan"), 10e-6)])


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


# pump tables

def write_pump_tables(folder, codes, up_scale=1.0, points=(0.5, 0.9, 1.3), ib=10e-6):
    for code in codes:
        for state, sign in (("up", 1), ("dn", -1)):
            current = sign * code * ib / 8 * (up_scale if state == "up" else 1.0)
            with open(os.path.join(folder, f"pump_{code}_{state}.txt"), "w") as handle:
                handle.write(" v-sweep i(vctl) i(vleak) i(vcp) i(vlf) i(vibcp)\n")
                for point in points:
                    handle.write(f" {point} {current} 1e-12 -7e-05 -1e-05 {ib}\n")


def test_pump_cases_read_back(tmp_path):
    write_pump_tables(tmp_path, detector_cp.CODES, up_scale=1.02)
    error, mismatch = detector_cp.pump_errors(detector_cp._pump_cases(tmp_path))
    assert error == pytest.approx(2.0, rel=1e-6)
    assert mismatch == pytest.approx(100 * 0.02 / 1.01, rel=1e-6)


def test_pump_cases_follow_the_given_unit_current(tmp_path):
    # 5% more current from a 5% stronger bias is no pump error
    write_pump_tables(tmp_path, detector_cp.CODES, ib=10.5e-6)
    error, mismatch = detector_cp.pump_errors(detector_cp._pump_cases(tmp_path))
    assert error == pytest.approx(0.0, abs=1e-9)
    assert mismatch == pytest.approx(0.0, abs=1e-9)


def test_pump_cases_reject_missing_and_garbled(tmp_path):
    write_pump_tables(tmp_path, detector_cp.CODES)
    os.remove(os.path.join(tmp_path, "pump_12_dn.txt"))
    with pytest.raises(BenchError):
        detector_cp._pump_cases(tmp_path)
    write_pump_tables(tmp_path, detector_cp.CODES, points=(0.5, 0.9, 1.2))
    with pytest.raises(BenchError):
        detector_cp._pump_cases(tmp_path)
    write_pump_tables(tmp_path, detector_cp.CODES, ib=-10e-6)
    with pytest.raises(BenchError):
        detector_cp._pump_cases(tmp_path)
