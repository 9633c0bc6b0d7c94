"""Preset figures of the filter, with the pump on vctrl."""

import os

import numpy as np

import pllmeas
from pllmeas import BenchError

TAPS = {"vlo": 0.6, "vmid": 0.9, "vhi": 1.2}
SETTLE_TOLERANCE = 1e-3

# source impedance of the bench taps, near that of the bias ladder
TAP_OHMS = 20e3

# preset timeline, seconds
PRESET_ON = 20e-9
TO_VLO = 500e-9
BACK_TO_VMID = 900e-9
TO_VHI = 1300e-9
PRESET_OFF = 1700e-9
PRESET_END = 2000e-9
RELEASE_WAIT = 200e-9


# measurement

def settle_time(t, v, t_step, t_end, tolerance=SETTLE_TOLERANCE, window=20e-9):
    """Time from t_step until v stays within tolerance of its value at the end.

    The final value is the mean over the last window before t_end. A step that
    never leaves the band, or one still outside it inside that window, fails.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise BenchError("settle_time needs two equal arrays of at least two points")
    if not t_step < t_end - window:
        raise BenchError("settle window is shorter than the final-value window")
    inside = (t >= t_step) & (t <= t_end)
    tail = inside & (t >= t_end - window)
    if np.count_nonzero(tail) < 2:
        raise BenchError(f"too few points between {t_end - window:.4g} and {t_end:.4g} s")
    final = float(np.mean(v[tail]))
    times = t[inside]
    error = np.abs(v[inside] - final)
    if error.max() < 10 * tolerance:
        raise BenchError(f"no step after {t_step:.4g} s (largest excursion {error.max():.3g} V)")
    outside = np.nonzero(error > tolerance)[0]
    last = outside[-1]
    if last + 1 >= times.size or times[last + 1] >= t_end - window:
        raise BenchError(f"not settled to {tolerance:g} V by {t_end - window:.4g} s")

    # interpolate the exit from the band
    e0, e1 = error[last], error[last + 1]
    exit_time = times[last] + (e0 - tolerance) / (e0 - e1) * (times[last + 1] - times[last])
    return exit_time - t_step, final


def preset_settle(table, steps, nodes, window=20e-9):
    """Worst settling time over the steps and the nodes, and the level each step reached.

    steps holds (t_step, t_end, tap) where tap names the waveform the buffer copies.
    A node that lands more than 20 mV from its tap fails.
    """
    worst = None
    levels = []
    for t_step, t_end, tap in steps:
        for name in (tap,) + tuple(nodes):
            if name not in table:
                raise BenchError(f"waveform {name} is missing")
        end = (table["time"] >= t_end - window) & (table["time"] <= t_end)
        target = float(np.mean(table[tap][end]))
        for node in nodes:
            time, final = settle_time(table["time"], table[node], t_step, t_end, window=window)
            if abs(final - target) > 0.02:
                raise BenchError(f"{node} settled at {final:.4f} V, {tap} is {target:.4f} V")
            if worst is None or time > worst:
                worst = time
            if node == nodes[0]:
                levels.append((final, target))
    if worst is None:
        raise BenchError("no preset steps")
    return worst, levels


def span_error(low, high):
    """Error of the preset span in percent; low and high are (reached, tap) pairs."""
    span = high[1] - low[1]
    if span <= 0:
        raise BenchError(f"tap span {span:.4g} V is not positive")
    return 100 * ((high[0] - low[0]) - span) / span


# decks

def _sources(vdd, levels):
    """Static logic inputs, each through 1 kOhm."""
    lines = []
    for name, high in levels.items():
        lines.append(f"v{name} {name}_s 0 {vdd if high else 0}")
        lines.append(f"r{name} {name}_s {name} 1k")
    return lines


def _bias(use_bias_cell):
    """Unit currents into ib_cp and ib_lpf, and the three taps."""
    if use_bias_cell:
        return [
            "xbias vdd 0 0 ib_ldo ibcp_m iblf_m ib_vco vref vlo vmid vhi pll_bias",
            "vibcp ibcp ibcp_m 0",
            "viblf iblf iblf_m 0",
            # other blocks' diodes on the unused sinks
            "xldo_load ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 "
            "ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8",
            "xvco_load ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 "
            "ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8",
        ]
    lines = [
        "vibcp ibcp ibcp_m 0",
        "iibcp ibcp_m 0 10u",
        "viblf iblf iblf_m 0",
        "iiblf iblf_m 0 10u",
    ]
    for tap, value in TAPS.items():
        lines.append(f"v{tap} {tap}_s 0 {value}")
        lines.append(f"r{tap} {tap}_s {tap} {TAP_OHMS:g}")
    return lines


def _code_bits(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(4)}


def preset_deck(vdd, use_bias_cell):
    def edge(t, low_to_high):
        a, b = (0, vdd) if low_to_high else (vdd, 0)
        return f"{t:.6g} {a} {t + 100e-12:.6g} {b}"

    pre_en = f"pwl(0 0 {edge(PRESET_ON, True)} {edge(PRESET_OFF, False)})"
    sel0 = f"pwl(0 {vdd} {edge(TO_VLO, False)} {edge(BACK_TO_VMID, True)} {edge(TO_VHI, False)})"
    sel1 = f"pwl(0 0 {edge(TO_VHI, True)})"
    levels = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    levels.update(_code_bits(12))
    lines = ["* preset settling and release", pllmeas.prelude()]
    lines += [f"vcp vddcp 0 {vdd}", f"vlf vddlf 0 {vdd}", f"vbias vdd 0 {vdd}"]
    lines += _bias(use_bias_cell)
    lines += _sources(vdd, levels)
    lines += [
        f"vpre pre_en_s 0 {pre_en}",
        "rpre pre_en_s pre_en 1k",
        f"vsel0 sel0_s 0 {sel0}",
        "rsel0 sel0_s sel0 1k",
        f"vsel1 sel1_s 0 {sel1}",
        "rsel1 sel1_s sel1 1k",
        "xcp vddcp 0 up upb dn dnb b0 b1 b2 b3 ibcp vctrl pll_cp",
        "xlpf vddlf 0 vctrl pre_en sel0 sel1 vlo vmid vhi iblf pll_lpf",
        # oscillator gate load on vctrl, estimated
        "cload vctrl 0 20f",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 0.5n {PRESET_END:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata preset.txt v(vctrl) v(xlpf.c1n) v(vlo) v(vhi) i(vlf)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# figures

def measure(workdir, use_bias_cell=True):
    """Run the preset deck in workdir and return the figures."""
    vdd = pllmeas.corner_vdd()
    figures = {}

    pllmeas.run_deck(preset_deck(vdd, use_bias_cell), "preset_tr", workdir)
    table = pllmeas.read_table(os.path.join(workdir, "preset.txt"))
    steps = [(TO_VLO, BACK_TO_VMID, "v(vlo)"), (TO_VHI, PRESET_OFF, "v(vhi)")]
    settle, (low, high) = preset_settle(table, steps, ("v(vctrl)", "v(xlpf.c1n)"))
    figures["preset_settle_ns"] = 1e9 * settle
    figures["preset_span_error_pct"] = span_error(low, high)

    # vctrl moves when the buffer lets go
    t = table["time"]
    before = np.interp(PRESET_OFF - 1e-9, t, table["v(vctrl)"])
    after = np.interp(PRESET_OFF + RELEASE_WAIT, t, table["v(vctrl)"])
    figures["preset_release_mv"] = 1e3 * (after - before)
    return figures


def _body():
    _, _, workdir = pllmeas.signoff_paths()
    for name, value in measure(workdir).items():
        pllmeas.emit(name, value)


if __name__ == "__main__":
    pllmeas.main(_body)
