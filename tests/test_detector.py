import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import detector  # noqa: E402
import pllmeas  # noqa: E402


def pulse_train(period, width, amplitude, cycles, points=20001):
    t = np.linspace(0, period * cycles, points)
    current = np.where((t % period) < width, amplitude, 0.0)
    return t, current


def test_cycle_charge_of_known_pulses():
    t, current = pulse_train(20e-9, 1e-9, 10e-6, 3)
    charges = detector.cycle_charges(t, current, [0.0, 20e-9], 20e-9)
    assert charges == pytest.approx([10e-15, 10e-15], rel=0.02)


def test_cycle_charge_keeps_sign_of_a_sink():
    t, current = pulse_train(20e-9, 2e-9, -5e-6, 2)
    assert detector.cycle_charges(t, current, [0.0], 20e-9)[0] == pytest.approx(-10e-15, rel=0.02)


def test_cycle_charge_outside_the_run_fails():
    t, current = pulse_train(20e-9, 1e-9, 10e-6, 1)
    with pytest.raises(pllmeas.BenchError):
        detector.cycle_charges(t, current, [1e-6], 20e-9)


def test_zero_skew_of_a_line_with_offset():
    skews = [-30e-12, 0.0, 30e-12]
    gain = -0.08e-15 / 1e-12
    charges = [gain * (skew + 9e-12) for skew in skews]
    assert detector.zero_skew(skews, charges) == pytest.approx(-9e-12, rel=1e-6)
    assert detector.zero_skew(skews[::-1], charges[::-1]) == pytest.approx(-9e-12, rel=1e-6)


def test_zero_skew_sign_follows_the_offset():
    skews = [-30e-12, 0.0, 30e-12]
    charges = [-0.08e-15 / 1e-12 * (skew - 12e-12) for skew in skews]
    assert detector.zero_skew(skews, charges) == pytest.approx(12e-12, rel=1e-6)


def test_zero_skew_refuses_flat_or_short_input():
    with pytest.raises(pllmeas.BenchError):
        detector.zero_skew([0.0], [1e-15])
    with pytest.raises(pllmeas.BenchError):
        detector.zero_skew([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(pllmeas.BenchError):
        detector.zero_skew([-1e-12, 1e-12], [1e-15, 1e-15])


def test_first_harmonic_of_a_sine():
    period = 20e-9
    t = np.linspace(0, period, 4001)
    current = 3e-6 * np.sin(2 * math.pi * t / period + 0.4)
    assert detector.first_harmonic(t, current, 0.0, period) == pytest.approx(3e-6, rel=1e-3)


def test_spur_grows_20_db_a_decade():
    low = detector.spur_dbc(1e-7, 20e-9)
    high = detector.spur_dbc(1e-6, 20e-9)
    assert high - low == pytest.approx(20.0, abs=1e-9)


def test_spur_of_a_known_ripple():
    period = 20e-9
    omega = 2 * math.pi / period
    z_series = detector.FILTER_R + 1 / (1j * omega * detector.FILTER_C1)
    z_filter = abs(1 / (1 / z_series + 1j * omega * detector.FILTER_C2))
    amplitude = 1e-3 / z_filter
    beta = detector.KVCO_HZ_PER_V * 1e-3 * period
    assert detector.spur_dbc(amplitude, period) == pytest.approx(20 * math.log10(beta / 2), abs=1e-9)
