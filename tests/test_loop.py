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


def pulses(t, edges, width, ramp=20e-12):
    """High pulses rising at each edge, with linear ramps so that crossings read exactly."""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / ramp + 0.5, 0, 1) - np.clip((t - edge - width) / ramp + 0.5, 0, 1)
    return VDD * v


# band search and trim

def test_tune_plan_steps_the_taps_in_turn_without_gaps():
    plan = loop.tune_plan()
    assert [entry[1] for entry in plan[:6]] == ["vlo", "vmid", "vhi", "vhi", "vmid", "vlo"]
    assert all(a[3] == pytest.approx(b[2]) for a, b in zip(plan, plan[1:]))
    assert {entry[0] for entry in plan} == set(loop.BAND_CANDIDATES)

def test_band_search_keeps_the_nearer_of_the_bracketing_pair():
    assert loop.band_search({0: 870e6, 1: 823e6, 2: 769e6, 3: 728e6}, 800e6) == 1
    assert loop.band_search({0: 870e6, 1: 812e6, 2: 795e6, 3: 728e6}, 800e6) == 2


def test_band_search_keeps_an_end_band():
    assert loop.band_search({0: 780e6, 1: 740e6}, 800e6) == 0


def test_band_search_refuses_a_target_outside_the_swept_bands():
    with pytest.raises(pllmeas.BenchError):
        loop.band_search({2: 780e6, 3: 740e6}, 800e6)
    with pytest.raises(pllmeas.BenchError):
        loop.band_search({0: 900e6, 1: 850e6}, 800e6)
    with pytest.raises(pllmeas.BenchError):
        loop.band_search({0: 800e6, 1: 850e6}, 820e6)
    with pytest.raises(pllmeas.BenchError):
        loop.band_search({}, 800e6)


def counts_to_frequency(counts):
    return {tap: count / (loop.COUNT_CYCLES * loop.REF_PERIOD) for tap, count in counts.items()}


def test_local_gain_reads_the_parabola_at_the_lock_point():
    taps = {"vlo": 0.6, "vmid": 0.9, "vhi": 1.2}
    # count = 2048 + 100 x + 20 x^2 with x in units of vhi - vmid
    counts = {"vlo": 2048 - 100 + 20, "vmid": 2048, "vhi": 2048 + 100 + 20}
    fit = loop.local_gain(taps, counts_to_frequency(counts), 800e6)
    assert fit["x_lock"] == pytest.approx(0.0, abs=1e-9)
    assert fit["vctrl_lock"] == pytest.approx(0.9)
    assert fit["gain_counts"] == pytest.approx(100.0)
    counts = {"vlo": 2048 - 100 + 20 - 40, "vmid": 2048 - 40, "vhi": 2048 + 100 + 20 - 40}
    fit = loop.local_gain(taps, counts_to_frequency(counts), 800e6)
    root = (-100 + np.sqrt(100 ** 2 + 4 * 20 * 40)) / 40
    assert fit["x_lock"] == pytest.approx(root)
    assert fit["gain_counts"] == pytest.approx(100 + 40 * root)


def test_local_gain_refuses_a_falling_curve():
    taps = {"vlo": 0.6, "vmid": 0.9, "vhi": 1.2}
    counts = {"vlo": 2100, "vmid": 2048, "vhi": 2000}
    with pytest.raises(pllmeas.BenchError):
        loop.local_gain(taps, counts_to_frequency(counts), 800e6)


def test_trim_codes_meet_the_design_point():
    # 122.9 counts gives K*N = 380*16 at A*icp = 49.5, K being the logic's reset default
    assert loop.TRIM_K == 380
    gain_code, pump_code, error = loop.trim_codes(122.9)
    assert gain_code in loop.PREFERRED_GAIN_CODES
    product = loop.ta_gain_contract(gain_code) * pump_code
    assert product == pytest.approx(49.5, rel=0.05)
    assert error < 0.05


def test_trim_codes_halve_with_twice_the_gain():
    low = loop.trim_codes(61.45)
    high = loop.trim_codes(245.8)
    a_low = loop.ta_gain_contract(low[0]) * low[1]
    a_high = loop.ta_gain_contract(high[0]) * high[1]
    assert a_low / a_high == pytest.approx(4.0, rel=0.1)


def test_trim_codes_leave_the_preferred_codes_only_when_needed():
    gain_code, pump_code, error = loop.trim_codes(30.0)
    assert gain_code not in loop.PREFERRED_GAIN_CODES
    assert pump_code == 15
    with pytest.raises(pllmeas.BenchError):
        loop.trim_codes(0.0)


# operating point and check timing

def test_load_snapshot_overrides_and_drops_the_hold_node(tmp_path):
    path = tmp_path / "preset.ic"
    nodes = [f".ic v(n{i}) = {i * 0.01}\n" for i in range(120)]
    path.write_text("* header\n" + "".join(nodes) + ".ic v(vctrl) = 0.7\n.ic v(vctrl_hold) = 0.7\n")
    text = loop.load_snapshot(str(path), {"vctrl": 0.71234})
    assert ".ic v(vctrl) = 0.712340" in text
    assert "vctrl_hold" not in text
    assert ".ic v(n5) = 0.05" in text


def test_load_snapshot_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(pllmeas.BenchError):
        loop.load_snapshot(str(tmp_path / "none.ic"), {})
    path = tmp_path / "short.ic"
    path.write_text(".ic v(a) = 1\n")
    with pytest.raises(pllmeas.BenchError):
        loop.load_snapshot(str(path), {})
    path.write_text("".join(f".ic v(n{i}) = 0\n" for i in range(200)))
    with pytest.raises(pllmeas.BenchError):
        loop.load_snapshot(str(path), {"vctrl": 0.7})


def test_check_timing_carries_the_ring_phase_over():
    # last feedback edge 8 ns before the stop at 796 MHz: 12.1 ns left at the old rate
    first, period = loop.check_timing(52e-9, 60e-9, 796e6, 800e6, 22e-9)
    left = (52e-9 + 16 / 796e6 - 60e-9) * 796e6 / 800e6
    assert period == pytest.approx(20e-9)
    assert first == pytest.approx(left + 20e-9)
    first, _ = loop.check_timing(52e-9, 60e-9, 796e6, 800e6, 5e-9)
    assert first == pytest.approx(left)
    with pytest.raises(pllmeas.BenchError):
        loop.check_timing(52e-9, 60e-9, 0.0, 800e6, 5e-9)


def test_secant_lock_steps_from_the_last_hold():
    holds = [(0.70, 796e6), (0.72, 799.8e6), (0.721, 800.1e6)]
    vctrl, gain = loop.secant_lock(holds)
    assert gain == pytest.approx(190e6)
    assert vctrl == pytest.approx(0.721 - 0.1e6 / 190e6)
    swapped = [(0.72, 799.8e6), (0.70, 796e6), (0.721, 800.1e6)]
    assert loop.secant_lock(swapped)[0] == pytest.approx(vctrl)


def test_secant_lock_refuses_a_flat_or_falling_pair():
    with pytest.raises(pllmeas.BenchError):
        loop.secant_lock([(0.7, 796e6), (0.7, 797e6), (0.7, 797e6)])
    with pytest.raises(pllmeas.BenchError):
        loop.secant_lock([(0.7, 800e6), (0.72, 796e6), (0.7, 797e6)])


def stopped_log(stops, extra=""):
    lines = ["Circuit: * test"]
    for index in range(stops):
        lines += [f"{index + 1} : condition met: stop  when time = {index}e-08",
                  "doAnalyses: pause requested", "", "tran simulation interrupted"]
    return "\n".join(lines) + "\n" + extra


def fake_ngspice(tmp_path, monkeypatch, log):
    script = tmp_path / "ngspice"
    (tmp_path / "log.txt").write_text(log)
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'log.txt'}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")


def test_run_stopped_accepts_its_own_pauses_only(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, stopped_log(3))
    assert "condition met" in loop.run_stopped("* deck\n", "preset", str(tmp_path), 3)
    with pytest.raises(pllmeas.BenchError):
        loop.run_stopped("* deck\n", "preset", str(tmp_path), 2)
    fake_ngspice(tmp_path, monkeypatch, stopped_log(3, "tran simulation interrupted\n"))
    with pytest.raises(pllmeas.BenchError):
        loop.run_stopped("* deck\n", "preset", str(tmp_path), 3)
    fake_ngspice(tmp_path, monkeypatch, stopped_log(3, "Error: no such vector\n"))
    with pytest.raises(pllmeas.BenchError):
        loop.run_stopped("* deck\n", "preset", str(tmp_path), 3)


def test_oscillator_line_passes_the_target_at_lock():
    grid, freq = loop.oscillator_line(0.74, 200e6)
    assert np.interp(0.74, grid, freq) == pytest.approx(loop.TARGET)
    assert (freq[1] - freq[0]) / (grid[1] - grid[0]) == pytest.approx(200e6)
    with pytest.raises(pllmeas.BenchError):
        loop.oscillator_line(0.74, 4e9)


# filter charge against A*Icp*dt

def test_judge_charges_passes_the_right_charge_and_fails_a_weak_pump():
    errors = np.array([50e-12, 30e-12, 15e-12, 4e-12, -2e-12])
    gain_charge = 8 * 18.75e-6
    right = gain_charge * errors
    worst, judged, wrong = loop.judge_charges(errors, right, gain_charge, 0.0)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert (judged, wrong) == (3, 0)
    worst, _, _ = loop.judge_charges(errors, right / 5, gain_charge, 0.0)
    assert worst == pytest.approx(80.0)
    worst, _, wrong = loop.judge_charges(errors, -right, gain_charge, 0.0)
    assert worst == pytest.approx(200.0)
    assert wrong == 3


def test_judge_charges_takes_the_worst_cycle_in_either_order():
    errors = np.array([50e-12, 30e-12])
    gain_charge = 1e-4
    charges = gain_charge * errors * np.array([1.1, 0.7])
    assert loop.judge_charges(errors, charges, gain_charge, 0.0)[0] == pytest.approx(30.0)
    assert loop.judge_charges(errors[::-1], charges[::-1], gain_charge, 0.0)[0] == pytest.approx(30.0)


def test_judge_charges_counts_from_the_static_error():
    errors = np.array([55e-12, 20e-12, 5e-12])
    gain_charge = 1e-4
    charges = gain_charge * (errors - 5e-12)
    worst, judged, _ = loop.judge_charges(errors, charges, gain_charge, 5e-12)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert judged == 2


def test_judge_charges_refuses_bad_input():
    with pytest.raises(pllmeas.BenchError):
        loop.judge_charges([], [], 1e-4, 0.0)
    with pytest.raises(pllmeas.BenchError):
        loop.judge_charges([1e-11], [1e-15, 2e-15], 1e-4, 0.0)
    with pytest.raises(pllmeas.BenchError):
        loop.judge_charges([1e-12], [1e-15], 1e-4, 0.0)
    with pytest.raises(pllmeas.BenchError):
        loop.judge_charges([5e-11], [1e-15], 0.0, 0.0)


def check_run(count, errors, charge_scale, gain_charge=1.5e-4):
    """Reference high at the start, then one cycle for each error with its pump charge."""
    t = np.linspace(0, 250e-9, 500001)
    ref_edges = 15e-9 + 20e-9 * np.arange(len(errors))
    fb_edges = ref_edges + np.asarray(errors)
    fb_edges = np.concatenate((fb_edges, [fb_edges[-1] + 20e-9]))
    ref = pulses(t, np.concatenate(([-5e-9], ref_edges)), 10e-9)
    fb = pulses(t, fb_edges, 1.25e-9)
    charge = np.zeros_like(t)
    for edge, error in zip(ref_edges, errors):
        charge += np.where(t >= edge + 1e-9, charge_scale * gain_charge * error, 0.0)
    volts = 0.7 + charge / (32e-12 + 0.7e-12)
    return {"time": t, "v(ref_clk)": ref, "v(xtop.fb)": fb,
            "v(clk_q0)": square(t, 20e-9 / count, fb_edges[0] - 0.2e-9),
            "v(vctrl)": volts, "v(xtop.xlpf.c1n)": volts,
            "i(vsup)": np.full_like(t, -4e-3)}


CAPACITANCE = {"c1": 32e-12, "c2": 0.7e-12}
DECAY = [50e-12 * 0.7 ** k for k in range(10)]


def test_check_figures_hold_a_right_loop():
    figures = loop.check_figures(check_run(16, DECAY, 1.0), VDD, CAPACITANCE, 1.5e-4, 0.0)
    assert figures["count_error"] == 0
    assert figures["charge_error_pct"] == pytest.approx(0.0, abs=1.0)
    assert figures["correction_sign_ok"] == 1
    assert figures["check_error_first_ps"] == pytest.approx(50.0, abs=0.5)
    assert figures["check_error_last_ps"] == pytest.approx(50.0 * 0.7 ** 9, abs=0.5)
    assert figures["power_mw"] == pytest.approx(7.2, rel=1e-3)


def test_check_figures_fail_a_weak_pump_a_wrong_count_and_a_wrong_sign():
    weak = loop.check_figures(check_run(16, DECAY, 0.2), VDD, CAPACITANCE, 1.5e-4, 0.0)
    assert weak["charge_error_pct"] == pytest.approx(80.0, abs=2.0)
    assert weak["correction_sign_ok"] == 0
    assert loop.check_figures(check_run(15, DECAY, 1.0), VDD, CAPACITANCE, 1.5e-4, 0.0)["count_error"] == 1
    wrong = loop.check_figures(check_run(16, DECAY, -1.0), VDD, CAPACITANCE, 1.5e-4, 0.0)
    assert wrong["correction_sign_ok"] == 0
    assert wrong["correction_wrong"] > 0


def test_check_figures_fail_an_error_that_does_not_shrink():
    figures = loop.check_figures(check_run(16, [40e-12] * 10, 1.0), VDD, CAPACITANCE, 1.5e-4, 0.0)
    assert figures["charge_error_pct"] == pytest.approx(0.0, abs=1.0)
    assert figures["correction_sign_ok"] == 0


def test_check_figures_need_ten_cycles():
    run = check_run(16, DECAY, 1.0)
    keep = run["time"] < 120e-9
    with pytest.raises(pllmeas.BenchError):
        loop.check_figures({name: values[keep] for name, values in run.items()}, VDD,
                           CAPACITANCE, 1.5e-4, 0.0)


def test_last_cycles_read_the_end_of_a_whole_loop_run():
    run = check_run(16, [30e-12] * 2 + [4e-12, -2e-12] * 5, 1.0)
    figures = loop.last_cycles(run, VDD)
    assert figures["full_lock_error_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["full_spe_ps"] == pytest.approx(1.0, abs=0.05)
    keep = run["time"] < 100e-9
    with pytest.raises(pllmeas.BenchError):
        loop.last_cycles({name: values[keep] for name, values in run.items()}, VDD)


def test_reference_starts_high_and_rises_on_the_edges():
    text = loop.reference_pwl(VDD, [25e-9, 45e-9], 60e-9, high_first=True)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert levels[0] == VDD
    t = np.linspace(0, 60e-9, 60001)
    wave = np.interp(t, times, levels)
    rises = pllmeas.crossings(t, wave, VDD / 2, "rise")
    falls = pllmeas.crossings(t, wave, VDD / 2, "fall")
    assert rises == pytest.approx([25e-9, 45e-9], abs=1e-12)
    assert falls[0] == pytest.approx(15e-9, abs=1e-12)


# pump run

def test_pump_figures_read_the_log():
    log = ("up_a = 1.876e-05\ndn_a = 1.877e-05\ntotal_f = 3.288e-11\nfast_f = 7.16e-13\n"
           "mid_re = 4.7e-05\nmid_im = 1.2e-05\n")
    values = loop.pump_figures(log)
    assert values["up_a"] == pytest.approx(18.76e-6)
    assert values["fast_f"] == pytest.approx(0.716e-12)


def test_pump_figures_refuse_a_missing_or_negative_value():
    with pytest.raises(pllmeas.BenchError):
        loop.pump_figures("up_a = 1e-5\ndn_a = 1e-5\ntotal_f = 3e-11\n")
    with pytest.raises(pllmeas.BenchError):
        loop.pump_figures("up_a = -1e-5\ndn_a = 1e-5\ntotal_f = 3e-11\nfast_f = 7e-13\n")


# settling run

def test_settle_reference_moves_the_edges_from_the_step_on():
    edges = np.array(loop.settle_reference(11e-9, 411e-9))
    assert edges[0] == pytest.approx(11e-9)
    assert edges[19] == pytest.approx(391e-9)
    assert edges[20] == pytest.approx(411e-9 - loop.STEP)
    assert edges[-1] >= 411e-9 + loop.SETTLE_AFTER_STEP - loop.REF_PERIOD


def test_settle_first_edge_falls_on_an_oscillator_edge():
    curve = (np.array([0.0, 1.8]), np.array([800e6, 800e6]))
    first = loop.settle_first_edge(curve, 0.7)
    assert first == pytest.approx(18.75e-9 + loop.FB_DELAY)


def settle_run(errors, step_index):
    t = np.linspace(0, 20e-9 * (len(errors) + 1), 40 * 1000 * (len(errors) + 1) + 1)
    edges = 10e-9 + 20e-9 * np.arange(len(errors))
    ref = pulses(t, edges, 10e-9)
    fb = pulses(t, edges + np.asarray(errors), 1.25e-9)
    return {"time": t, "v(ref_clk)": ref, "v(fb)": fb}, 10e-9 + 20e-9 * step_index


def test_settle_figures_read_the_step_and_the_end():
    errors = [0.0, 1e-12, 2e-12, 3e-12, 3.5e-12] + [4e-12 + 50e-12 * 0.8 ** k for k in range(60)]
    run, step_at = settle_run(errors, 5)
    figures, trajectory = loop.settle_figures(run, VDD, step_at)
    assert figures["pre_step_error_ps"] == pytest.approx(3.5, abs=0.05)
    assert figures["spe_signed_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["lock_error_ps"] == pytest.approx(4.0, abs=0.05)
    assert trajectory[0, 0] == pytest.approx(0.0)
    assert trajectory[0, 1] == pytest.approx(50e-12, abs=0.05e-12)
    assert trajectory[1, 0] == pytest.approx(20e-9, abs=1e-12)
    assert trajectory[1, 1] == pytest.approx(40e-12, abs=0.05e-12)
    early = [-x for x in errors]
    assert loop.settle_figures(settle_run(early, 5)[0], VDD, step_at)[0]["spe_signed_ps"] == pytest.approx(-4.0, abs=0.05)


def test_settle_figures_show_a_loop_still_settling():
    errors = [0.0] * 5 + [50e-12 * 0.97 ** k for k in range(60)]
    run, step_at = settle_run(errors, 5)
    drift = loop.settle_figures(run, VDD, step_at)[0]["settle_drift_ps"]
    expected = 50 * (np.mean(0.97 ** np.arange(50, 60)) - np.mean(0.97 ** np.arange(40, 50)))
    assert drift == pytest.approx(expected, abs=0.05)
    assert drift < -0.5


# model comparison

def test_step_mismatch_is_the_largest_gap_in_percent_of_the_step():
    times = np.arange(20) * 20e-9
    transistor = np.column_stack((times, 50e-12 * 0.8 ** np.arange(20)))
    model = transistor.copy()
    model[3, 1] += 5e-12
    assert loop.step_mismatch(transistor, model) == pytest.approx(10.0)
    model[:, 1] = -model[:, 1]
    assert loop.step_mismatch(transistor, model) > 150


def test_step_mismatch_reads_the_model_between_its_points():
    transistor = np.array([[0.0, 50e-12], [10e-9, 30e-12]])
    model = np.array([[0.0, 50e-12], [20e-9, 20e-12]])
    assert loop.step_mismatch(transistor, model) == pytest.approx(10.0)


def test_step_mismatch_refuses_garbled_input():
    good = np.array([[0.0, 50e-12], [20e-9, 20e-12]])
    with pytest.raises(pllmeas.BenchError):
        loop.step_mismatch(good, np.array([[0.0, 1e-12]]))
    with pytest.raises(pllmeas.BenchError):
        loop.step_mismatch(good, np.array([[20e-9, 1e-12], [0.0, 2e-12]]))
    with pytest.raises(pllmeas.BenchError):
        loop.step_mismatch(np.array([1.0, 2.0]), good)


# TA transfer for the model's parameter file

def test_ta_transfer_reads_a_linear_sweep_to_its_ends():
    skews = np.array(loop.TA_SKEWS)
    transfer = loop.ta_transfer(skews, 5.0 * (skews - 3e-12))
    assert transfer["ta_offset_s"] == pytest.approx(3e-12, rel=1e-6)
    assert transfer["ta_linear_s"] == pytest.approx(200e-12)
    assert transfer["ta_large_slope"] == pytest.approx(5.0 * 197 / 200, rel=1e-3)


def test_ta_transfer_finds_where_the_output_leaves_the_line():
    skews = np.array(loop.TA_SKEWS)
    outputs = 6.0 * np.clip(skews, -60e-12, 60e-12) + 1.5 * (skews - np.clip(skews, -60e-12, 60e-12))
    transfer = loop.ta_transfer(skews, outputs)
    assert 60e-12 < transfer["ta_linear_s"] < 100e-12
    assert transfer["ta_large_slope"] == pytest.approx((360 + 1.5 * 140) / 200, rel=1e-3)
    with pytest.raises(pllmeas.BenchError):
        loop.ta_transfer(skews, -outputs)


def test_reset_overlap_is_the_time_both_outputs_are_high():
    t = np.arange(0, 60e-9, 1e-12)
    up = pulses(t, [10e-9, 30e-9], 300e-12)
    dn = pulses(t, [10.1e-9, 30.05e-9], 200e-12)
    assert loop.reset_overlap(t, up, dn, VDD / 2, 0) == pytest.approx(200e-12, abs=2e-12)
    assert loop.reset_overlap(t, up, dn, VDD / 2, 1) == pytest.approx(200e-12, abs=2e-12)
    with pytest.raises(pllmeas.BenchError):
        loop.reset_overlap(t, up, dn, VDD / 2, 2)
    with pytest.raises(pllmeas.BenchError):
        loop.reset_overlap(t, up, pulses(t, [11e-9, 31e-9], 200e-12), VDD / 2, 0)


def test_filter_values_read_r_c1_and_c2():
    r, c1, c2 = 20e3, 32e-12, 0.7e-12
    omega = 2 * np.pi * loop.FILTER_MID_HZ
    admittance = 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))
    pump = {"total_f": c1 + c2, "fast_f": c2, "mid_re": admittance.real, "mid_im": admittance.imag}
    values = loop.filter_values(pump)
    assert values["r"] == pytest.approx(r, rel=1e-6)
    assert values["c1"] == pytest.approx(c1)
    assert values["c2"] == pytest.approx(c2)
    with pytest.raises(pllmeas.BenchError):
        loop.filter_values(dict(pump, total_f=0.5e-12))


# model parameter file and the step comparison

def test_model_params_write_only_the_band_and_codes_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v80_27C")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    taps = {"vlo": 0.6, "vmid": 0.9, "vhi": 1.2}
    curve = loop.oscillator_line(1.0, 190e6)
    transfer = {"ta_offset_s": -1e-12, "ta_linear_s": 200e-12, "ta_large_slope": 5.1, "pfd_reset_s": 340e-12}
    pump = {"up_a": 10.0e-6, "dn_a": 10.1e-6}
    capacitance = {"r": 20e3, "c1": 32e-12, "c2": 0.7e-12}
    text = loop.model_params((2, 3, 8), taps, curve, 5.4, transfer, pump, capacitance)
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if not line.startswith("#")}
    assert lines["icp_up_a"][7] == "1.000000e-05" and lines["icp_up_a"].count("-") == 14
    assert lines["icp_dn_a"][7] == "1.010000e-05"
    assert lines["ta_gain"][3] == "5.400000e+00" and lines["ta_gain"].count("-") == 7
    assert lines["tune_hz"][0] == "2"
    volts = np.array(lines["tune_v"], dtype=float)
    hertz = np.array(lines["tune_hz"][1:], dtype=float)
    assert np.interp(1.0, volts, hertz) == pytest.approx(800e6, rel=1e-6)
    assert np.polyfit(volts, hertz, 1)[0] == pytest.approx(190e6, rel=1e-6)
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(pllmeas.BenchError):
        loop.model_params((2, 3, 8), taps, curve, 5.4, transfer, pump, capacitance)


def test_settled_model_takes_its_mean_at_the_end_times():
    model = np.column_stack((np.arange(10) * 20e-9, 1e-12 * np.arange(10)))
    settled = loop.settled_model(model, model[-2:, 0])
    assert settled[-1, 1] == pytest.approx(0.5e-12)
    assert settled[0, 1] == pytest.approx(-8.5e-12)
    with pytest.raises(pllmeas.BenchError):
        loop.settled_model(model, np.array([1e-6]))
