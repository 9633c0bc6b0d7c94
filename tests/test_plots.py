import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402

BANDS = os.path.join(ROOT, "tests", "cases", "plots_osc_bands.txt")
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")


def edited(tmp_path, source, old, new):
    path = tmp_path / "edited.txt"
    text = open(source).read()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return str(path)


def test_band_table_columns():
    bands = plots.read_bands(BANDS)
    assert bands[0] == (800e6, 900e6)
    assert bands[31] == (490e6, 590e6)


@pytest.mark.parametrize("old, new", [
    ("3\t7.7", "3\tseven"),
    ("5\t7.5000000000e+08\t8.5000000000e+08", "5\t8.5000000000e+08\t7.5000000000e+08"),
    ("31\t", "30\t"),
    ("12\t6.8000000000e+08\t7.8000000000e+08\t\n", ""),
])
def test_band_table_garbled(tmp_path, old, new):
    with pytest.raises(plots.InputError):
        plots.read_bands(edited(tmp_path, BANDS, old, new))


def test_band_table_missing(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_bands(str(tmp_path / "osc_bands.txt"))


def test_tuning_table():
    points, table = plots.read_tuning(PARAMS)
    assert points == [0.5, 0.7, 0.9, 1.1, 1.3]
    assert len(table) == 32 and all(len(row) == 5 for row in table.values())


def test_tuning_table_short_row(tmp_path):
    path = tmp_path / "params.txt"
    text = open(PARAMS).read().splitlines()
    row = next(i for i, line in enumerate(text) if line.startswith("tune_hz 7 "))
    text[row] = " ".join(text[row].split()[:-1])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(plots.InputError):
        plots.read_tuning(str(path))


def test_lock_trace(tmp_path):
    path = tmp_path / "lock.txt"
    path.write_text("# time_s ring_hz phase_error_s band ta_gain icp state locked\n"
                    "1.0e-06 0 - 16 3 8 BAND 0\n"
                    "1.3e-05 8.0e+08 -2.5e-12 2 3 8 TRACK 1\n")
    trace = plots.read_lock(str(path))
    assert trace[0]["error_s"] is None and trace[1]["error_s"] == -2.5e-12
    assert trace[1]["locked"] and not trace[0]["locked"]
    assert [span[0] for span in plots.state_spans(trace)] == ["BAND", "TRACK"]


def test_swapped_columns_refused(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("# offset_hz total det osc res phbuf, dBc/Hz\n1e4 -99 -115 -99 -146 -168\n")
    with pytest.raises(plots.InputError):
        plots.read_noise(str(path))


def test_short_row_refused(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("# offset_hz total osc det res phbuf, dBc/Hz\n1e4 -99 -99 -115 -146\n")
    with pytest.raises(plots.InputError):
        plots.read_noise(str(path))


def test_model_must_match_the_run():
    plots.same_as_run({"rj_800_ps": 29.1998}, {"rj_800_ps": 29.1998}, ["rj_800_ps"])
    for figures, logged in (({"rj_800_ps": 29.1998}, {"rj_800_ps": 58.3996}),
                            ({"rj_800_ps": 58.3996}, {"rj_800_ps": 29.1998}),
                            ({}, {"rj_800_ps": 29.1998})):
        with pytest.raises(plots.InputError):
            plots.same_as_run(figures, logged, ["rj_800_ps"])
