"""Closed loop at N = 16 in the two-run form, with the trim's codes at this corner."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector_ta  # noqa: E402
import model as model_bench  # noqa: E402
import pllmeas  # noqa: E402

RATIO = 16
REF_PERIOD = 20e-9
REF_EDGE = 100e-12
TARGET = RATIO / REF_PERIOD

# Trim rule of the logic, computed here from the tuning run until the model's --trim-only
# runs: K is the logic's reset default (GAIN_K_DEFAULT of pll_ctrl), A(code) its table, counts
# over 128 reference cycles.
TRIM_K = 380.0
COUNT_CYCLES = 128
PREFERRED_GAIN_CODES = range(2, 6)
GAIN_CODES = range(8)
PUMP_CODES = range(1, 16)

# The band search is emulated over bands 0 to 8, and fails where they miss 800 MHz at vmid.
BAND_CANDIDATES = range(9)

# tuning run of bias, regulator, ring and phase buffers; the ring's frequency lags a step of
# vctrl or band by about 5 ns (its bias node follows vreg), so each point settles 6 ns
TUNE_START = 15e-9
TUNE_SETTLE = 6e-9
TUNE_POINT = 12e-9

# tuning run of pll_top whose end state starts the check run
PRESET_KICK = 3e-9
PRESET_DIV_RELEASE = 5e-9
PRESET_HOLDS = ((18e-9, 29.5e-9), (34.5e-9, 46e-9), (51e-9, 62.5e-9))
PRESET_NUDGE = 0.02
PRESET_COUNT = 8
PRESET_STOP = PRESET_HOLDS[-1][1]

# Runs of pll_top step at most 12.5 ps, 100 steps a ring cycle. At 25 ps one step in three was
# rejected at the ring's edges, which cost 15% more iterations, and the feedback edge lay 10 ps
# later after 16 ns.
TOP_MAX_STEP = 12.5e-12

# check run
CHECK_CYCLES = 10
CHECK_LEAD = 12e-9
STEP = 50e-12
JUDGE_FLOOR = 10e-12
CHARGE_TOLERANCE = 0.2

# settling run
SETTLE_LOCK = 0.3e-6
SETTLE_AFTER_STEP = 2.0e-6
LAST_CYCLES = 10
FB_DELAY = 30e-12

# TA and pump runs
# TA and pump runs; A is fitted within +-50 ps, the wider skews give the model its large-signal TA
TA_SKEWS = (-200e-12, -100e-12, -50e-12, -25e-12, 0.0, 25e-12, 50e-12, 100e-12, 200e-12)
TA_GAIN_SPAN = 50e-12
FILTER_MID_HZ = 1e6
MODEL = os.path.join("build", "model", "pllmodel")
MODEL_TUNE_POINTS = 5


class Timer:
    """CPU-seconds of the ngspice runs of this bench, by run."""

    def __init__(self):
        self.runs = {}

    def run(self, text, name, workdir, stops=0):
        start = os.times()
        log = run_stopped(text, name, workdir, stops) if stops else pllmeas.run_deck(text, name, workdir)
        end = os.times()
        self.runs[name] = (end.children_user + end.children_system
                           - start.children_user - start.children_system)
        return log

    def total(self):
        return sum(self.runs.values())


def run_stopped(text, name, workdir, stops):
    """Run a deck whose transient pauses at stops conditions, checking the log as run_deck does.

    Each pause prints an interruption line, which is dropped only after its own stop condition.
    """
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=3600)
    with open(os.path.join(workdir, name + ".log"), "w") as handle:
        handle.write(done.stdout)
    kept = []
    met = 0
    pending = False
    for line in done.stdout.splitlines():
        low = line.strip().lower()
        if "condition met: stop" in low:
            met += 1
            pending = True
            continue
        if pending and (low.endswith("simulation interrupted") or low.startswith("doanalyses:")):
            if low.endswith("simulation interrupted"):
                pending = False
            continue
        kept.append(line)
    if met != stops:
        raise pllmeas.BenchError(f"{name}: {met} of {stops} stop conditions met")
    pllmeas.check_log("\n".join(kept), name, done.returncode)
    return done.stdout


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def drive(name, level, vdd):
    return f"v{name} {name}_src 0 {level * vdd:.4g}\nr{name} {name}_src {name} 1k"


def pwl_drive(name, points, vdd):
    body = " ".join(f"{t:.6e} {level * vdd:.4g}" for t, level in points)
    return f"v{name} {name}_src 0 pwl({body})\nr{name} {name}_src {name} 1k"


def falling(at):
    return [(0.0, 1), (at, 1), (at + REF_EDGE, 0)]


def reference_pwl(vdd, edges, stop, high_first=False):
    """50 MHz reference with 100 ps edges rising at each time in edges, low before the first.

    With high_first it starts high and falls half a period before the first rising edge.
    """
    points = [(0.0, 0.0)]
    if high_first:
        fall = edges[0] - REF_PERIOD / 2
        points = [(0.0, vdd), (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    for edge in edges:
        fall = edge + REF_PERIOD / 2
        points += [(edge - REF_EDGE / 2, 0.0), (edge + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    if stop > points[-1][0]:
        points.append((stop, 0.0))
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


def transient(step, stop, max_step):
    return f".tran {step:.3e} {stop:.6e} 0 {max_step:.3e}"


def control(table, vectors, analysis="run"):
    return f""".control
set num_threads=1
{analysis}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {table} {vectors}
.endc
.end
"""


# ring tuning: every candidate band at vlo, vmid and vhi

def tune_plan():
    """(band, tap, start, stop) of each tuning point, the taps up and down in turn."""
    plan = []
    at = TUNE_START
    for index, band in enumerate(BAND_CANDIDATES):
        taps = ("vlo", "vmid", "vhi") if index % 2 == 0 else ("vhi", "vmid", "vlo")
        for tap in taps:
            plan.append((band, tap, at, at + TUNE_POINT))
            at += TUNE_POINT
    return plan


def tune_deck(vdd, table):
    plan = tune_plan()
    stop = plan[-1][3]
    band_lines = []
    for bit in range(5):
        points = [(0.0, (plan[0][0] >> bit) & 1)]
        for previous, entry in zip(plan, plan[1:]):
            old, new = (previous[0] >> bit) & 1, (entry[0] >> bit) & 1
            if old != new:
                points += [(entry[2], old), (entry[2] + REF_EDGE, new)]
        band_lines.append(pwl_drive(f"band{bit}", points, vdd))
    selects = []
    for tap in ("vlo", "vmid", "vhi"):
        points = [(0.0, 1 if plan[0][1] == tap else 0)]
        for previous, entry in zip(plan, plan[1:]):
            old, new = int(previous[1] == tap), int(entry[1] == tap)
            if old != new:
                points += [(entry[2], old), (entry[2] + REF_EDGE, new)]
        body = " ".join(f"{t:.6e} {level}" for t, level in points)
        selects.append(f"vs_{tap} s_{tap} 0 pwl({body})")
    text = f"""* ring tuning at the ladder taps, every candidate band
{pllmeas.prelude()}
.options method=trap klu
vsup vdd 0 {vdd:.4g}
{drive("pd", 0, vdd)}
{drive("ldo_en", 1, vdd)}
{pwl_drive("kick", falling(PRESET_KICK), vdd)}
{chr(10).join(band_lines)}

* vctrl follows the selected ladder tap, as the preset buffer holds it in calibration
{chr(10).join(selects)}
bvctrl vctrl_src 0 v = v(s_vlo)*v(vlo) + v(s_vmid)*v(vmid) + v(s_vhi)*v(vhi)
rvctrl vctrl_src vctrl 10

xbias vdd 0 pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
xldo vdd 0 ldo_en vref ib_ldo vreg pll_ldo
vring vreg vreg_ring 0
xvco vdd vreg_ring 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
* divider input, estimated
cdiv divtap 0 4f
cib_cp ib_cp 0 1f
cib_lpf ib_lpf 0 1f
{transient(5e-12, stop, 20e-12)}
.save v(clk_q0) v(vlo) v(vmid) v(vhi) i(vring)
"""
    return text + control(table, "v(clk_q0) v(vlo) v(vmid) v(vhi) i(vring)")


def tune_figures(data, vdd):
    """Ladder taps, and the ring frequency and mean vreg current at each band and tap."""
    t = data["time"]
    edges = pllmeas.crossings(t, data["v(clk_q0)"], vdd / 2, "rise")
    taps = {tap: float(np.interp(t[-1], t, data[f"v({tap})"])) for tap in ("vlo", "vmid", "vhi")}
    table = {}
    currents = {}
    for band, tap, start, stop in tune_plan():
        table.setdefault(band, {})[tap] = pllmeas.frequency(edges, start + TUNE_SETTLE, stop)
        currents.setdefault(band, {})[tap] = mean_between(t, data["i(vring)"], start + TUNE_SETTLE, stop)
    return taps, table, currents


def mean_between(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise pllmeas.BenchError(f"fewer than two points from {start:.3e} to {stop:.3e} s")
    return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def ring_current_at(taps, currents, vctrl):
    """The ring's mean vreg current at vctrl, linear between the taps it lies between."""
    volts = [taps[tap] for tap in ("vlo", "vmid", "vhi")]
    amps = [currents[tap] for tap in ("vlo", "vmid", "vhi")]
    if not volts[0] <= vctrl <= volts[2]:
        raise pllmeas.BenchError(f"vctrl {vctrl:.3f} V lies outside the taps")
    amps_at = float(np.interp(vctrl, volts, amps))
    if not amps_at > 0:
        raise pllmeas.BenchError(f"ring current {amps_at:.3g} A is not positive")
    return amps_at


# regulator and bias operating point with the ring as its mean current, loaded into the
# pll_top tuning run so that the regulator starts settled

SETTLED_BLOCKS = ("xbias.", "xldo.", "xcp.", "xlpf.")
SETTLED_NETS = ("vreg", "vref", "ib_ldo", "ib_cp", "ib_lpf", "vlo", "vmid", "vhi")


def regulator_deck(vdd, ring_amps, vctrl):
    return f"""* bias, regulator, pump and filter at the lock point, ring as its mean current
{pllmeas.prelude()}
vsup vdd 0 {vdd:.4g}
{drive("pd", 0, vdd)}
{drive("ldo_en", 1, vdd)}
vup up 0 0
vupb upb 0 {vdd:.4g}
vdn dn 0 0
vdnb dnb 0 {vdd:.4g}
vicp icp0 0 0
vpre pre_en 0 0
vsel0 pre_sel0 0 {vdd:.4g}
vsel1 pre_sel1 0 0
xbias vdd 0 pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
xldo vdd 0 ldo_en vref ib_ldo vreg pll_ldo
iring vreg 0 dc {ring_amps:.6e}
xcp vdd 0 up upb dn dnb icp0 icp0 icp0 icp0 ib_cp vctrl pll_cp
xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
vhold vctrl 0 dc {vctrl:.6f}
.control
set num_threads=1
op
print all
.endc
.end
"""


def regulator_ic(log):
    """.ic lines for pll_top from the operating point's node voltages, C1 left out."""
    lines = []
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        if "#" in name or not (name.startswith(SETTLED_BLOCKS) or name in SETTLED_NETS):
            continue
        if name == "xlpf.c1n":
            continue
        try:
            value = float(parts[1])
        except ValueError as error:
            raise pllmeas.BenchError(f"regulator operating point: {line.strip()}") from error
        lines.append(f".ic v(xtop.{name})={value:.6f}")
    names = {line[len(".ic v(xtop."):line.index(")")] for line in lines}
    missing = [name for name in ("vreg", "vref", "ib_ldo") if name not in names]
    if missing or not any(name.startswith("xldo.") for name in names):
        raise pllmeas.BenchError(f"regulator operating point lacks {missing or 'the regulator nodes'}")
    return "\n".join(lines) + "\n"


# trim rule

def band_search(vmid_frequency, target):
    """Band the logic keeps: of the two bands around the target at vmid, the nearer.

    Frequency falls as the code rises. An end band is kept when the target lies beyond it.
    """
    bands = sorted(vmid_frequency)
    if not bands:
        raise pllmeas.BenchError("band search has no bands")
    frequencies = [vmid_frequency[band] for band in bands]
    if any(b >= a for a, b in zip(frequencies, frequencies[1:])):
        raise pllmeas.BenchError("ring frequency does not fall as the band code rises")
    if frequencies[0] < target and bands[0] != 0:
        raise pllmeas.BenchError(f"band {bands[0]} is already slower than the target at vmid")
    if frequencies[-1] > target and bands[-1] != 31:
        raise pllmeas.BenchError(f"band {bands[-1]} is still faster than the target at vmid")
    best = min(bands, key=lambda band: abs(vmid_frequency[band] - target))
    return best


def local_gain(taps, frequencies, target):
    """Counts at the taps, the vctrl of lock and the gain there, from a parabola through the three.

    Gain is in counts per (vhi - vmid). The taps must be near equally spaced, as the ladder makes
    them, and the count must rise with vctrl.
    """
    volts = np.array([taps["vlo"], taps["vmid"], taps["vhi"]])
    counts = np.array([frequencies[tap] for tap in ("vlo", "vmid", "vhi")]) * COUNT_CYCLES * REF_PERIOD
    if not (volts[0] < volts[1] < volts[2]) or not (counts[0] < counts[1] < counts[2]):
        raise pllmeas.BenchError("taps or counts out of order")
    span = volts[2] - volts[1]
    x = (volts - volts[1]) / span
    curve = np.polyfit(x, counts, 2)
    goal = target * COUNT_CYCLES * REF_PERIOD
    roots = np.roots(curve - np.array([0.0, 0.0, goal]))
    roots = roots[np.isreal(roots)].real
    slopes = np.polyval(np.polyder(curve), roots)
    roots = roots[slopes > 0]
    if roots.size == 0:
        raise pllmeas.BenchError("the count parabola never reaches the target on a rising part")
    lock = roots[np.argmin(np.abs(roots))]
    return {"counts": counts, "x_lock": float(lock), "vctrl_lock": float(volts[1] + lock * span),
            "gain_counts": float(np.polyval(np.polyder(curve), lock)), "span_v": span}


def ta_gain_contract(code):
    return 3.0 * 1.213 ** code


def trim_codes(gain_counts, ratio=RATIO, k=TRIM_K):
    """TA gain code and pump code whose A*icp*s is nearest K*N.

    Codes 2 to 5 (A from 4 to 8) are tried first; the others only when no pump code brings
    those within 10% of the goal.
    """
    if not gain_counts > 0:
        raise pllmeas.BenchError(f"ring gain {gain_counts} counts is not positive")
    goal = k * ratio

    def best(codes):
        pairs = [(abs(ta_gain_contract(g) * c * gain_counts - goal) / goal, g, c)
                 for g in codes for c in PUMP_CODES]
        return min(pairs)

    error, gain_code, pump_code = best(PREFERRED_GAIN_CODES)
    if error > 0.1:
        error, gain_code, pump_code = best(GAIN_CODES)
    return gain_code, pump_code, error


# pll_top tuning run at the trimmed band, whose end state starts the check run

def top_lines(vdd, band, gain_code, pump_code, sources):
    levels = {"pd": 0, "ldo_en": 1, "ta_en": 1, "pre_en": 0, "pre_sel0": 1, "pre_sel1": 0,
              "cnt_en": 0, "cnt_clr": 1}
    levels.update({f"band{i}": b for i, b in enumerate(bits(band, 5))})
    levels.update({f"ta_gain{i}": b for i, b in enumerate(bits(gain_code, 3))})
    levels.update({f"icp{i}": b for i, b in enumerate(bits(pump_code, 4))})
    levels.update({f"n{i}": b for i, b in enumerate(bits(RATIO, 5))})
    for name in sources:
        levels.pop(name, None)
    lines = [drive(name, level, vdd) for name, level in levels.items()]
    lines += [pwl_drive(name, points, vdd) for name, points in sources.items()]
    return "\n".join(lines) + f"""
xtop vdd 0 ref_clk pd ldo_en kick band0 band1 band2 band3 band4
+ ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst icp0 icp1 icp2 icp3
+ pre_en pre_sel0 pre_sel1 n0 n1 n2 n3 n4 div_rst cnt_en cnt_clr
+ clk_q0 clk_q90 clk_q180 clk_q270 cnt_ck cnt_lsb0 cnt_lsb1 cnt_lsb2 vctrl pll_top
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
cck cnt_ck 0 2f
cl0 cnt_lsb0 0 2f
cl1 cnt_lsb1 0 2f
cl2 cnt_lsb2 0 2f"""


def preset_deck(vdd, table, snapshot, codes, vctrl, settled=""):
    band, gain_code, pump_code = codes
    sources = {"kick": falling(PRESET_KICK), "div_rst": falling(PRESET_DIV_RELEASE),
               "pfd_rst": [(0.0, 1)]}
    level = vdd / 2
    text = f"""* pll_top at the preset vctrl, detector held in reset
{pllmeas.prelude(["spice/pll_top.spice"])}
.options method=trap klu
vsup vdd 0 {vdd:.4g}
* reference high, as the check run that starts from this state begins
vref ref_clk_src 0 {vdd:.4g}
rref ref_clk_src ref_clk 100
{top_lines(vdd, band, gain_code, pump_code, sources)}

* vctrl held by the bench while the regulator and ring settle
vhold vctrl_hold 0 dc {vctrl:.6f}
rhold vctrl_hold vctrl 10
.ic v(xtop.xlpf.c1n)={vctrl:.6f}
{settled}
.save v(clk_q0) v(xtop.fb) v(xtop.vreg) v(vctrl)
"""
    # Hold vctrl at the estimate, then 20 mV above, then at the secant's lock voltage. wrnodev
    # writes every node voltage as .ic lines, but only while a run is stopped, and it takes a
    # name in the run folder because ngspice lowers the case of the line.
    (a_from, a_to), (b_from, b_to), _ = PRESET_HOLDS
    analysis = f"""stop when time = {a_to:.6e}
stop when time = {b_to:.6e}
stop when time = {PRESET_STOP:.6e}
tran 5e-12 {PRESET_STOP + 0.2e-9:.6e} 0 {TOP_MAX_STEP:.3e}
meas tran first_a when v(clk_q0)={level:.4f} rise=1 from={a_from:.6e}
meas tran last_a when v(clk_q0)={level:.4f} rise={PRESET_COUNT + 1} from={a_from:.6e}
alter vhold dc = {vctrl + PRESET_NUDGE:.6f}
resume
meas tran first_b when v(clk_q0)={level:.4f} rise=1 from={b_from:.6e}
meas tran last_b when v(clk_q0)={level:.4f} rise={PRESET_COUNT + 1} from={b_from:.6e}
let held_a = {PRESET_COUNT} / (last_a - first_a)
let held_b = {PRESET_COUNT} / (last_b - first_b)
let moved = {vctrl + PRESET_NUDGE:.6f} + ({TARGET:.6e} - held_b) * {PRESET_NUDGE:.6f} / (held_b - held_a)
alter vhold dc = moved
resume
wrnodev {os.path.basename(snapshot)}
resume"""
    return text + control(table, "v(clk_q0) v(xtop.fb) v(xtop.vreg) v(vctrl)", analysis)


def preset_figures(data, vdd):
    """vctrl and ring frequency at each hold, the drift over the last, and the last feedback edge."""
    t = data["time"]
    keep = t <= PRESET_STOP
    t = t[keep]
    q0 = pllmeas.crossings(t, data["v(clk_q0)"][keep], vdd / 2, "rise")
    fb = pllmeas.crossings(t, data["v(xtop.fb)"][keep], vdd / 2, "rise")
    vctrl = data["v(vctrl)"][keep]
    holds = [(float(np.interp(stop - 1e-9, t, vctrl)), pllmeas.frequency(q0, start, stop))
             for start, stop in PRESET_HOLDS]
    start, stop = PRESET_HOLDS[-1]
    middle = 0.5 * (start + stop)
    early = pllmeas.frequency(q0, start, middle)
    late = pllmeas.frequency(q0, middle, stop)
    fb = fb[fb > PRESET_DIV_RELEASE]
    if fb.size < 2:
        raise pllmeas.BenchError("no feedback edges in the pll_top tuning run")
    return {"holds": holds, "drift_ppm": 1e6 * (late - early) / holds[-1][1], "fb_last": float(fb[-1])}


def secant_lock(holds, target=TARGET):
    """vctrl for the target from the last hold, on the gain of the first two, and that gain."""
    (v_a, f_a), (v_b, f_b), (v_c, f_c) = holds
    if abs(v_b - v_a) < 1e-3 or not (f_b - f_a) / (v_b - v_a) > 0:
        raise pllmeas.BenchError(f"pll_top holds {1e3 * (v_b - v_a):.2f} mV and "
                                 f"{(f_b - f_a) / 1e6:.3f} MHz apart give no rising gain")
    gain = (f_b - f_a) / (v_b - v_a)
    return v_c + (target - f_c) / gain, gain


def load_snapshot(path, overrides):
    """.ic lines of a wrnodev file, with the nodes in overrides set to their values."""
    if not os.path.isfile(path):
        raise pllmeas.BenchError(f"missing operating point {path}")
    lines = []
    seen = set()
    with open(path) as handle:
        for line in handle:
            if not line.startswith(".ic v("):
                continue
            node = line[6:line.index(")")]
            if node in ("vctrl_hold",):
                continue
            seen.add(node)
            if node in overrides:
                line = f".ic v({node}) = {overrides[node]:.6f}\n"
            lines.append(line)
    missing = set(overrides) - seen
    if missing or len(lines) < 100:
        raise pllmeas.BenchError(f"operating point {path} lacks {sorted(missing) or 'most nodes'}")
    return "".join(lines)


# check run: ten reference cycles of the whole transistor loop from the loaded operating point

def check_timing(fb_last, stop_time, f_hold, f_lock, lead):
    """First feedback edge at least lead into the check run, with the edges after it.

    The ring's phase carries over from the tuning run, so the cycles left to the next feedback
    edge are counted at the hold frequency and run at the lock frequency.
    """
    if not (f_hold > 0 and f_lock > 0):
        raise pllmeas.BenchError("frequencies must be positive")
    period = RATIO / f_lock
    left = fb_last + RATIO / f_hold - stop_time
    while left <= 0:
        left += RATIO / f_hold
    first = left * f_hold / f_lock
    while first < lead:
        first += period
    return first, period


def check_deck(vdd, table, snapshot, codes, fb_first, period, stop, cycles=CHECK_CYCLES):
    band, gain_code, pump_code = codes

    # the detector leaves reset just after a falling reference edge, as the logic releases it
    reference = [fb_first - STEP + k * period for k in range(cycles + 1)]
    release = reference[0] - REF_PERIOD / 2 + 1e-9
    sources = {"kick": [(0.0, 0)], "div_rst": [(0.0, 0)], "pfd_rst": falling(release)}
    text = f"""* strobe PLL, whole transistor loop from the settled operating point
{pllmeas.prelude(["spice/pll_top.spice"])}
.options method=trap klu
vsup vdd 0 {vdd:.4g}
vref ref_clk_src 0 pwl({reference_pwl(vdd, reference, stop, high_first=True)})
rref ref_clk_src ref_clk 100
{top_lines(vdd, band, gain_code, pump_code, sources)}
{snapshot}
{transient(5e-12, stop, TOP_MAX_STEP)}
.save v(ref_clk) v(xtop.fb) v(vctrl) v(xtop.xlpf.c1n) v(clk_q0) i(vsup)
"""
    return text + control(table, "v(ref_clk) v(xtop.fb) v(vctrl) v(xtop.xlpf.c1n) v(clk_q0) i(vsup)")


def cycle_charges(t, charge, ref_edges):
    """Filter charge gained from a quarter period before each reference edge to the next's."""
    before = np.interp(ref_edges - REF_PERIOD / 4, t, charge)
    after = np.interp(ref_edges + 3 * REF_PERIOD / 4, t, charge)
    return after - before


def judge_charges(errors, charges, gain_charge, static_error, floor=JUDGE_FLOOR):
    """Worst charge error in percent of A*Icp*(error - static error), over the judged cycles.

    A cycle is judged where its error lies more than floor from the static error. A charge of
    the wrong sign counts as an error of at least 100%.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.shape != charges.shape:
        raise pllmeas.BenchError("charge check needs one charge for each error")
    if not gain_charge > 0:
        raise pllmeas.BenchError("A*Icp must be positive")
    offsets = errors - static_error
    judged = np.abs(offsets) > floor
    if not np.any(judged):
        raise pllmeas.BenchError("no cycle of the check run has an error to judge")
    expected = gain_charge * offsets[judged]
    ratio = charges[judged] / expected
    worst = float(np.max(np.abs(ratio - 1)))
    return 100 * worst, int(np.count_nonzero(judged)), int(np.count_nonzero(ratio <= 0))


def check_figures(data, vdd, capacitance, gain_charge, static_error):
    """Ring count, filter charge against A*Icp*dt, error trend and power over ten cycles."""
    t = data["time"]
    ref = pllmeas.crossings(t, data["v(ref_clk)"], vdd / 2, "rise")
    fb = pllmeas.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    q0 = pllmeas.crossings(t, data["v(clk_q0)"], vdd / 2, "rise")
    if ref.size < CHECK_CYCLES or fb.size < CHECK_CYCLES + 1:
        raise pllmeas.BenchError(f"{ref.size} reference and {fb.size} feedback edges in the check run")
    ref = ref[:CHECK_CYCLES]
    errors = pllmeas.nearest_errors(ref, fb)
    if np.any(np.abs(errors) >= REF_PERIOD / 4):
        raise pllmeas.BenchError("feedback lost the reference in the check run")
    fb = fb[fb > ref[0] - REF_PERIOD / 2][:CHECK_CYCLES + 1]
    counts = [np.count_nonzero((q0 > fb[k]) & (q0 <= fb[k + 1])) for k in range(fb.size - 1)]

    charge = capacitance["c1"] * data["v(xtop.xlpf.c1n)"] + capacitance["c2"] * data["v(vctrl)"]
    charges = cycle_charges(t, charge, ref)
    charge_error, judged, wrong = judge_charges(errors, charges, gain_charge, static_error)
    shrinks = abs(errors[-1] - static_error) < 0.5 * abs(errors[0] - static_error)

    window = (t >= fb[0]) & (t <= fb[-1])
    supply = -np.trapezoid(data["i(vsup)"][window], t[window]) / (t[window][-1] - t[window][0])
    return {
        "count_error": float(max(abs(c - RATIO) for c in counts)),
        "charge_error_pct": charge_error,
        "correction_cycles": float(judged),
        "correction_wrong": float(wrong),
        "correction_sign_ok": float(wrong == 0 and charge_error <= 100 * CHARGE_TOLERANCE and shrinks),
        "check_error_first_ps": errors[0] * 1e12,
        "check_error_last_ps": errors[-1] * 1e12,
        **{f"check_error_{k + 1}_ps": error * 1e12 for k, error in enumerate(errors)},
        **{f"check_charge_{k + 1}_fc": charge * 1e15 for k, charge in enumerate(charges)},
        "power_mw": supply * vdd * 1e3,
    }


# TA gain, pump current and filter capacitance at this corner

def ta_gain(workdir, timer, gain_code):
    """A within +-50 ps, and the TA keys of the model's parameter file, at the trimmed code."""
    vdd = pllmeas.corner_vdd()
    cycles = [(None, gain_code, 1, "reset"), (0.0, gain_code, 1, "spacer")]
    cycles += [(skew, gain_code, 1, "sweep") for skew in TA_SKEWS]
    timer.run(detector_ta.deck(cycles, vdd, "ta.txt"), "ta", workdir)
    data = pllmeas.read_table(os.path.join(workdir, "ta.txt"))
    t, up, dn = data["time"], data["v(up)"], data["v(dn)"]
    skews, _ = detector_ta.output_skews(t, up, dn, vdd / 2, len(cycles) - 1)
    slope, _ = detector_ta.line_fit(TA_SKEWS, skews[1:], TA_GAIN_SPAN)
    transfer = ta_transfer(TA_SKEWS, skews[1:])
    zero = 1 + TA_SKEWS.index(0.0)
    transfer["pfd_reset_s"] = reset_overlap(t, up, dn, vdd / 2, zero)
    return slope, transfer


def ta_transfer(skews, outputs):
    """ta_offset_s, ta_linear_s and ta_large_slope of one TA code, by the model bench's rules."""
    sweep = {float(skew): float(value) for skew, value in zip(skews, outputs) if skew != 0}
    try:
        gain, offset = model_bench.ta_line(sweep, 0)
        linear = model_bench.ta_linear_half_width(sweep, gain, offset)
    except model_bench.BenchError as error:
        raise pllmeas.BenchError(f"TA transfer: {error}") from error
    # A sweep linear to its ends gives its largest skew as the range, and the ratio there as the
    # large-signal slope.
    slopes = [value / skew for skew, value in sweep.items() if abs(skew) >= linear * (1 - 1e-9)]
    if not slopes:
        raise pllmeas.BenchError("TA sweep has no skew beyond the linear range")
    if min(slopes) <= 0:
        raise pllmeas.BenchError("TA output has the wrong sign beyond the linear range")
    return {"ta_offset_s": offset, "ta_linear_s": linear, "ta_large_slope": min(slopes)}


def reset_overlap(t, up, dn, level, index):
    """Time up and dn are both high in detector cycle index (counted from the first pulse)."""
    up_rise, _, up_fall = detector_ta.pulses(t, up, level)
    dn_rise, _, dn_fall = detector_ta.pulses(t, dn, level)
    if min(up_rise.size, dn_rise.size) <= index:
        raise pllmeas.BenchError(f"no detector cycle {index} for the reset overlap")
    overlap = min(up_fall[index], dn_fall[index]) - max(up_rise[index], dn_rise[index])
    if not overlap > 0:
        raise pllmeas.BenchError(f"up and dn do not overlap in detector cycle {index}")
    return float(overlap)


def pump_deck(vdd, pump_code, vctrl):
    levels = {f"icp{i}": b for i, b in enumerate(bits(pump_code, 4))}
    levels.update({"pre_en": 0, "pre_sel0": 1, "pre_sel1": 0})
    lines = "\n".join(drive(name, level, vdd) for name, level in levels.items())
    return f"""* pump current at the trimmed code, filter capacitance
{pllmeas.prelude()}
vsup vdd 0 {vdd:.4g}
vup up 0 0
vupb upb 0 {vdd:.4g}
vdn dn 0 0
vdnb dnb 0 {vdd:.4g}
{lines}
xbias vdd 0 0 ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
cib_ldo ib_ldo 0 1f
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp pump pll_cp
vpump pump 0 {vctrl:.6f}
xlpf vdd 0 filter pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
vfilter filter 0 dc {vctrl:.6f} ac 1
.control
set num_threads=1
alter vup dc={vdd:.4g}
alter vupb dc=0
op
let up_a = i(vpump)
print up_a
alter vup dc=0
alter vupb dc={vdd:.4g}
alter vdn dc={vdd:.4g}
alter vdnb dc=0
op
let dn_a = -i(vpump)
print dn_a
ac lin 1 10e3 10e3
let total_f = -imag(i(vfilter)) / (2 * pi * 10e3)
print total_f
ac lin 1 2e9 2e9
let fast_f = -imag(i(vfilter)) / (2 * pi * 2e9)
print fast_f
ac lin 1 {FILTER_MID_HZ:g} {FILTER_MID_HZ:g}
let mid_re = -real(i(vfilter))
let mid_im = -imag(i(vfilter))
print mid_re
print mid_im
.endc
.end
"""


PUMP_FIGURES = ("up_a", "dn_a", "total_f", "fast_f", "mid_re", "mid_im")


def pump_figures(log):
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in PUMP_FIGURES:
            values[parts[0].strip()] = float(parts[1])
    missing = set(PUMP_FIGURES) - set(values)
    if missing:
        raise pllmeas.BenchError(f"pump run printed no {sorted(missing)}")
    if min(values.values()) <= 0:
        raise pllmeas.BenchError(f"pump run gave a value that is not positive: {values}")
    return values


def filter_values(pump):
    """C1, C2 and R from the filter's admittance at 10 kHz, 2 GHz and FILTER_MID_HZ.

    At the middle frequency the admittance less C2's is that of R in series with C1.
    """
    c2 = pump["fast_f"]
    c1 = pump["total_f"] - c2
    if not c1 > 0:
        raise pllmeas.BenchError("filter C1 is not positive")
    omega = 2 * np.pi * FILTER_MID_HZ
    series = 1 / complex(pump["mid_re"], pump["mid_im"] - omega * c2)
    if not series.real > 0:
        raise pllmeas.BenchError("filter resistance is not positive")
    return {"c1": c1, "c2": c2, "r": series.real}


# settling run: fitted oscillator and divider around transistor bias, detector, pump and filter

def oscillator_line(vctrl_lock, gain, span=0.3):
    """Fitted oscillator: the pll_top secant around the vctrl of lock, as control points."""
    grid = np.array([vctrl_lock - span, vctrl_lock + span])
    freq = TARGET + gain * (grid - vctrl_lock)
    if freq[0] <= 0:
        raise pllmeas.BenchError("fitted oscillator reaches zero frequency")
    return grid, freq


def settle_deck(vdd, table, curve, codes, vctrl, reference, stop):
    _, gain_code, pump_code = codes
    grid, freq = curve
    static = {"pd": 0, "ta_en": 1, "pre_en": 0, "pre_sel0": 1, "pre_sel1": 0}
    static.update({f"ta_gain{i}": b for i, b in enumerate(bits(gain_code, 3))})
    static.update({f"icp{i}": b for i, b in enumerate(bits(pump_code, 4))})
    sources = "\n".join(drive(name, level, vdd) for name, level in static.items())
    release = reference[0] + 1e-9
    text = f"""* strobe PLL settling, fitted oscillator and divider
{pllmeas.prelude()}
.options method=trap klu
vsup vdd 0 {vdd:.4g}
vref ref_clk_src 0 pwl({reference_pwl(vdd, reference, stop)})
rref ref_clk_src ref_clk 100
{sources}
{pwl_drive("pfd_rst", falling(release), vdd)}

* fitted oscillator and divider as one oscillator at the feedback rate
* XSPICE's d_osc moves its edges by 0 to 1.9 times its static gain for the same vctrl pulse,
* depending on where in the cycle the pulse falls, so the oscillator is the analog square
* model, which integrates its phase at every time point and puts breakpoints on its edges.
afb vctrl fb_drive fitted_divided
.model fitted_divided square(cntl_array=[{" ".join(f"{v:.4f}" for v in grid)}]
+ freq_array=[{" ".join(f"{f / RATIO:.6e}" for f in freq)}]
+ out_low=0 out_high={vdd:.4g} duty_cycle={1 / RATIO:.6f} rise_time=60e-12 fall_time=60e-12)
rfb fb_drive fb 100

xbias vdd 0 pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
xtadet vdd 0 ref_clk fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl pll_cp
xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
cib_ldo ib_ldo 0 1f
* ring input, estimated
cvco vctrl 0 20f

.ic v(vctrl)={vctrl:.6f} v(xlpf.c1n)={vctrl:.6f}
{transient(10e-12, stop, 200e-12)}
.save v(ref_clk) v(fb)
"""
    return text + control(table, "v(ref_clk) v(fb)")


def settle_first_edge(curve, vctrl):
    """First feedback edge of the fitted divider at vctrl, 10 ns into the run or later.

    The square model starts at phase zero and begins its rise when the phase reaches one less
    the duty cycle; its 60 ps ramp puts the crossing FB_DELAY later.
    """
    grid, freq = curve
    period = RATIO / float(np.interp(vctrl, grid, freq))
    first = (1 - 1 / RATIO) * period + FB_DELAY
    while first < 10e-9:
        first += period
    return first


def settle_reference(fb_first, step_at):
    """Reference edges on the feedback edges, moved STEP earlier from the edge at step_at on."""
    edges = []
    k = 0
    while True:
        edge = fb_first + k * REF_PERIOD
        if edge > step_at + SETTLE_AFTER_STEP + REF_PERIOD:
            break
        edges.append(edge - (STEP if edge > step_at - REF_PERIOD / 2 else 0.0))
        k += 1
    return edges


def settle_figures(data, vdd, step_at):
    """Phase error after the step at each reference edge, less its final value, and the lock figures.

    settle_drift_ps, the mean error of the last ten cycles less that of the ten before, tells
    whether the run has settled; the loop_settled row holds it within 0.5 ps.
    """
    t = data["time"]
    ref = pllmeas.crossings(t, data["v(ref_clk)"], vdd / 2, "rise")
    fb = pllmeas.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref = ref[ref < t[-1] - REF_PERIOD / 2]
    errors = pllmeas.nearest_errors(ref, fb)
    before = ref < step_at - REF_PERIOD / 2
    after = ~before
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 3 * LAST_CYCLES:
        raise pllmeas.BenchError("settling run too short around the step")
    last = errors[-LAST_CYCLES:]
    final = float(np.mean(last))
    drift = final - np.mean(errors[-2 * LAST_CYCLES:-LAST_CYCLES])
    return {
        "lock_error_ps": float(np.max(np.abs(last))) * 1e12,
        "spe_ps": abs(final) * 1e12,
        "spe_signed_ps": final * 1e12,
        "settle_drift_ps": float(drift) * 1e12,
        "pre_step_error_ps": float(errors[before][-1]) * 1e12,
    }, np.column_stack((ref[after] - ref[after][0], errors[after] - final))


def step_mismatch(transistor, model, step=STEP):
    """Largest difference of two phase-error trajectories after the step, in percent of the step.

    Both are (time after the step, error) rows; the model's is read at the transistor loop's
    reference edges.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 2 or model.ndim != 2 or transistor.shape[0] < 2 or model.shape[0] < 2:
        raise pllmeas.BenchError("step comparison needs two trajectories of two points or more")
    if np.any(np.diff(model[:, 0]) <= 0):
        raise pllmeas.BenchError("model trajectory out of order")
    inside = transistor[:, 0] <= model[-1, 0]
    if np.count_nonzero(inside) < 2:
        raise pllmeas.BenchError("the model trajectory ends before the transistor one starts")
    reading = np.interp(transistor[inside, 0], model[:, 0], model[:, 1])
    return 100 * float(np.max(np.abs(reading - transistor[inside, 1]))) / step


# runs

def main():
    vdd = pllmeas.corner_vdd()
    workdir = pllmeas.signoff_paths()[2]
    timer = Timer()
    figures = {}

    # tuning run of the ring alone: band, trim codes and taps
    tune_table = os.path.join(workdir, "tune.txt")
    timer.run(tune_deck(vdd, tune_table), "tune", workdir)
    taps, frequencies, ring_currents = tune_figures(pllmeas.read_table(tune_table), vdd)
    band = band_search({b: f["vmid"] for b, f in frequencies.items()}, TARGET)
    fit = local_gain(taps, frequencies[band], TARGET)
    gain_code, pump_code, trim_error = trim_codes(fit["gain_counts"])
    codes = (band, gain_code, pump_code)
    figures.update({"band": band, "ta_gain_code": gain_code, "icp_code": pump_code,
                    "trim_error_pct": 100 * trim_error, "gain_counts": fit["gain_counts"],
                    "vlo_v": taps["vlo"], "vmid_v": taps["vmid"], "vhi_v": taps["vhi"]})

    # regulator operating point under the ring's mean current, the start of the pll_top run
    ring_amps = ring_current_at(taps, ring_currents[band], fit["vctrl_lock"])
    settled = regulator_ic(timer.run(regulator_deck(vdd, ring_amps, fit["vctrl_lock"]), "regulator", workdir))
    figures["ring_current_ma"] = ring_amps * 1e3

    # tuning run of pll_top: lock voltage and ring gain, end state saved for the check run
    snapshot = os.path.join(workdir, "preset.ic")
    preset_table = os.path.join(workdir, "preset.txt")
    ring_gain = fit["gain_counts"] / (COUNT_CYCLES * REF_PERIOD * fit["span_v"])
    timer.run(preset_deck(vdd, preset_table, snapshot, codes, fit["vctrl_lock"], settled),
              "preset", workdir, stops=3)
    preset = preset_figures(pllmeas.read_table(preset_table), vdd)
    vctrl_lock, kvco = secant_lock(preset["holds"])
    figures.update({"kvco_mhz_per_v": kvco / 1e6, "kvco_counted_mhz_per_v": ring_gain / 1e6,
                    "vctrl_preset_v": vctrl_lock,
                    "preset_offset_pct": 100 * (preset["holds"][0][1] / TARGET - 1),
                    "preset_hold_error_pct": 100 * (preset["holds"][-1][1] / TARGET - 1),
                    "preset_drift_ppm": preset["drift_ppm"]})

    # TA and pump runs: A, Icp and the filter capacitance at the trimmed codes
    a_gain, transfer = ta_gain(workdir, timer, gain_code)
    pump = pump_figures(timer.run(pump_deck(vdd, pump_code, vctrl_lock), "pump", workdir))
    icp = 0.5 * (pump["up_a"] + pump["dn_a"])
    capacitance = filter_values(pump)
    figures.update({"ta_gain": a_gain, "icp_ua": icp * 1e6, "a_icp_ua": a_gain * icp * 1e6,
                    "filter_c1_pf": capacitance["c1"] * 1e12, "filter_c2_pf": capacitance["c2"] * 1e12,
                    "filter_r_kohm": capacitance["r"] * 1e-3, "ta_offset_ps": transfer["ta_offset_s"] * 1e12,
                    "ta_linear_ps": transfer["ta_linear_s"] * 1e12,
                    "pfd_reset_ps": transfer["pfd_reset_s"] * 1e12})

    # settling run: lock_error_ps, spe_ps and the response to the 50 ps step
    curve = oscillator_line(vctrl_lock, kvco)
    fb_first = settle_first_edge(curve, vctrl_lock)
    step_at = fb_first + round(SETTLE_LOCK / REF_PERIOD) * REF_PERIOD
    reference = settle_reference(fb_first, step_at)
    settle_table = os.path.join(workdir, "settle.txt")
    timer.run(settle_deck(vdd, settle_table, curve, codes, vctrl_lock, reference,
                          reference[-1] + REF_PERIOD / 2), "settle", workdir)
    settle, trajectory = settle_figures(pllmeas.read_table(settle_table), vdd, step_at)
    np.savetxt(os.path.join(workdir, "step_transistor.txt"), trajectory, fmt="%.6e",
               header="time_s error_s, settling run after the 50 ps reference step")
    figures.update(settle)

    if os.environ.get("LOOP_FULL") == "1":
        figures.update(full_run(vdd, workdir, timer, preset, snapshot, codes, vctrl_lock))
        for name, value in figures.items():
            pllmeas.emit(name, value)
        return

    # check run: count_error, charge_error_pct, correction_sign_ok and power_mw
    first, period = check_timing(preset["fb_last"], PRESET_STOP, preset["holds"][-1][1], TARGET, CHECK_LEAD)
    stop = first + (CHECK_CYCLES + 0.5) * period
    overrides = {"vctrl": vctrl_lock, "xtop.xlpf.c1n": vctrl_lock}
    check_table = os.path.join(workdir, "check.txt")
    timer.run(check_deck(vdd, check_table, load_snapshot(snapshot, overrides), codes, first, period, stop),
              "check", workdir)
    figures.update(check_figures(pllmeas.read_table(check_table), vdd, capacitance,
                                 a_gain * icp, settle["spe_signed_ps"] * 1e-12))

    figures.update({f"cpu_{name}_s": seconds for name, seconds in timer.runs.items()})
    figures["cpu_s"] = timer.total()
    for name, value in figures.items():
        pllmeas.emit(name, value)

    # step_mismatch_pct, settling run against the model from this bench's own runs; last, so
    # that a model failure leaves the transistor figures printed
    params = os.path.join(workdir, "model_params.txt")
    with open(params, "w") as handle:
        handle.write(model_params(codes, taps, curve, a_gain, transfer, pump, capacitance))
    pllmeas.emit("step_mismatch_pct", model_comparison(workdir, params, codes, trajectory))


def full_run(vdd, workdir, timer, preset, snapshot, codes, vctrl_lock):
    """The whole loop from the check run's start for the settling run's length, for bring-up.

    LOOP_FULL=1 selects it; with every block as transistors it costs hours of CPU.
    """
    first, period = check_timing(preset["fb_last"], PRESET_STOP, preset["holds"][-1][1], TARGET, CHECK_LEAD)
    cycles = round((SETTLE_LOCK + SETTLE_AFTER_STEP) / period)
    overrides = {"vctrl": vctrl_lock, "xtop.xlpf.c1n": vctrl_lock}
    table = os.path.join(workdir, "full.txt")
    timer.run(check_deck(vdd, table, load_snapshot(snapshot, overrides), codes, first, period,
                         first + (cycles + 0.5) * period, cycles), "full", workdir)
    return last_cycles(pllmeas.read_table(table), vdd)


def last_cycles(data, vdd):
    """Largest and mean phase error over the last ten reference cycles of a whole-loop run."""
    t = data["time"]
    ref = pllmeas.crossings(t, data["v(ref_clk)"], vdd / 2, "rise")
    fb = pllmeas.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    ref = ref[ref < t[-1] - REF_PERIOD / 4]
    if ref.size < LAST_CYCLES or fb.size < LAST_CYCLES:
        raise pllmeas.BenchError(f"{ref.size} reference and {fb.size} feedback edges in the whole loop")
    errors = pllmeas.nearest_errors(ref[-LAST_CYCLES:], fb)
    return {"full_lock_error_ps": float(np.max(np.abs(errors))) * 1e12,
            "full_spe_ps": abs(float(np.mean(errors))) * 1e12}


def model_params(codes, taps, curve, a_gain, transfer, pump, capacitance):
    """The model's parameter file for the step, from this bench's runs alone.

    The band's tuning line is the settling run's fitted oscillator, so that the model and the
    settling run turn the same ring; the divider delay is that run's ramp delay. Codes the
    bench did not run are written '-', which the model's step mode accepts.
    """
    band, gain_code, pump_code = codes
    grid, freq = curve
    volts = np.linspace(grid[0], grid[-1], MODEL_TUNE_POINTS)
    ring = np.interp(volts, grid, freq)

    def one_code(values, count, code, first):
        return " ".join(f"{values:.6e}" if index == code else "-" for index in range(first, first + count))

    lines = [
        "# written by the loop bench from its tuning, TA, pump and settling runs",
        f"corner {pllmeas.corner_name()}",
        f"temp_c {pllmeas.corner_temperature():g}",
        f"fref_hz {1 / REF_PERIOD:.6e}",
        f"r_ohm {capacitance['r']:.6e}",
        f"c1_f {capacitance['c1']:.6e}",
        f"c2_f {capacitance['c2']:.6e}",
        f"vlo_v {taps['vlo']:.6f}",
        f"vmid_v {taps['vmid']:.6f}",
        f"vhi_v {taps['vhi']:.6f}",
        f"icp_up_a {one_code(pump['up_a'], 15, pump_code, 1)}",
        f"icp_dn_a {one_code(pump['dn_a'], 15, pump_code, 1)}",
        f"ta_gain {one_code(a_gain, 8, gain_code, 0)}",
        f"ta_offset_s {transfer['ta_offset_s']:.6e}",
        f"ta_linear_s {transfer['ta_linear_s']:.6e}",
        f"ta_large_slope {transfer['ta_large_slope']:.6f}",
        f"pfd_reset_s {transfer['pfd_reset_s']:.6e}",
        "tune_v " + " ".join(f"{v:.6f}" for v in volts),
        f"tune_hz {band} " + " ".join(f"{f:.6e}" for f in ring),
        f"div_delay_s {FB_DELAY:.6e}",
    ]
    return "\n".join(lines) + "\n"


def settled_model(model, end_times):
    """Model trajectory less its mean at end_times, as the settling run's is less its final value."""
    model = np.asarray(model, dtype=float)
    if model.ndim != 2 or model.shape[0] < 2 or model[-1, 0] < np.max(end_times):
        raise pllmeas.BenchError("the model trajectory ends before the settling run's last cycles")
    final = float(np.mean(np.interp(end_times, model[:, 0], model[:, 1])))
    return np.column_stack((model[:, 0], model[:, 1] - final))


def model_comparison(workdir, params, codes, trajectory):
    """step_mismatch_pct against the model's response to the same step.

    The settling run moves the reference 50 ps earlier, which the model's --step-ps takes as a
    negative delay.
    """
    if not os.path.isfile(MODEL):
        raise pllmeas.BenchError(f"{MODEL} is not built (make model), so step_mismatch_pct can't be measured")
    band, gain_code, pump_code = codes
    out = os.path.join(workdir, "step_model.txt")
    done = subprocess.run([MODEL, params, "--step-ps", f"{-STEP * 1e12:g}", "--ratio", str(RATIO),
                           "--band", str(band), "--ta-gain", str(gain_code), "--icp", str(pump_code),
                           "--step-out", out], capture_output=True, text=True)
    with open(os.path.join(workdir, "step_model.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise pllmeas.BenchError(f"pllmodel exited {done.returncode}: {done.stderr.strip()}")
    model = settled_model(np.loadtxt(out, ndmin=2), trajectory[-LAST_CYCLES:, 0])
    return step_mismatch(trajectory, model)


if __name__ == "__main__":
    pllmeas.main(main)
