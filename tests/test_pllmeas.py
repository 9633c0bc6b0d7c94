import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pllmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def square(frequency, t, delay=0.0):
    return np.where(np.sin(2 * np.pi * frequency * (t - delay)) >= 0, 1.8, 0.0)


# crossings

def test_crossings_of_a_ramp_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert pllmeas.crossings(t, v, 0.9, "rise") == pytest.approx([0.5])
    assert pllmeas.crossings(t, v, 0.9, "fall") == pytest.approx([2.5])


def test_crossings_keep_rise_and_fall_apart():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    rises = pllmeas.crossings(t, v, 0.9, "rise")
    falls = pllmeas.crossings(t, v, 0.9, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_crossings_refuse_bad_input():
    with pytest.raises(pllmeas.BenchError):
        pllmeas.crossings([0.0], [1.0], 0.5)
    with pytest.raises(pllmeas.BenchError):
        pllmeas.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(pllmeas.BenchError):
        pllmeas.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# frequency

def test_frequency_of_a_known_square():
    t = np.linspace(0, 100e-9, 200001)
    edges = pllmeas.crossings(t, square(800e6, t), 0.9)
    assert pllmeas.frequency(edges, 10e-9, 90e-9) == pytest.approx(800e6, rel=1e-4)


def test_frequency_needs_edges():
    with pytest.raises(pllmeas.BenchError):
        pllmeas.frequency([1e-9, 2e-9], 0, 1)


# phase errors

def test_phase_error_sign_follows_the_late_input():
    ref = np.arange(10) * 20e-9 + 5e-9
    late = ref + 50e-12
    early = ref - 30e-12
    assert pllmeas.phase_errors(ref, late, 20e-9) == pytest.approx(np.full(10, 50e-12))
    assert pllmeas.phase_errors(ref, early, 20e-9) == pytest.approx(np.full(10, -30e-12))


def test_phase_error_without_edges_fails():
    with pytest.raises(pllmeas.BenchError):
        pllmeas.phase_errors([], [1e-9], 20e-9)
    with pytest.raises(pllmeas.BenchError):
        pllmeas.phase_errors([0.0], [15e-9], 20e-9)


# worst

def test_worst_in_both_orders_keeps_its_sign():
    assert pllmeas.worst([3.0, -7.0, 5.0]) == -7.0
    assert pllmeas.worst([5.0, -7.0, 3.0]) == -7.0
    assert pllmeas.worst([-2.0, 9.0]) == 9.0
    assert pllmeas.worst([9.0, -2.0]) == 9.0
    with pytest.raises(pllmeas.BenchError):
        pllmeas.worst([])


# tables and figures

def test_read_table_reads_named_columns():
    table = pllmeas.read_table(os.path.join(CASES, "table_good.txt"))
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][2] == pytest.approx(-3.5)


@pytest.mark.parametrize("name", ["table_short_row.txt", "table_text_value.txt", "table_empty.txt", "table_nan.txt"])
def test_read_table_refuses_garbled_files(name):
    with pytest.raises(pllmeas.BenchError):
        pllmeas.read_table(os.path.join(CASES, name))


def test_read_table_refuses_a_missing_file():
    with pytest.raises(pllmeas.BenchError):
        pllmeas.read_table(os.path.join(CASES, "no_such_table.txt"))


def test_emit_prints_and_refuses_nan(capsys):
    pllmeas.emit("lock_error_ps", 12.25)
    assert capsys.readouterr().out == "lock_error_ps = 12.25\n"
    with pytest.raises(pllmeas.BenchError):
        pllmeas.emit("lock_error_ps", float("nan"))


def test_check_log_catches_ngspice_errors():
    pllmeas.check_log("Circuit: x\nNo. of Data Rows : 10\n", "ok")
    with pytest.raises(pllmeas.BenchError):
        pllmeas.check_log("Error: unknown subckt: x1 a b foo\n", "bad")
    with pytest.raises(pllmeas.BenchError):
        pllmeas.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "bad")
    with pytest.raises(pllmeas.BenchError):
        pllmeas.check_log("", "bad", returncode=1)


def test_failed_measure_fails_only_where_asked():
    log = " meas tran wup trig v(up) val=0.9 rise=1 failed!\n"
    pllmeas.check_log(log, "search")
    with pytest.raises(pllmeas.BenchError):
        pllmeas.check_log(log, "figures", failed_measures=True)


def test_model_bench_shares_the_run_helpers():
    import model
    assert model.BenchError is pllmeas.BenchError
    assert model.parse_figures is pllmeas.parse_figures


def test_signoff_paths_need_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(pllmeas.BenchError):
        pllmeas.signoff_paths()


def test_nearest_errors_reach_beyond_half_a_period():
    ref = np.array([0.0, 20e-9, 40e-9])
    fb = np.array([12e-9, 31e-9, 55e-9])
    assert pllmeas.nearest_errors(ref, fb) == pytest.approx([12e-9, -8e-9, -9e-9])
    assert pllmeas.nearest_errors(ref, fb[::-1]) == pytest.approx([12e-9, -8e-9, -9e-9])
    with pytest.raises(pllmeas.BenchError):
        pllmeas.nearest_errors(ref, [])


def test_corner_settings_read_and_missing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_1v71_125C")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert pllmeas.corner_vdd() == 1.71
    assert pllmeas.corner_name() == "ss_1v71_125C"
    assert pllmeas.corner_temperature() == 125.0
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(pllmeas.BenchError):
        pllmeas.corner_temperature()
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(pllmeas.BenchError):
        pllmeas.corner_vdd()
