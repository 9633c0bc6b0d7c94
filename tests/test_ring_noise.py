import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import ring_noise as rn  # noqa: E402


# known answers

def test_white_noise_through_a_flat_sensitivity():
    isf = np.full(8, 2e13)
    white = np.full(8, 1e-22)
    got = rn.phase_noise_dbc(1e6, 800e6, isf, white, np.zeros(8), 0.0, 1e8)
    density = 8 * (2e13) ** 2 * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert got == pytest.approx(10 * math.log10(density / 2), abs=1e-9)


def test_twice_the_noise_is_three_db():
    isf = np.full(8, 2e13)
    once = rn.phase_noise_dbc(1e6, 800e6, isf, np.full(8, 1e-22), np.zeros(8), 0.0, 1e8)
    twice = rn.phase_noise_dbc(1e6, 800e6, isf, np.full(8, 2e-22), np.zeros(8), 0.0, 1e8)
    assert twice - once == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_flicker_cancels_in_a_sensitivity_without_mean():
    phases = np.arange(8) / 8
    isf = 2e13 * np.cos(2 * math.pi * phases)
    flat = rn.phase_noise_dbc(1e6, 800e6, isf, np.full(8, 1e-22), np.zeros(8), 0.0, 1e8)
    with_flicker = rn.phase_noise_dbc(1e6, 800e6, isf, np.full(8, 1e-22), np.full(8, 1e-18), 0.0, 1e8)
    assert with_flicker == pytest.approx(flat, abs=1e-9)


def test_flicker_through_the_mean_of_the_sensitivity():
    isf = np.full(8, 1e13)
    got = rn.phase_noise_dbc(1e5, 800e6, isf, np.zeros(8), np.full(8, 4e-20), 0.0, 1e8)
    density = 8 * (1e13 * 2e-10) ** 2 / (2 * math.pi * 1e5) ** 2
    assert got == pytest.approx(10 * math.log10(density / 2), abs=1e-9)


def test_bias_noise_through_kvco():
    got = rn.phase_noise_dbc(1e6, 800e6, np.zeros(8), np.zeros(8), np.zeros(8), 1e-16, 2e8)
    assert got == pytest.approx(10 * math.log10(2e8 ** 2 * 1e-16 / 1e12 / 2), abs=1e-9)


def test_a_slower_ring_is_scaled_up_to_800_mhz():
    isf = np.full(8, 2e13)
    at_800 = rn.phase_noise_dbc(1e6, 800e6, isf, np.full(8, 1e-22), np.zeros(8), 0.0, 1e8)
    at_400 = rn.phase_noise_dbc(1e6, 400e6, isf, np.full(8, 1e-22), np.zeros(8), 0.0, 1e8)
    assert at_400 - at_800 == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_sensitivity_sign_and_size():
    _, isf = rn.sensitivity([0.25, 0.75], [-1e-12, 2e-12], 1.25e-9, 2e-15)
    assert isf[0] == pytest.approx(2 * math.pi * 0.8e-3 / 2e-15)
    assert isf[1] == pytest.approx(-2 * isf[0])


def test_interpolation_wraps_and_ignores_order():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    forward = rn.periodic_interp([0.0, 0.25, 0.95], phases, values)
    backward = rn.periodic_interp([0.0, 0.25, 0.95], phases[::-1], values[::-1])
    assert np.allclose(forward, backward)
    assert forward[0] == pytest.approx(5.0)
    assert forward[1] == pytest.approx(2.5)


def test_spectrum_interpolation_on_log_axes():
    freq = np.array([1e4, 1e6])
    power = np.array([1e-18, 1e-20])
    assert rn.spectrum_at(freq, power, 1e5) == pytest.approx(1e-19)
    with pytest.raises(rn.NoiseError):
        rn.spectrum_at(freq, power, 1e7)


# a whole run folder

def write_run(folder, kicks=24, density=1e-11, scalars=None):
    scalars = scalars or "ring_f_hz = 8.000000e+08\nkvco_hz_per_v = 1.000000e+08\nkick_charge_c = 2.000000e-15\n"
    (folder / "ring_noise_scalars.txt").write_text(scalars)
    rows = ["Index   kick_phase      kick_shift_s", "-" * 40]
    for j in range(kicks):
        rows.append(f"{j}\t{(j + 0.5) / kicks:.6e}\t{-1e-12:.6e}")
    (folder / "ring_noise_kicks.txt").write_text("\n".join(rows) + "\n")
    spectrum = "".join(f" {f:.6e}  {density:.6e}\n" for f in (1e4, 1e5, 1e6, 1e7, 1e8, 1e9))
    for i in range(8):
        (folder / f"ring_noise_node{i}.txt").write_text(spectrum)
    (folder / "ring_noise_fm.txt").write_text("".join(f" {f:.6e}  0.000000e+00\n" for f in (1e4, 1e9)))


def test_run_folder_known_answer(tmp_path):
    write_run(tmp_path)
    got = rn.figures(str(tmp_path))
    isf = 2 * math.pi * 1e-12 * 8e8 / 2e-15
    for name, offset in rn.OFFSETS:
        density = 8 * isf ** 2 * 1e-22 / (2 * math.pi * offset) ** 2
        assert got[name] == pytest.approx(10 * math.log10(density / 2), abs=1e-6)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "ring_noise_node3.txt")
    with pytest.raises(rn.NoiseError):
        rn.figures(str(tmp_path))


def test_short_kick_table_fails(tmp_path):
    write_run(tmp_path, kicks=20)
    with pytest.raises(rn.NoiseError):
        rn.figures(str(tmp_path))


def test_garbled_spectrum_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "ring_noise_fm.txt").write_text(" 1.0e4 nan\n 1.0e9 1.0e-9\n")
    with pytest.raises(rn.NoiseError):
        rn.figures(str(tmp_path))


def test_missing_scalar_fails(tmp_path):
    write_run(tmp_path, scalars="ring_f_hz = 8.0e8\nkick_charge_c = 2.0e-15\n")
    with pytest.raises(rn.NoiseError):
        rn.figures(str(tmp_path))


def test_main_exits_non_zero_on_an_empty_folder(tmp_path, capsys):
    sys.argv = ["ring_noise.py", str(tmp_path)]
    assert rn.main() == 1
