"""Time-amplifier part of the detector bench: transfer of pll_tadet over +-10 ns at every gain code."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402

PERIOD = 20e-9
FIRST_EDGE = 10e-9
EDGE = 100e-12
FB_HIGH = 4e-9
SOURCE_OHMS = 1e3
OUTPUT_LOAD = 5e-15
STEP = "5p"

# Keep the tight truncation tolerance and the 50 ps ceiling for the small skews. With the
# default tolerance single outputs scatter by tens of picoseconds, and a 100 ps ceiling
# moves a code's gain by about 1%. The large skews give only the sign, the large-signal
# slope and the reset time, which a 200 ps ceiling leaves within 0.1%, so they run in a
# deck of their own.
MAX_STEP = "50p"
LARGE_MAX_STEP = "200p"
EXTRA_OPTIONS = "trtol=1 klu"

# Three skews within +-50 ps give the gain, +-100 ps the linearity, and +-1 and +-10 ns
# the sign and the large-signal slope, at every code.
SMALL_SWEEP = [-100e-12, -50e-12, 0.0, 50e-12, 100e-12]
LARGE_SWEEP = [-10e-9, -1e-9, 1e-9, 10e-9]
SWEEP = sorted(SMALL_SWEEP + LARGE_SWEEP)
BYPASS_SWEEP = [-1e-9, -100e-12, 0.0, 100e-12, 1e-9]
POWER_CYCLES = 3
POWER_CODE = 3
CODES = range(8)

# Where no cycle's later edge comes more than 1 ns after the reference, a control changes
# 10 ns into the cycle before the first with its new value, after that cycle's reset and
# 9 ns before the next feedback edge. Elsewhere it changes 7 ns into a zero-skew spacer.
AHEAD_CHANGE = 10e-9
SPACER_CHANGE = 7e-9

GAIN_SPAN = 50e-12
LINEAR_SPAN = 100e-12


# stimulus plan

def plan():
    """One entry a reference cycle: (skew, code, ta_en, kind); the first cycle falls in reset.

    The spacer cycles are those of the large-skew deck, whose +10 ns cycle would otherwise
    meet the next code's -10 ns cycle.
    """
    return small_plan(), large_plan()


def small_plan():
    """Gain and linearity cycles of every code, then the bypass and power cycles."""
    cycles = [(None, 0, 1, "reset")]
    for code in CODES:
        cycles += [(skew, code, 1, "sweep") for skew in SMALL_SWEEP]
    cycles += [(skew, POWER_CODE, 0, "bypass") for skew in BYPASS_SWEEP]
    cycles += [(0.0, POWER_CODE, 1, "power")] * POWER_CYCLES
    return cycles


def large_plan():
    """Sign and large-signal cycles of every code, each code after a spacer."""
    cycles = [(None, 0, 1, "reset")]
    for code in CODES:
        cycles.append((0.0, code, 1, "spacer"))
        cycles += [(skew, code, 1, "sweep") for skew in LARGE_SWEEP]
    return cycles


def pwl(points):
    body = " ".join(f"{t:.9e} {v:.4g}" for t, v in points)
    return "pwl(" + body + ")"


def level_pwl(values, vdd, ahead=False):
    """A static control that changes where its value first differs.

    It changes 7 ns into that cycle, a spacer of zero skew that is done by then and
    ahead of the earliest feedback edge of the next cycle; or, ahead, 10 ns into the
    cycle before it.
    """
    points = [(0.0, values[0] * vdd)]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            if ahead:
                at = FIRST_EDGE + (index - 1) * PERIOD + AHEAD_CHANGE
            else:
                at = FIRST_EDGE + index * PERIOD + SPACER_CHANGE
            points += [(at, values[index - 1] * vdd), (at + EDGE, values[index] * vdd)]
    return pwl(points)


def fb_pwl(cycles, vdd):
    points = [(0.0, 0.0)]
    for index, (skew, _, _, _) in enumerate(cycles):
        if skew is None:
            continue
        mid = FIRST_EDGE + index * PERIOD + skew
        points += [(mid - EDGE / 2, 0.0), (mid + EDGE / 2, vdd),
                   (mid + FB_HIGH - EDGE / 2, vdd), (mid + FB_HIGH + EDGE / 2, 0.0)]
    return pwl(points)


def deck(cycles, vdd, data_file, max_step=MAX_STEP, ahead=False):
    stop = FIRST_EDGE + len(cycles) * PERIOD
    codes = [code for _, code, _, _ in cycles]
    enables = [enable for _, _, enable, _ in cycles]
    bits = [level_pwl([(code >> bit) & 1 for code in codes], vdd, ahead) for bit in range(3)]
    release = FIRST_EDGE + 0.5e-9
    lines = [
        "* pll_tadet transfer",
        pllmeas.prelude().rstrip(),
        ".options method=trap " + EXTRA_OPTIONS,
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* reference and feedback through the source impedance",
        f"vref refsrc 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.5e} {EDGE} {EDGE} "
        f"{PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})",
        f"vfb fbsrc 0 {fb_pwl(cycles, vdd)}",
        f"rref refsrc ref {SOURCE_OHMS}",
        f"rfb fbsrc fb {SOURCE_OHMS}",
        "",
        "* controls",
        f"ven ta_en 0 {level_pwl(enables, vdd, ahead)}",
        f"vg0 ta_gain0 0 {bits[0]}",
        f"vg1 ta_gain1 0 {bits[1]}",
        f"vg2 ta_gain2 0 {bits[2]}",
        f"vrst pfd_rst 0 pwl(0 {vdd} {release:.5e} {vdd} {release + EDGE:.5e} 0)",
        "",
        "xdut vdd vss ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet",
        "",
        "* pump switch gates",
        f"cup up 0 {OUTPUT_LOAD}",
        f"cupb upb 0 {OUTPUT_LOAD}",
        f"cdn dn 0 {OUTPUT_LOAD}",
        f"cdnb dnb 0 {OUTPUT_LOAD}",
        "",
        ".control",
        "set num_threads=1",
        "save v(up) v(dn) i(vdd)",
        f"tran {STEP} {stop:.5e} 0 {max_step}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} v(up) v(dn) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurements

def pulses(t, v, level):
    """Rise times and widths of the complete high pulses of v."""
    rises = pllmeas.crossings(t, v, level, "rise")
    falls = pllmeas.crossings(t, v, level, "fall")
    if falls.size and rises.size and falls[0] < rises[0]:
        falls = falls[1:]
    count = min(rises.size, falls.size)
    return rises[:count], falls[:count] - rises[:count], falls[:count]


def output_skews(t, up, dn, level, count):
    """Up width minus dn width, and the time both have ended, for each of count detector cycles.

    Pulses are paired by order. Both outputs of a cycle end on the same reset, so
    falling edges more than 1 ns apart mean a lost or extra pulse and fail the
    measurement.
    """
    _, up_width, up_fall = pulses(t, up, level)
    _, dn_width, dn_fall = pulses(t, dn, level)
    if up_width.size != count or dn_width.size != count:
        raise pllmeas.BenchError(
            f"expected {count} pulses on up and dn, found {up_width.size} and {dn_width.size}")
    apart = np.abs(up_fall - dn_fall)
    if np.any(apart > 1e-9):
        index = int(np.argmax(apart))
        raise pllmeas.BenchError(f"up and dn of cycle {index} end {apart[index] * 1e12:.0f} ps apart")
    return up_width - dn_width, np.maximum(up_fall, dn_fall)


def line_fit(skews, outputs, span):
    """Slope and intercept of the least-squares line through the points with |skew| <= span."""
    skews = np.asarray(skews, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    inside = np.abs(skews) <= span * (1 + 1e-9)
    if np.unique(skews[inside]).size < 3:
        raise pllmeas.BenchError(f"fewer than three skews within {span * 1e12:.0f} ps")
    slope, intercept = np.polyfit(skews[inside], outputs[inside], 1)
    if not slope > 0:
        raise pllmeas.BenchError(f"transfer slope {slope:.3g} is not positive")
    return float(slope), float(intercept)


def transfer_figures(skews, outputs):
    """Gain, offset, linearity, large-signal slope and sign errors of one transfer curve.

    Linearity is the largest departure from the +-50 ps line within +-100 ps, in
    percent of that line's output at 100 ps.
    """
    skews = np.asarray(skews, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if skews.shape != outputs.shape or skews.size == 0:
        raise pllmeas.BenchError("skews and outputs differ in length or are empty")
    gain, intercept = line_fit(skews, outputs, GAIN_SPAN)
    inside = np.abs(skews) <= LINEAR_SPAN * (1 + 1e-9)
    departure = np.abs(outputs[inside] - (gain * skews[inside] + intercept))
    beyond = np.abs(skews) > LINEAR_SPAN * (1 + 1e-9)
    if not np.any(beyond):
        raise pllmeas.BenchError("no skew beyond the linear range")
    nonzero = skews != 0
    return {
        "gain": gain,
        "offset": -intercept / gain,
        "lin_err_pct": 100 * float(np.max(departure)) / (gain * LINEAR_SPAN),
        "large_slope_min": float(np.min(outputs[beyond] / skews[beyond])),
        "sign_errors": int(np.sum(np.sign(outputs[nonzero]) != np.sign(skews[nonzero]))),
    }


def step_ratios(gains):
    """Ratios of each code's gain to the code below it."""
    gains = np.asarray(gains, dtype=float)
    if gains.size < 2:
        raise pllmeas.BenchError("step ratios need two codes at least")
    return gains[1:] / gains[:-1]


def average_power(t, current, vdd, t_from, t_to):
    """Mean power drawn from the supply source over a window (ngspice current flows into the source)."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= t_from) & (t <= t_to)
    if np.sum(inside) < 2 or t[inside][0] - t_from > PERIOD or t_to - t[inside][-1] > PERIOD:
        raise pllmeas.BenchError("no supply current over the power window")
    charge = np.trapezoid(current[inside], t[inside])
    return -charge * vdd / (t[inside][-1] - t[inside][0])


# bench

def run_transfer(workdir, cycles, name, max_step, ahead):
    """Run one sweep deck; the measured cycles, their output skews and the time both outputs end."""
    vdd = pllmeas.corner_vdd()
    data_file = f"{name}.txt"
    path = os.path.join(workdir, data_file)
    if os.path.exists(path):
        os.remove(path)
    pllmeas.run_deck(deck(cycles, vdd, data_file, max_step, ahead), name, workdir)
    data = pllmeas.read_table(path)
    for column in ("time", "v(up)", "v(dn)", "i(vdd)"):
        if column not in data:
            raise pllmeas.BenchError(f"{data_file} has no column {column}")
    measured = [(index, cycle) for index, cycle in enumerate(cycles) if cycle[0] is not None]
    skews_out, ends = output_skews(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, len(measured))
    return measured, skews_out, ends, data, vdd


def cycle_table(measured, skews_out, ends):
    """Kind, code, input skew, output skew and time past the later input edge of each cycle."""
    kinds = np.array([cycle[3] for _, cycle in measured])
    codes = np.array([cycle[1] for _, cycle in measured])
    skews_in = np.array([cycle[0] for _, cycle in measured])
    later_edges = np.array([FIRST_EDGE + index * PERIOD + max(cycle[0], 0.0) for index, cycle in measured])
    return kinds, codes, skews_in, np.asarray(skews_out), np.asarray(ends) - later_edges


def measure(workdir):
    small, large = plan()
    runs = [run_transfer(workdir, small, "detector_ta", MAX_STEP, True),
            run_transfer(workdir, large, "detector_ta_large", LARGE_MAX_STEP, False)]
    tables = [cycle_table(*run[:3]) for run in runs]
    kinds, codes, skews_in, skews_out, done = (np.concatenate(columns) for columns in zip(*tables))

    per_code = []
    for code in CODES:
        pick = (kinds == "sweep") & (codes == code)
        per_code.append(transfer_figures(skews_in[pick], skews_out[pick]))

    reset_done = float(np.max(done[kinds == "sweep"]))

    pick = kinds == "bypass"
    bypass_gain, _ = line_fit(skews_in[pick], skews_out[pick], LINEAR_SPAN)

    data, vdd = runs[0][3], runs[0][4]
    first = next(index for index, cycle in enumerate(small) if cycle[3] == "power")
    t_from = FIRST_EDGE + (first + 1) * PERIOD
    t_to = FIRST_EDGE + (first + POWER_CYCLES) * PERIOD
    power = average_power(data["time"], data["i(vdd)"], vdd, t_from, t_to)

    return summarize(per_code, reset_done, bypass_gain, power)


def summarize(per_code, reset_done, bypass_gain, power):
    """The bench figures from the transfer figures of each code, in code order."""
    if len(per_code) < 2:
        raise pllmeas.BenchError("the summary needs two codes at least")
    gains = [entry["gain"] for entry in per_code]
    steps = step_ratios(gains)
    figures = {f"ta_gain_code{code}": gain for code, gain in enumerate(gains)}
    figures.update({
        "ta_gain_min": min(gains),
        "ta_gain_max": max(gains),
        "ta_step_max": float(np.max(steps)),
        "ta_step_min": float(np.min(steps)),
        "ta_lin_err_pct": max(entry["lin_err_pct"] for entry in per_code),
        "ta_large_slope_min": min(entry["large_slope_min"] for entry in per_code),
        "ta_sign_errors": sum(entry["sign_errors"] for entry in per_code),
        "ta_offset_ps": 1e12 * pllmeas.worst([entry["offset"] for entry in per_code]),
        "ta_reset_ns": 1e9 * reset_done,
        "bypass_gain": bypass_gain,
        "power_mw": 1e3 * power,
    })
    return figures


def body():
    _, _, workdir = pllmeas.signoff_paths()
    for name, value in measure(workdir).items():
        pllmeas.emit(name, value)


if __name__ == "__main__":
    pllmeas.main(body)
