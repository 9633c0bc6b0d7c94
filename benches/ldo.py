"""Regulator bench: pll_bias and pll_ldo with a resistive ring load."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402
from pllmeas import BenchError  # noqa: E402

VREG = 1.40
LOAD = 2e-3
PM_LOADS = {"0p3ma": 0.3e-3, "2ma": 2e-3, "3ma": 3e-3}
DROPOUT_LOAD = 3e-3
DROPOUT_FRACTION = 0.01
PSRR_POINTS = {"psrr_1m_db": 1e6, "psrr_3m_db": 3e6, "psrr_20m_db": 20e6}
PSRR_BANDS = {"psrr_min_1_3m_db": (1e6, 3e6), "psrr_min_3_20m_db": (3e6, 20e6)}
AC_SWEEP = "ac dec 40 100 200meg"

# Every point of this DC sweep costs a whole operating point (about 0.3 s at tt), so we
# solve the top supply once and sweep in 2 mV steps only near the 1% knee. The top of the
# sweep lies above 1.47 V of vreg plus the 200 mV row, and a knee below 1.40 V fails the bench.
DC_HIGH = 1.66
DC_LOW = 1.40
DC_STEP = 2e-3


# opening the loop

def subckt_body(text, name):
    """Lines of .subckt NAME up to its .ends, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    start = None
    for index, line in enumerate(joined):
        words = line.lower().split()
        if start is None and len(words) >= 2 and words[0] == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0] == ".ends":
            return joined[start:index + 1]
    raise BenchError(f"no complete .subckt {name} in the netlist")


def open_loop_cell(text):
    """pll_ldo renamed pll_ldo_open, with the divider's top moved to a new port vreg_open.

    We open the loop between vreg and the divider because the source there is the pass
    device and 1.2 nF while the load is 200 kOhm, so the break barely loads either side.
    """
    body = subckt_body(text, "pll_ldo")
    header = body[0].split()
    if header[2:] != ["vdd", "vss", "en", "vref", "ib", "vreg"]:
        raise BenchError(f"unexpected pll_ldo ports: {' '.join(header[2:])}")
    lines = [".subckt pll_ldo_open vdd vss en vref ib vreg vreg_open"]
    moved = 0
    for line in body[1:]:
        words = line.split()
        if len(words) >= 3 and words[0][0].lower() in "xrc" and words[1:3] == ["vreg", "fb"]:
            words[1] = "vreg_open"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise BenchError("pll_ldo has no element from vreg to fb to open the loop at")
    return "\n".join(lines) + "\n"


# figures from waveforms

def value_at(freq, values, target):
    """values at target, interpolated on a log frequency axis."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.size < 2 or freq.shape != values.shape:
        raise BenchError("value_at needs two equal arrays of at least two points")
    if not freq[0] <= target <= freq[-1]:
        raise BenchError(f"{target:.4g} Hz lies outside {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(np.log10(target), np.log10(freq), values))


def band_min(freq, values, low, high):
    """Least value from low to high, band edges included."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = values[(freq >= low) & (freq <= high)]
    edges = [value_at(freq, values, low), value_at(freq, values, high)]
    return float(min(np.min(inside), *edges) if inside.size else min(edges))


def phase_margin(freq, real, imag):
    """Unity-gain frequency and phase margin of a loop gain T = real + j imag.

    T must be positive at the lowest frequency (negative feedback, measured as
    -v(out)/v(in)); the first fall of |T| through 1 is the crossover.
    """
    freq = np.asarray(freq, dtype=float)
    real = np.asarray(real, dtype=float)
    imag = np.asarray(imag, dtype=float)
    if freq.size < 2 or not freq.shape == real.shape == imag.shape:
        raise BenchError("phase_margin needs equal arrays of at least two points")
    gain = real + 1j * imag
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise BenchError(f"loop gain starts at {phase[0]:.0f} deg, not near 0: wrong sign")
    magnitude = np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise BenchError("loop gain is below 1 at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        raise BenchError("loop gain never falls through 1")
    k = falls[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return float(10 ** log_f), float(180.0 + crossing_phase)


def dropout_mv(vdd, vreg, fraction=DROPOUT_FRACTION):
    """vdd - vreg where vreg has fallen by fraction below its value at the highest vdd."""
    vdd = np.asarray(vdd, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if vdd.size < 2 or vdd.shape != vreg.shape:
        raise BenchError("dropout needs equal arrays of at least two points")
    order = np.argsort(vdd)[::-1]
    vdd, vreg = vdd[order], vreg[order]
    limit = (1 - fraction) * vreg[0]
    below = np.nonzero(vreg < limit)[0]
    if below.size == 0:
        raise BenchError(f"vreg stays within {fraction:.0%} down to vdd = {vdd[-1]:.3g} V")
    k = below[0]
    share = (vreg[k - 1] - limit) / (vreg[k - 1] - vreg[k])
    supply = vdd[k - 1] + share * (vdd[k] - vdd[k - 1])
    return 1e3 * (supply - limit)


def knee_sweep(top_vdd, top_vreg, vdd, vreg, fraction=DROPOUT_FRACTION):
    """The top point joined to the knee sweep; the knee must lie below the sweep's first point."""
    vdd = np.asarray(vdd, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if vdd.size < 2 or vdd.shape != vreg.shape:
        raise BenchError("the knee sweep needs equal arrays of at least two points")
    if not top_vdd > vdd.max():
        raise BenchError(f"the top supply {top_vdd:.4g} V is not above the knee sweep")
    first = int(np.argmax(vdd))
    if vreg[first] < (1 - fraction) * top_vreg:
        raise BenchError(f"vreg has fallen {fraction:.0%} already at {vdd[first]:.4g} V, "
                         "above the knee sweep")
    return np.concatenate(([top_vdd], vdd)), np.concatenate(([top_vreg], vreg))


def quiescent_mw(vdd, supply_current, vreg, load_resistance):
    """Supply power less the whole current that the load draws, in mW."""
    load_current = vreg / load_resistance
    if supply_current <= load_current:
        raise BenchError("supply current does not exceed the load current")
    return 1e3 * vdd * (supply_current - load_current)


def printed_values(log, names):
    """Values of 'name = number' lines that ngspice printed, for each of names."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return found


# deck

def deck(vdd, open_cell_path):
    r_load = VREG / LOAD
    lines = [
        "* regulator bench",
        pllmeas.prelude().rstrip(),
        f".include {open_cell_path}",
        ".options method=trap reltol=1e-4",
        "",
        "* supplies; vrest feeds the other blocks' bias diodes",
        f"vsup vdd 0 {vdd} ac 1",
        f"vrest vddx 0 {vdd} ac 1",
        f"vsup2 vdd2 0 {vdd}",
        "vpd pd 0 0",
        "ven en vdd 0",
        "ven2 en2 vdd2 0",
        "",
        "* closed loop",
        "xbias vdd 0 pd ib_ldo ib_cp ib_lpf vddx vref vlo vmid vhi pll_bias",
        "xldo vdd 0 en vref ib_ldo vreg pll_ldo",
        f"rload vreg 0 {r_load:.6g}",
        "iload vreg 0 dc 0",
        "",
        "* loop opened at the divider",
        "xbias2 vdd2 0 pd ib2_ldo ib2_cp ib2_lpf vddx vref2 vlo2 vmid2 vhi2 pll_bias",
        "xopen vdd2 0 en2 vref2 ib2_ldo vreg2 vdiv2 pll_ldo_open",
        f"rload2 vreg2 0 {r_load:.6g}",
        "lbreak vreg2 vdiv2 1e6",
        "cbreak vdiv2 inj 1",
        "vinj inj 0 dc 0 ac 0",
        "",
        "* receiving ends of the other unit currents, and the tap loads",
    ]
    for copy in ("", "2"):
        for pin in ("cp", "lpf"):
            lines.append(f"xr{pin}{copy} ib{copy}_{pin} ib{copy}_{pin} vddx vddx sky130_fd_pr__pfet_01v8 "
                         "w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58")
        for tap in ("vlo", "vmid", "vhi"):
            lines.append(f"c{tap}{copy} {tap}{copy} 0 20f")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print v(vreg) v(vref) i(vsup)",
        "",
        "* supply rejection",
        AC_SWEEP,
        "let rejection = -db(v(vreg))",
        "wrdata psrr.txt rejection",
        "",
        "* loop gain at each load",
        "alter vsup acmag=0",
        "alter vrest acmag=0",
        "alter vinj acmag=1",
    ]
    for name, current in PM_LOADS.items():
        lines += [
            f"alter rload2 = {VREG / current:.6g}",
            AC_SWEEP,
            "let loop = -v(vreg2)/v(vdiv2)",
            "let loop_re = real(loop)",
            "let loop_im = imag(loop)",
            f"wrdata loop_{name}.txt loop_re loop_im",
        ]
    lines += [
        "",
        "* dropout with a current load",
        "alter rload = 1e12",
        f"alter @iload[dc] = {DROPOUT_LOAD}",
        f"dc vsup {vdd} {vdd} {DC_STEP}",
        "let supply = v(vdd)",
        "let regulated = v(vreg)",
        "wrdata dropout_top.txt supply regulated",
        f"dc vsup {DC_HIGH} {DC_LOW} -{DC_STEP}",
        "let supply = v(vdd)",
        "let regulated = v(vreg)",
        "wrdata dropout.txt supply regulated",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def body():
    _, netlist, workdir = pllmeas.signoff_paths()
    vdd = pllmeas.corner_vdd()
    if not vdd > DC_HIGH:
        raise BenchError(f"the corner's {vdd} V lies inside the knee sweep from {DC_HIGH} V")
    with open(netlist) as handle:
        open_cell = open_loop_cell(handle.read())
    open_path = os.path.join(workdir, "pll_ldo_open.spice")
    with open(open_path, "w") as handle:
        handle.write(open_cell)

    log = pllmeas.run_deck(deck(vdd, open_path), "ldo", workdir)
    op = printed_values(log, ["v(vreg)", "v(vref)", "i(vsup)"])

    psrr = pllmeas.read_table(os.path.join(workdir, "psrr.txt"))
    loops = {name: pllmeas.read_table(os.path.join(workdir, f"loop_{name}.txt"))
             for name in PM_LOADS}
    top = pllmeas.read_table(os.path.join(workdir, "dropout_top.txt"))
    knee = pllmeas.read_table(os.path.join(workdir, "dropout.txt"))
    if top["supply"].size != 1 or abs(top["supply"][0] - vdd) > 1e-9:
        raise BenchError(f"dropout_top.txt holds {top['supply']} V, not the one point at {vdd} V")
    supply, regulated = knee_sweep(top["supply"][0], top["regulated"][0], knee["supply"], knee["regulated"])

    pllmeas.emit("vreg_v", op["v(vreg)"])
    pllmeas.emit("vref_v", op["v(vref)"])
    pllmeas.emit("dropout_mv", dropout_mv(supply, regulated))
    for name, freq in PSRR_POINTS.items():
        pllmeas.emit(name, value_at(psrr["frequency"], psrr["rejection"], freq))
    for name, (low, high) in PSRR_BANDS.items():
        pllmeas.emit(name, band_min(psrr["frequency"], psrr["rejection"], low, high))
    margins = {}
    for name, table in loops.items():
        crossover, margins[name] = phase_margin(table["frequency"], table["loop_re"], table["loop_im"])
        pllmeas.emit(f"ugb_{name}_mhz", crossover / 1e6)
        pllmeas.emit(f"pm_{name}_deg", margins[name])
    pllmeas.emit("pm_deg", min(margins["0p3ma"], margins["3ma"]))
    pllmeas.emit("power_mw", quiescent_mw(vdd, -op["i(vsup)"], op["v(vreg)"], VREG / LOAD))


if __name__ == "__main__":
    pllmeas.main(body)
