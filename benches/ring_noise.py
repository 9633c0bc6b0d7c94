"""Ring phase noise at 800 MHz from the files of benches/ring_noise.sp (an estimate)."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402

OFFSETS = (("osc_pn_100k_dbc", 1e5), ("osc_pn_1m_dbc", 1e6), ("osc_pn_10m_dbc", 1e7))
TARGET_HZ = 800e6
NODES = 8
BIAS_POINTS = 8
KICKS = 20
SCALARS = ("ring_f_hz", "kvco_hz_per_v", "kick_charge_c")
WRAP = 0.05


class NoiseError(Exception):
    pass


# reading what the deck wrote

def read_scalars(path, names=SCALARS):
    """'name = value' lines of ngspice's print, each name once and positive."""
    if not os.path.isfile(path):
        raise NoiseError(f"missing {path}")
    with open(path) as handle:
        text = handle.read()
    try:
        found = pllmeas.parse_figures(text, path)
    except pllmeas.BenchError as error:
        raise NoiseError(str(error)) from None
    for name in names:
        if name not in found:
            raise NoiseError(f"{path}: no value for {name}")
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise NoiseError(f"{path}: {name} = {found[name]} is not a positive number")
    return found


def read_table(path, columns, rows):
    """Rows of ngspice's print of several vectors: an index, then one value a column."""
    if not os.path.isfile(path):
        raise NoiseError(f"missing {path}")
    table = []
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if not parts or not parts[0].isdigit():
                continue
            if len(parts) != columns + 1 or int(parts[0]) != len(table):
                raise NoiseError(f"{path}: unexpected row '{line.strip()}'")
            try:
                table.append([float(part) for part in parts[1:]])
            except ValueError:
                raise NoiseError(f"{path}: unreadable row '{line.strip()}'") from None
    if len(table) != rows:
        raise NoiseError(f"{path}: {len(table)} rows, expected {rows}")
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    return data


def read_spectrum(path):
    """Frequency and power density from a wrdata file of one noise spectrum in units per root hertz."""
    if not os.path.isfile(path):
        raise NoiseError(f"missing {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2:
                raise NoiseError(f"{path}:{number}: {len(parts)} fields, expected 2")
            try:
                rows.append([float(part) for part in parts])
            except ValueError:
                raise NoiseError(f"{path}:{number}: unreadable '{line.strip()}'") from None
    data = np.array(rows)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: fewer than two finite points")
    freq, density = data[:, 0], data[:, 1]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    return freq, density ** 2


def spectrum_at(freq, power, target):
    """Power density at target, interpolated on log-log axes."""
    if not freq[0] <= target <= freq[-1]:
        raise NoiseError(f"{target:.3g} Hz lies outside {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    floor = np.maximum(power, 1e-300)
    return float(10 ** np.interp(np.log10(target), np.log10(freq), np.log10(floor)))


# impulse sensitivity and phase noise

def sensitivity(phases, shifts, period, charge):
    """Phase change per injected charge (rad/C) at each kick; an earlier edge is a positive change.

    A kick that lands on the crossing it is timed from reads a phase just below 0 or
    just above 1, which wraps round; one further out means the deck lost a crossing.
    """
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if np.any(phases < -WRAP) or np.any(phases >= 1 + WRAP):
        raise NoiseError("a kick phase lies outside one cycle")
    return np.mod(phases, 1.0), -2 * math.pi * shifts / period / charge


def periodic_interp(points, phases, values):
    """values, known at phases within one cycle, at the given points, wrapping round the cycle."""
    order = np.argsort(phases)
    phases = np.asarray(phases, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    if phases.size < 3 or np.any(np.diff(phases) <= 0):
        raise NoiseError("the kicks need three distinct phases at least")
    return np.interp(points, phases, values, period=1.0)


def phase_noise_dbc(offset, ring_hz, isf, node_white, node_flicker, vctrl_density, kvco):
    """L(offset) at 800 MHz in dBc/Hz.

    isf (rad/C), node_white and node_flicker (A^2/Hz at the offset) hold one value for
    each bias point, equally spaced over the cycle. White noise goes through the rms of
    the sensitivity and flicker through its mean, both weighted by the noise at each
    point; the eight nodes add, and so does the bias noise through Kvco.
    """
    isf = np.asarray(isf, dtype=float)
    node_white = np.asarray(node_white, dtype=float)
    node_flicker = np.asarray(node_flicker, dtype=float)
    if np.any(node_white < 0) or np.any(node_flicker < 0) or vctrl_density < 0:
        raise NoiseError("a noise density is negative")
    omega = 2 * math.pi * offset
    white = np.mean(isf ** 2 * node_white)
    flicker = np.mean(isf * np.sqrt(node_flicker)) ** 2
    phase_density = NODES * (white + flicker) / omega ** 2 + kvco ** 2 * vctrl_density / offset ** 2
    return 10 * math.log10(phase_density / 2) + 20 * math.log10(TARGET_HZ / ring_hz)


def figures(workdir):
    scalars = read_scalars(os.path.join(workdir, "ring_noise_scalars.txt"))
    kicks = read_table(os.path.join(workdir, "ring_noise_kicks.txt"), 2, KICKS)
    ring_hz = scalars["ring_f_hz"]
    phases, kick_isf = sensitivity(kicks[:, 0], kicks[:, 1], 1 / ring_hz, scalars["kick_charge_c"])
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    isf = periodic_interp(bias_phases, phases, kick_isf)

    spectra = [read_spectrum(os.path.join(workdir, f"ring_noise_node{i}")) for i in range(BIAS_POINTS)]
    fm_freq, fm_power = read_spectrum(os.path.join(workdir, "ring_noise_fm.txt"))
    white = np.array([power[-1] for _, power in spectra])
    result = {}
    for name, offset in OFFSETS:
        total = np.array([spectrum_at(freq, power, offset) for freq, power in spectra])
        flicker = np.maximum(total - white, 0.0)
        result[name] = phase_noise_dbc(offset, ring_hz, isf, white, flicker,
                                       spectrum_at(fm_freq, fm_power, offset), scalars["kvco_hz_per_v"])
    return result


def main():
    workdir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("ring_noise: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(workdir)
    except NoiseError as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
