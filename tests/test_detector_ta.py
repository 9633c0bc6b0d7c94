import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import detector_ta  # noqa: E402
import pllmeas  # noqa: E402

VDD = 1.8


def square(t, pulses, edge=30e-12):
    """Trapezoid pulses given as (rise, width), 0 to VDD, with linear edges."""
    v = np.zeros_like(t)
    for rise, width in pulses:
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((t - rise - width) / edge + 0.5, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return v


def detector_waves(pairs, period=20e-9, step=1e-12):
    """up and dn for cycles of (up width, dn width), both ending on a common reset."""
    t = np.arange(0, period * (len(pairs) + 1), step)
    up, dn = [], []
    for index, (up_width, dn_width) in enumerate(pairs):
        reset = (index + 1) * period
        up.append((reset - up_width, up_width))
        dn.append((reset - dn_width, dn_width))
    return t, square(t, up), square(t, dn)


# output skew

def test_output_skews_known_widths():
    t, up, dn = detector_waves([(1.5e-9, 0.5e-9), (0.4e-9, 3.4e-9)])
    skews, ends = detector_ta.output_skews(t, up, dn, VDD / 2, 2)
    assert skews == pytest.approx([1.0e-9, -3.0e-9], abs=1e-12)
    assert ends == pytest.approx([20e-9, 40e-9], abs=1e-12)


def test_output_skews_swapped_outputs_change_sign():
    t, up, dn = detector_waves([(1.5e-9, 0.5e-9)])
    assert detector_ta.output_skews(t, dn, up, VDD / 2, 1)[0][0] == pytest.approx(-1e-9, abs=1e-12)


def test_output_skews_lost_pulse_fails():
    t, up, dn = detector_waves([(1.5e-9, 0.5e-9), (0.4e-9, 3.4e-9)])
    dn[t > 25e-9] = 0.0
    with pytest.raises(pllmeas.BenchError):
        detector_ta.output_skews(t, up, dn, VDD / 2, 2)


def test_output_skews_unaligned_reset_fails():
    t = np.arange(0, 40e-9, 1e-12)
    up = square(t, [(10e-9, 1e-9)])
    dn = square(t, [(10e-9, 3e-9)])
    with pytest.raises(pllmeas.BenchError):
        detector_ta.output_skews(t, up, dn, VDD / 2, 1)


def test_output_skews_empty_input_fails():
    with pytest.raises(pllmeas.BenchError):
        detector_ta.output_skews(np.array([]), np.array([]), np.array([]), VDD / 2, 1)


# transfer figures

SKEWS = np.array(detector_ta.SWEEP)


def test_transfer_figures_of_an_ideal_amplifier():
    offset = 3e-12
    outputs = 5.0 * (SKEWS - offset)
    large = np.abs(SKEWS) > 100e-12
    outputs[large] = SKEWS[large] + np.sign(SKEWS[large]) * 2e-9
    figures = detector_ta.transfer_figures(SKEWS, outputs)
    assert figures["gain"] == pytest.approx(5.0, rel=1e-6)
    assert figures["offset"] == pytest.approx(offset, abs=1e-15)
    assert figures["lin_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sign_errors"] == 0
    assert figures["large_slope_min"] == pytest.approx(1.2, rel=1e-6)


def test_transfer_figures_linearity_and_large_slope_in_both_orders():
    outputs = 4.0 * SKEWS
    outputs[SKEWS == 100e-12] = 4.0 * 100e-12 * 1.08
    outputs[SKEWS == 10e-9] = 10e-9 * 1.5
    outputs[SKEWS == -10e-9] = -10e-9 * 0.9
    first = detector_ta.transfer_figures(SKEWS, outputs)
    second = detector_ta.transfer_figures(-SKEWS[::-1], -outputs[::-1])
    for figures in (first, second):
        assert figures["lin_err_pct"] == pytest.approx(8.0, rel=1e-6)
        assert figures["large_slope_min"] == pytest.approx(0.9, rel=1e-6)
        assert figures["gain"] == pytest.approx(4.0, rel=1e-6)


def test_transfer_figures_count_wrong_signs():
    outputs = 4.0 * SKEWS
    outputs[SKEWS == 1e-9] = -1e-9
    outputs[SKEWS == -50e-12] = 1e-12
    assert detector_ta.transfer_figures(SKEWS, outputs)["sign_errors"] == 2


def test_transfer_figures_need_large_skews():
    small = SKEWS[np.abs(SKEWS) <= 100e-12]
    with pytest.raises(pllmeas.BenchError):
        detector_ta.transfer_figures(small, 3 * small)


def test_line_fit_rejects_inverted_transfer():
    with pytest.raises(pllmeas.BenchError):
        detector_ta.line_fit(SKEWS, -3 * SKEWS, 50e-12)


def test_line_fit_needs_three_points():
    with pytest.raises(pllmeas.BenchError):
        detector_ta.line_fit([0.0, 40e-12, 1e-9], [0.0, 1e-10, 1e-9], 50e-12)


def test_step_ratios_in_both_orders():
    assert detector_ta.step_ratios([3.0, 3.6, 4.5]) == pytest.approx([1.2, 1.25])
    assert detector_ta.step_ratios([4.5, 3.6, 3.0]) == pytest.approx([0.8, 1 / 1.2])
    with pytest.raises(pllmeas.BenchError):
        detector_ta.step_ratios([3.0])


# power

def test_average_power_of_a_known_current():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where((t % 20e-9) < 10e-9, -200e-6, 0.0)
    power = detector_ta.average_power(t, current, VDD, 20e-9, 80e-9)
    assert power == pytest.approx(100e-6 * VDD, rel=0.02)


def test_average_power_without_samples_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(pllmeas.BenchError):
        detector_ta.average_power(t, np.zeros_like(t), VDD, 50e-9, 90e-9)


# stimulus

def pwl_points(text):
    numbers = [float(x) for x in re.findall(r"[-+0-9.e]+", text[text.index("(") + 1:])]
    return np.array(numbers).reshape(-1, 2)


def test_feedback_edges_follow_the_plan():
    for cycles in detector_ta.plan():
        points = pwl_points(detector_ta.fb_pwl(cycles, VDD))
        assert np.all(np.diff(points[:, 0]) > 0)
        mids = []
        for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]):
            if v0 == 0 and v1 == VDD:
                mids.append((t0 + t1) / 2)
        expected = [detector_ta.FIRST_EDGE + index * detector_ta.PERIOD + skew
                    for index, (skew, _, _, _) in enumerate(cycles) if skew is not None]
        assert mids == pytest.approx(expected, abs=1e-15)


def test_plans_hold_every_skew_of_every_code():
    small, large = detector_ta.plan()
    for code in detector_ta.CODES:
        skews = sorted(skew for cycles in (small, large) for skew, each, _, kind in cycles
                       if kind == "sweep" and each == code)
        assert skews == pytest.approx(detector_ta.SWEEP)


def test_controls_change_inside_spacer_cycles():
    _, cycles = detector_ta.plan()
    codes = [code for _, code, _, _ in cycles]
    points = pwl_points(detector_ta.level_pwl([code & 1 for code in codes], VDD))
    for at in points[1::2, 0]:
        index = int((at - detector_ta.FIRST_EDGE) // detector_ta.PERIOD)
        assert cycles[index][3] == "spacer"
        assert at - detector_ta.FIRST_EDGE - index * detector_ta.PERIOD == pytest.approx(7e-9)


def test_controls_change_ahead_between_short_cycles():
    cycles, _ = detector_ta.plan()
    for values in ([code & 1 for _, code, _, _ in cycles], [(code >> 2) & 1 for _, code, _, _ in cycles],
                   [enable for _, _, enable, _ in cycles]):
        points = pwl_points(detector_ta.level_pwl(values, VDD, ahead=True))
        assert len(points) > 1
        for at in points[1::2, 0]:
            index = int((at - detector_ta.FIRST_EDGE) // detector_ta.PERIOD)
            assert at - detector_ta.FIRST_EDGE - index * detector_ta.PERIOD == pytest.approx(10e-9)
            assert values[index] != values[index + 1]
            # the cycle it falls in is done, and the next feedback edge is 9 ns away at least
            assert cycles[index][0] is None or cycles[index][0] <= 1e-9
            next_edge = detector_ta.FIRST_EDGE + (index + 1) * detector_ta.PERIOD + cycles[index + 1][0]
            assert next_edge - at >= 9e-9 - 1e-15


def test_cycle_table_times_reset_from_the_later_edge():
    measured = [(1, (-1e-9, 2, 1, "sweep")), (2, (1e-9, 2, 1, "sweep"))]
    ends = [detector_ta.FIRST_EDGE + detector_ta.PERIOD + 3e-9,
            detector_ta.FIRST_EDGE + 2 * detector_ta.PERIOD + 5e-9]
    kinds, codes, skews_in, skews_out, done = detector_ta.cycle_table(measured, [1e-9, 2e-9], ends)
    assert list(kinds) == ["sweep", "sweep"] and list(codes) == [2, 2]
    assert skews_in == pytest.approx([-1e-9, 1e-9])
    assert done == pytest.approx([3e-9, 4e-9], abs=1e-15)


# summary over codes

def code_entry(gain, offset=0.0, lin_err_pct=1.0, large_slope_min=2.0, sign_errors=0):
    return {"gain": gain, "offset": offset, "lin_err_pct": lin_err_pct,
            "large_slope_min": large_slope_min, "sign_errors": sign_errors}


def test_summary_picks_worst_in_both_orders():
    entries = [code_entry(3.0, offset=2e-12, lin_err_pct=4.0, large_slope_min=1.3),
               code_entry(3.6, offset=-5e-12, lin_err_pct=9.0, large_slope_min=1.1, sign_errors=1),
               code_entry(4.5, offset=1e-12, lin_err_pct=2.0, large_slope_min=1.6)]
    for order in (entries, entries[::-1]):
        figures = detector_ta.summarize(order, 4e-9, 1.02, 2e-4)
        assert figures["ta_gain_min"] == pytest.approx(3.0)
        assert figures["ta_gain_max"] == pytest.approx(4.5)
        assert figures["ta_lin_err_pct"] == pytest.approx(9.0)
        assert figures["ta_large_slope_min"] == pytest.approx(1.1)
        assert figures["ta_offset_ps"] == pytest.approx(-5.0)
        assert figures["ta_sign_errors"] == 1
        assert figures["ta_reset_ns"] == pytest.approx(4.0)
        assert figures["power_mw"] == pytest.approx(0.2)
    rising = detector_ta.summarize(entries, 4e-9, 1.0, 2e-4)
    falling = detector_ta.summarize(entries[::-1], 4e-9, 1.0, 2e-4)
    assert rising["ta_step_max"] == pytest.approx(1.25)
    assert rising["ta_step_min"] == pytest.approx(1.2)
    assert falling["ta_step_max"] == pytest.approx(1 / 1.2)
    assert falling["ta_gain_code0"] == pytest.approx(4.5)


def test_summary_of_one_code_fails():
    with pytest.raises(pllmeas.BenchError):
        detector_ta.summarize([code_entry(3.0)], 4e-9, 1.0, 2e-4)
