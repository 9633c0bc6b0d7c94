import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model  # noqa: E402

GAINS = [3 * 1.213 ** code for code in range(8)]
LONG = (50, 100, 200, 1000, 3000)


def ta_output(gain, skew, offset=0.0, linear=None, squeeze=0.8, slope=1.5):
    """A TA with a known line inside linear, squeeze times the line up to 3 ns, slope beyond."""
    x = skew - offset
    if linear is None or abs(x) <= linear:
        return gain * x
    if abs(x) < 3e-9:
        return squeeze * gain * x
    return slope * x


def ta_deck_figures(offsets=None, linear=150e-12):
    offsets = offsets or [0.0] * 8
    figures = {"pfd_reset_s": 340e-12}
    for code, gain in enumerate(GAINS):
        magnitudes = LONG if code in (0, 7) else (50,)
        for ps in magnitudes:
            for sign in (-1, 1):
                skew = sign * ps * 1e-12
                figures[model.ta_skew_name(code, skew)] = ta_output(gain, skew, offsets[code], linear)
    return figures


def tune_text(bands=32, points=(0.5, 0.7, 0.9, 1.1, 1.3)):
    lines = ["# band vctrl_v freq_hz"]
    for band in range(bands):
        for vctrl in points:
            lines.append(f"{band} {vctrl} {(1e9 - 20e6 * band) * (1 + 0.2 * (vctrl - 0.9)):.6e}")
    return "\n".join(lines) + "\n"


# decks

def test_corner_lines_follow_the_title():
    text = model.corner_deck("* title\nv1 a 0 {vdd}\n.end\n", "/h.spice", "/n.spice", "1.71")
    assert text.splitlines()[:5] == ["* title", ".include /h.spice", ".include /n.spice",
                                     ".param vdd=1.71", "v1 a 0 {vdd}"]


def test_deck_without_title_fails():
    with pytest.raises(model.BenchError):
        model.corner_deck("v1 a 0 1\n", "/h", "/n", "1.8")


def test_figures_are_read_and_tables_skipped():
    log = "Node  Voltage\npfd_rst    1.8\nvlo_v = 6.0257210000e-01\nr_ohm = 1.9992e+04\n"
    assert model.parse_figures(log) == {"vlo_v": pytest.approx(0.6025721), "r_ohm": pytest.approx(19992)}


@pytest.mark.parametrize("log", ["c1_f = 3.2e-11,-0.0e+00\n", "x = nan\n", "x = 1\nx = 2\n"])
def test_garbled_or_repeated_figures_fail(log):
    with pytest.raises(model.BenchError):
        model.parse_figures(log)


@pytest.mark.parametrize("log", ["Error: measure  wup  trig(TRIG) : out of interval\n",
                                 " meas tran wup trig v(up) val=0.9 rise=1 failed!\n",
                                 "doAnalyses: TRAN:  Timestep too small\n"])
def test_a_failed_run_fails(log):
    with pytest.raises(model.BenchError):
        model.check_log("ok\n" + log, "deck", 0, failed_measures=True)


def test_deck_parameter_is_set_once():
    text = "* title\n.param sine_check=1\n.param sine_check_width=3\n.end\n"
    assert model.set_params(text, {"sine_check": "0"}).splitlines()[1:3] == [
        ".param sine_check=0", ".param sine_check_width=3"]


@pytest.mark.parametrize("text", ["* title\n.end\n", "* t\n.param sine_check=1\n.param sine_check=2\n"])
def test_deck_parameter_missing_or_twice_fails(text):
    with pytest.raises(model.BenchError):
        model.set_params(text, {"sine_check": "0"})


def test_ring_supply_deck_has_the_switch_the_model_sets():
    with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches",
                           "ring_supply.sp")) as handle:
        text = handle.read()
    assert model.set_params(text, model.DECK_PARAMS["ring_supply"]).count(".param sine_check=0") == 1


def test_a_non_zero_exit_fails():
    with pytest.raises(model.BenchError):
        model.check_log("", "deck", 1)


# tuning table

def test_tune_table_reads_every_band(tmp_path):
    path = tmp_path / "tune.txt"
    path.write_text(tune_text())
    points, table = model.read_tune(str(path))
    assert points == [0.5, 0.7, 0.9, 1.1, 1.3]
    assert table[31][2] == pytest.approx(1e9 - 620e6)
    assert table[0][4] == pytest.approx(1.08e9)


@pytest.mark.parametrize("text", [
    tune_text(bands=31),
    tune_text(points=(0.5, 0.7, 0.9, 1.1)),
    tune_text().replace("5 0.9 9.000000e+08", "5 0.9 0"),
    tune_text().replace(f"7 1.1 {860e6 * 1.04:.6e}", "7 1.1 fast"),
    tune_text() + "3 0.5 7.0e8\n",
    "",
])
def test_bad_tune_table_fails(tmp_path, text):
    path = tmp_path / "tune.txt"
    path.write_text(text)
    with pytest.raises(model.BenchError):
        model.read_tune(str(path))


def test_missing_tune_table_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_tune(str(tmp_path / "tune.txt"))


# time amplifier

def test_ta_gain_offset_linear_range_and_slope():
    ta = model.ta_figures(ta_deck_figures(offsets=[2e-12] * 8))
    assert ta["ta_gain"] == pytest.approx(GAINS, rel=1e-9)
    assert ta["ta_offset_s"] == pytest.approx(2e-12, rel=1e-6)
    # at 100 ps the line holds and at 200 ps it is 20% low, so the 10% point is halfway
    assert ta["ta_linear_s"] == pytest.approx(150e-12, rel=0.02)
    assert ta["ta_large_slope"] == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("offsets", [[3e-12] + [0.0] * 6 + [-5e-12], [-5e-12] + [0.0] * 6 + [3e-12]])
def test_ta_offset_is_the_largest_either_way(offsets):
    assert model.ta_figures(ta_deck_figures(offsets=offsets))["ta_offset_s"] == pytest.approx(-5e-12, rel=1e-6)


def test_ta_linear_range_is_the_least_of_the_end_codes():
    figures = ta_deck_figures()
    for sign in (-1, 1):
        skew = sign * 200e-12
        figures[model.ta_skew_name(0, skew)] = ta_output(GAINS[0], skew)
    assert model.ta_figures(figures)["ta_linear_s"] == pytest.approx(150e-12, rel=0.02)


def test_ta_with_swapped_sign_fails():
    figures = {key: -value for key, value in ta_deck_figures().items()}
    with pytest.raises(model.BenchError):
        model.ta_figures(figures)


def test_ta_missing_code_fails():
    figures = {key: value for key, value in ta_deck_figures().items() if "_c4" not in key}
    with pytest.raises(model.BenchError):
        model.ta_figures(figures)


def test_ta_missing_point_fails():
    figures = ta_deck_figures()
    del figures[model.ta_skew_name(7, -1000e-12)]
    with pytest.raises(model.BenchError):
        model.ta_figures(figures)


# parameter file

ENV = {"SIGNOFF_CORNER": "tt_1v80_27C", "SIGNOFF_TEMP": "27"}


def own_results(tmp_path):
    path = tmp_path / "tune.txt"
    path.write_text(tune_text())
    cp = {f"icp_{side}_{code}": code * 1.25e-6 for side in ("up", "dn") for code in range(1, 16)}
    return {
        "tune": {"vlo_v": 0.6, "vmid_v": 0.9, "vhi_v": 1.2, "table": model.read_tune(str(path))},
        "params_cp": cp,
        "params_lpf": {"r_ohm": 20e3, "c1_f": 32e-12, "c2_f": 0.7e-12},
        "params_ta": ta_deck_figures(),
        "params_div": {"div_delay_s": 180e-12, "div_release_cycles": 3.0, "div_period_cycles": 16.0},
        "params_startup": {"bias_ready_s": 1.7e-7, "vreg_ready_s": 5.7e-7, "ring_start_s": 4e-9,
                           "preset_settle_s": 9e-8},
    }


def keyed(text):
    lines = {}
    for line in text.splitlines():
        words = line.split()
        lines.setdefault(words[0], []).append(words[1:])
    return lines


def test_parameter_lines_of_our_own_decks(tmp_path):
    lines = keyed(model.parameters(ENV, own_results(tmp_path)))
    assert lines["corner"] == [["tt_1v80_27C"]]
    assert float(lines["r_ohm"][0][0]) == pytest.approx(20e3)
    assert len(lines["icp_up_a"][0]) == 15
    assert float(lines["icp_dn_a"][0][14]) == pytest.approx(18.75e-6)
    assert [float(x) for x in lines["ta_gain"][0]] == pytest.approx(GAINS, rel=1e-6)
    assert len(lines["tune_hz"]) == 32
    assert lines["tune_hz"][31][0] == "31"
    assert lines["div_release_cycles"] == [["3"]]
    for key in ("ldo_psrr", "osc_pn", "ring_kvreg_per_v", "det_noise_s2_per_hz", "div_delay_per_v"):
        assert key not in lines


def test_shared_decks_give_ordered_pairs(tmp_path):
    results = own_results(tmp_path)
    results["ldo_psrr"] = {key: 40.0 + index for index, (key, _) in enumerate(model.PSRR_POINTS)}
    results["ring_noise"] = {"osc_pn_100k_dbc": -75.0, "osc_pn_1m_dbc": -97.0, "osc_pn_10m_dbc": -117.0}
    lines = keyed(model.parameters(ENV, results))
    assert [float(x) for x in lines["ldo_psrr"][0]] == [1e6, 40, 2e6, 41, 3e6, 42, 5e6, 43, 10e6, 44, 20e6, 45]
    assert [float(x) for x in lines["osc_pn"][0]] == [1e5, -75, 1e6, -97, 1e7, -117]


def test_a_deck_that_printed_too_little_fails(tmp_path):
    results = own_results(tmp_path)
    del results["params_cp"]["icp_dn_9"]
    with pytest.raises(model.BenchError):
        model.parameters(ENV, results)
