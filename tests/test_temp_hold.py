import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import temp_hold as th  # noqa: E402


def table(name):
    return th.read_table(os.path.join(CASES, f"temp_hold_{name}.txt"))


# known answers

def test_picks_of_both_orders_within_a_pair():
    figures = th.summarize(table("good"))
    assert figures["pick_n8_m40c"] == 11
    assert figures["pick_n8_27c"] == 16
    assert figures["pick_n8_125c"] == 24
    assert figures["pick_n12_m40c"] == 3
    assert figures["pick_n12_27c"] == 7
    assert figures["pick_n12_125c"] == 12
    assert figures["pick_n16_27c"] == 2
    assert figures["pick_n16_125c"] == 5


def test_nearer_band_swapped_within_the_same_pair():
    # 412 and 398 MHz around 400: the higher code is nearer, where 405 and 390 gave the lower
    assert th.summarize(table("nearer_swapped"))["pick_n8_m40c"] == 12


def test_target_above_band_0_picks_band_0():
    assert th.summarize(table("good"))["pick_n16_m40c"] == 0


def test_target_below_band_31_picks_band_31():
    rows = {(temp, band): (450e6 - band, 420e6, 480e6) for temp in th.TEMPS for band in (30, 31)}
    assert th.pick(rows, 27, 8) == 31


def test_margin_on_the_low_side():
    # band 0 at 125 C: 0.5 V gives 935 MHz against 800
    assert th.margin_pct(table("good"), 0, 125, 16) == pytest.approx(-16.875, abs=1e-9)


def test_margin_on_the_high_side():
    # band 24 at -40 C: 1.3 V gives 299 MHz against 400
    assert th.margin_pct(table("good"), 24, -40, 8) == pytest.approx(-25.25, abs=1e-9)


def test_margin_inside_the_window():
    # band 11 at -40 C: 344.25 to 465.75 MHz around 400
    assert th.margin_pct(table("good"), 11, -40, 8) == pytest.approx(13.9375, abs=1e-9)


def test_worst_case_held_hot():
    figures = th.summarize(table("good"))
    assert figures["margin_min_pct"] == pytest.approx(-30.6875, abs=1e-9)
    assert (figures["worst_ratio"], figures["worst_cal_temp_c"], figures["worst_hold_temp_c"]) == (8, -40, 125)
    assert figures["worst_band"] == 11


def test_worst_case_held_cold():
    figures = th.summarize(table("worst_cold"))
    assert figures["margin_min_pct"] == pytest.approx(-50.0, abs=1e-9)
    assert (figures["worst_ratio"], figures["worst_cal_temp_c"], figures["worst_hold_temp_c"]) == (8, 125, -40)
    assert figures["worst_band"] == 24


# tables that must fail

@pytest.mark.parametrize("name, message", [
    ("missing_pair", "no bracketing pair for N = 8 at -40 C"),
    ("missing_hold", "band 24 has no row at 27 C"),
    ("garbled", "unreadable row"),
    ("empty", "no table"),
    ("not_monotonic", "band 7 is not slower than band 6"),
    ("zero_frequency", "not positive"),
])
def test_bad_tables(name, message):
    with pytest.raises(th.HoldError, match=message):
        th.summarize(table(name))


def test_missing_file(tmp_path):
    with pytest.raises(th.HoldError, match="missing"):
        th.read_table(str(tmp_path / "temp_hold_table.txt"))


# the script as signoff runs it

def run_post(tmp_path, name):
    shutil.copy(os.path.join(CASES, f"temp_hold_{name}.txt"), tmp_path / th.TABLE)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "temp_hold.py")],
                          env=env, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    done = run_post(tmp_path, "good")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "margin_min_pct = -30.6875" in lines
    assert "worst_cal_temp_c = -40" in lines
    assert "pick_n16_m40c = 0" in lines


def test_script_fails_on_a_bad_table(tmp_path):
    done = run_post(tmp_path, "missing_hold")
    assert done.returncode != 0
    assert "band 24 has no row at 27 C" in done.stderr
