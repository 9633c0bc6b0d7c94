import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import loop  # noqa: E402
import pllmeas  # noqa: E402

VDD = 1.8


def square(t, period, first, width=None):
    width = period / 2 if width is None else width
    phase = np.mod(t - first, period)
    return np.where((t >= first) & (phase < width), VDD, 0.0)


# tuning fit

def test_segment_fit_interpolates_inside_the_bracketing_pair():
    fit = loop.segment_fit([0.8, 1.0, 1.2], [700e6, 780e6, 820e6], 800e6)
    assert fit["kvco"] == pytest.approx(200e6)
    assert fit["vctrl_lock"] == pytest.approx(1.1)
    fit = loop.segment_fit([0.8, 1.0, 1.2], [700e6, 810e6, 850e6], 800e6)
    assert fit["kvco"] == pytest.approx(550e6)
    assert fit["vctrl_lock"] == pytest.approx(0.8 + 100e6 / 550e6)


def test_segment_fit_extrapolates_from_the_nearest_pair():
    low = loop.segment_fit([0.8, 1.0, 1.2], [820e6, 840e6, 860e6], 800e6)
    assert low["vctrl_lock"] == pytest.approx(0.6)
    high = loop.segment_fit([0.8, 1.0, 1.2], [700e6, 740e6, 780e6], 800e6)
    assert high["vctrl_lock"] == pytest.approx(1.3)


def test_segment_fit_refuses_bad_points():
    with pytest.raises(pllmeas.BenchError):
        loop.segment_fit([1.0], [800e6], 800e6)
    with pytest.raises(pllmeas.BenchError):
        loop.segment_fit([1.0, 0.8], [800e6, 700e6], 800e6)
    with pytest.raises(pllmeas.BenchError):
        loop.segment_fit([0.8, 1.0], [800e6, 790e6], 800e6)
    with pytest.raises(pllmeas.BenchError):
        loop.segment_fit([0.8, 1.0, 1.2], [700e6, 800e6], 800e6)


# correction direction

def test_correction_signs_follow_the_error():
    errors = [50e-12, 30e-12, -40e-12, 5e-12]
    assert loop.correction_signs(errors, [1e-15, 2e-15, -1e-15, -3e-15], 15e-12) == (3, 0)
    assert loop.correction_signs(errors, [-1e-15, 2e-15, 1e-15, 3e-15], 15e-12) == (3, 2)
    assert loop.correction_signs(errors[::-1], [-3e-15, -1e-15, 2e-15, 1e-15], 15e-12) == (3, 0)


def test_correction_signs_refuse_unequal_input():
    with pytest.raises(pllmeas.BenchError):
        loop.correction_signs([], [], 15e-12)
    with pytest.raises(pllmeas.BenchError):
        loop.correction_signs([1e-12, 2e-12], [1e-15], 15e-12)


# reference placement

def test_placed_reference_leads_the_feedback_edge():
    first, release = loop.placed_reference(40.0e-9, 50e-12)
    target = 40.0e-9 - 50e-12
    assert (target - first) / loop.REF_PERIOD == pytest.approx(round((target - first) / loop.REF_PERIOD))
    assert 1e-9 <= first < 1e-9 + loop.REF_PERIOD
    assert release == pytest.approx(target - loop.REF_PERIOD + 1e-9)
    assert loop.RELEASE < release < target


def test_placed_reference_refuses_an_early_feedback_edge():
    with pytest.raises(pllmeas.BenchError):
        loop.placed_reference(loop.RELEASE + 5e-9, 50e-12)


def test_first_edge_after_skips_earlier_edges():
    t = np.linspace(0, 100e-9, 100001)
    v = square(t, 20e-9, 5e-9)
    assert loop.first_edge_after(t, v, VDD / 2, 30e-9) == pytest.approx(45e-9, abs=2e-12)
    with pytest.raises(pllmeas.BenchError):
        loop.first_edge_after(t, v, VDD / 2, 99e-9)


# settled phase error

def settled_run(lag):
    t = np.linspace(0, 400e-9, 400001)
    return {"time": t, "v(ref_clk)": square(t, 20e-9, 3e-9),
            "v(fb)": square(t, 20e-9, 3e-9 + lag, width=1.25e-9)}


def test_settle_figures_read_a_known_lag():
    late = loop.settle_figures(settled_run(12e-12), VDD, "v(fb)")
    assert late["lock_error_ps"] == pytest.approx(12.0, abs=1.5)
    assert late["spe_signed_ps"] == pytest.approx(12.0, abs=1.5)
    early = loop.settle_figures(settled_run(-30e-12), VDD, "v(fb)")
    assert early["spe_signed_ps"] == pytest.approx(-30.0, abs=1.5)
    assert early["spe_ps"] == pytest.approx(30.0, abs=1.5)
    assert early["fb_rate_mhz"] == pytest.approx(50.0, rel=1e-3)


def test_settle_figures_need_edges():
    run = settled_run(0.0)
    run["v(fb)"] = np.zeros_like(run["time"])
    with pytest.raises(pllmeas.BenchError):
        loop.settle_figures(run, VDD, "v(fb)")


# ten transistor cycles

def check_run(count, lag, charge_step):
    t = np.linspace(0, 260e-9, 520001)
    fb_first = 30e-9
    period = 20e-9
    ref_first = fb_first - lag
    pulses = np.where(t >= ref_first, np.floor((t - ref_first) / period) + 1, 0)
    c1 = 1.0 + charge_step / loop.FILTER_C1 * pulses
    return {"time": t,
            "v(ref_clk)": square(t, period, ref_first - 20e-9),
            "v(xtop.fb)": square(t, period, fb_first, width=1.25e-9),
            "v(clk_q0)": square(t, period / count, fb_first + 0.1e-9),
            "v(vctrl)": c1,
            "v(xtop.xlpf.c1n)": c1,
            "i(vsup)": np.full_like(t, -4e-3)}


def test_check_figures_count_power_and_sign():
    figures = loop.check_figures(check_run(16, 50e-12, 1e-15), VDD)
    assert figures["count_error"] == 0
    assert figures["correction_sign_ok"] == 1
    assert figures["correction_cycles"] == loop.CHECK_CYCLES
    assert figures["check_error_first_ps"] == pytest.approx(50.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(7.2, rel=1e-3)


def test_check_figures_catch_a_wrong_count_and_a_wrong_sign():
    figures = loop.check_figures(check_run(15, 50e-12, -1e-15), VDD)
    assert figures["count_error"] == 1
    assert figures["correction_sign_ok"] == 0
    assert figures["correction_wrong"] == loop.CHECK_CYCLES


def test_check_figures_need_ten_cycles():
    run = check_run(16, 50e-12, 1e-15)
    keep = run["time"] < 120e-9
    with pytest.raises(pllmeas.BenchError):
        loop.check_figures({name: values[keep] for name, values in run.items()}, VDD)
