"""Pump and preset figures of the detector bench."""

import os

import numpy as np

import pllmeas
from pllmeas import BenchError

UNIT_CURRENT = 1.25e-6
UNIT_CURRENTS_IN_IB = 8
CODES = (8, 12, 15)
VCTRL_POINTS = (0.5, 0.9, 1.3)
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

def pump_errors(cases, unit=UNIT_CURRENT):
    """Worst current error and worst up/down mismatch, both in percent.

    cases holds (code, vctrl, i_up, i_dn) with i_up sourced into vctrl and
    i_dn sunk from it, both positive when the pump steers the right way.
    """
    if len(cases) == 0:
        raise BenchError("no pump cases")
    error = 0.0
    mismatch = 0.0
    for code, vctrl, i_up, i_dn in cases:
        if not (np.isfinite(i_up) and np.isfinite(i_dn)):
            raise BenchError(f"code {code} at {vctrl} V: current is not finite")
        if i_up <= 0 or i_dn <= 0:
            raise BenchError(f"code {code} at {vctrl} V: up {i_up:.4g} A, down {i_dn:.4g} A, "
                             "a current has the wrong sign")
        ideal = code * unit
        error = max(error, abs(i_up - ideal) / ideal, abs(i_dn - ideal) / ideal)
        mismatch = max(mismatch, abs(i_up - i_dn) / (0.5 * (i_up + i_dn)))
    return 100 * error, 100 * mismatch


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


def pump_deck(vdd, use_bias_cell):
    levels = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "pre_en": 0, "sel0": 1, "sel1": 0}
    levels.update(_code_bits(15))
    lines = ["* pump currents and filter leakage", pllmeas.prelude()]
    lines += [f"vcp vddcp 0 {vdd}", f"vlf vddlf 0 {vdd}", f"vbias vdd 0 {vdd}"]
    lines += _bias(use_bias_cell)
    lines += _sources(vdd, levels)
    lines += [
        "xcp vddcp 0 up upb dn dnb b0 b1 b2 b3 ibcp vctrl pll_cp",
        "vctl vctrl 0 0.9",
        # the filter sits on its own copy of vctrl, so its leakage is read alone
        "xlpf vddlf 0 fvctrl pre_en sel0 sel1 vlo vmid vhi iblf pll_lpf",
        "efl fvctrl_s 0 vctrl 0 1",
        "vleak fvctrl_s fvctrl 0",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    step = VCTRL_POINTS[1] - VCTRL_POINTS[0]
    states = {"up": (1, 0), "dn": (0, 1), "off": (0, 0)}
    for code in CODES:
        for bit, value in _code_bits(code).items():
            lines.append(f"alter v{bit} dc={vdd if value else 0}")
        for state, (up, dn) in states.items():
            if state == "off" and code != CODES[-1]:
                continue
            lines += [
                f"alter vup dc={vdd if up else 0}",
                f"alter vupb dc={0 if up else vdd}",
                f"alter vdn dc={vdd if dn else 0}",
                f"alter vdnb dc={0 if dn else vdd}",
                f"dc vctl {VCTRL_POINTS[0]} {VCTRL_POINTS[-1]} {step:.6g}",
                f"wrdata pump_{code}_{state}.txt i(vctl) i(vleak) i(vcp) i(vlf) i(vibcp)",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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

def _pump_cases(workdir):
    cases = []
    for code in CODES:
        up = pllmeas.read_table(os.path.join(workdir, f"pump_{code}_up.txt"))
        dn = pllmeas.read_table(os.path.join(workdir, f"pump_{code}_dn.txt"))
        for table in (up, dn):
            if not np.allclose(table["v-sweep"], VCTRL_POINTS, atol=1e-6):
                raise BenchError(f"code {code}: vctrl points {table['v-sweep']}")
        # the pump is judged against the unit current it is actually given
        given = np.concatenate((up["i(vibcp)"], dn["i(vibcp)"]))
        if np.any(given <= 0):
            raise BenchError(f"code {code}: ib carries {given.min():.4g} A")
        unit_scale = UNIT_CURRENT * UNIT_CURRENTS_IN_IB / up["i(vibcp)"]
        for index, vctrl in enumerate(VCTRL_POINTS):
            cases.append((code, vctrl, up["i(vctl)"][index] * unit_scale[index],
                          -dn["i(vctl)"][index] * unit_scale[index]))
    return cases


def measure(workdir, use_bias_cell=True, preset=True):
    """Run the pump and preset decks in workdir and return the figures.

    preset=False skips the preset transient, which takes most of the time and
    gains nothing from mismatch samples.
    """
    vdd = pllmeas.corner_vdd()
    figures = {}

    pllmeas.run_deck(pump_deck(vdd, use_bias_cell), "pump_dc", workdir)
    error, mismatch = pump_errors(_pump_cases(workdir))
    figures["icp_error_pct"] = error
    figures["icp_mismatch_pct"] = mismatch
    idle = pllmeas.read_table(os.path.join(workdir, f"pump_{CODES[-1]}_off.txt"))
    figures["preset_leak_na"] = 1e9 * abs(pllmeas.worst(idle["i(vleak)"]))
    supply = -(idle["i(vcp)"][1] + idle["i(vlf)"][1])
    if supply <= 0:
        raise BenchError(f"pump and filter draw {supply:.4g} A")
    figures["power_mw"] = 1e3 * vdd * supply

    if not preset:
        return figures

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
