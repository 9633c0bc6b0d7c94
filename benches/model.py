"""Model bench: block decks at the corner, the parameter file, then the C++ loop model."""

import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllmeas import BenchError, check_log, corner_deck, corner_setting, parse_figures, run_deck as run_text  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "pllmodel")
FREF_HZ = 50e6
BANDS = 32
TA_CODES = 8
ICP_CODES = 15
TA_GAIN_SKEW = 50e-12
TA_LINEAR_ERROR = 0.10

# decks of our own, then those of the ring, quad and detector benches
OWN_DECKS = ("tune", "params_cp", "params_lpf", "params_ta", "params_div", "params_startup")
SHARED_DECKS = ("ring_supply", "ldo_psrr", "ring_noise", "supply_delay", "det_noise")
POST_SCRIPTS = {"ring_noise": "benches/ring_noise.py"}

# parameters our copies set, where the model needs less than the deck's own bench
DECK_PARAMS = {"ring_supply": {"sine_check": "0"}}

PSRR_POINTS = (("psrr_1m_db", 1e6), ("psrr_2m_db", 2e6), ("psrr_3m_db", 3e6),
               ("psrr_5m_db", 5e6), ("psrr_10m_db", 10e6), ("psrr_20m_db", 20e6))
PN_POINTS = (("osc_pn_100k_dbc", 1e5), ("osc_pn_1m_dbc", 1e6), ("osc_pn_10m_dbc", 1e7))
LOCKED_FIGURES = ("lock_time_us", "bw_min_mhz", "bw_max_mhz", "rj_800_ps", "dj_pp_ps", "peaking_db")

# run environment

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    env = {name: corner_setting(name) for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            raise BenchError(f"missing {env[name]}")
    return env


# decks

def set_params(text, values, name="deck"):
    """The deck with each named .param line set to its value; a line not found fails."""
    for key, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(key)}\s*=.*$", re.MULTILINE)
        text, count = pattern.subn(f".param {key}={value}", text)
        if count != 1:
            raise BenchError(f"{name}: {count} .param lines for {key}, expected one")
    return text


def run_deck(name, workdir, env, timeout=3600):
    """Run benches/NAME.sp at the corner in its own folder and return its printed figures."""
    source = os.path.join(ROOT, "benches", name + ".sp")
    with open(source) as handle:
        text = corner_deck(handle.read(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"])
    text = set_params(text, DECK_PARAMS.get(name, {}), name)
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    log = run_text(text, name, folder, timeout, failed_measures=True)
    figures = parse_figures(log, name)
    if name in POST_SCRIPTS:
        post = subprocess.run([sys.executable, os.path.join(ROOT, POST_SCRIPTS[name]), folder], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=timeout)
        with open(os.path.join(folder, name + ".post.log"), "w") as handle:
            handle.write(post.stdout + post.stderr)
        if post.returncode != 0:
            raise BenchError(f"{name}: {POST_SCRIPTS[name]} exited {post.returncode}: {post.stderr.strip()}")
        for key, value in parse_figures(post.stdout, POST_SCRIPTS[name]).items():
            if key in figures:
                raise BenchError(f"{name}: {key} printed by both the deck and its script")
            figures[key] = value
    return figures, folder


def need(figures, keys, name):
    missing = [key for key in keys if key not in figures]
    if missing:
        raise BenchError(f"{name} did not print {', '.join(missing)}")
    return [figures[key] for key in keys]


# tuning table

def read_tune(path):
    """tune.txt as (vctrl points, {band: [frequency at each point]}), every band at the same points."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.split("#")[0].strip()
            if not line:
                continue
            words = line.split()
            if len(words) != 3:
                raise BenchError(f"{path}:{number}: expected band, vctrl and frequency")
            try:
                band, vctrl, freq = int(words[0]), float(words[1]), float(words[2])
            except ValueError:
                raise BenchError(f"{path}:{number}: {line} is not numeric") from None
            if not (0 <= band < BANDS):
                raise BenchError(f"{path}:{number}: band {band} out of range")
            if not (math.isfinite(freq) and freq > 0):
                raise BenchError(f"{path}:{number}: no frequency in band {band} at {vctrl} V")
            key = round(vctrl, 6)
            if key in table.setdefault(band, {}):
                raise BenchError(f"{path}:{number}: band {band} at {vctrl} V twice")
            table[band][key] = freq
    missing = [band for band in range(BANDS) if band not in table]
    if missing:
        raise BenchError(f"{path}: no band {missing[0]}")
    points = sorted(table[0])
    if len(points) < 5:
        raise BenchError(f"{path}: {len(points)} vctrl points, at least 5 needed")
    for band in range(BANDS):
        if sorted(table[band]) != points:
            raise BenchError(f"{path}: band {band} is not at the vctrl points of band 0")
    return points, {band: [table[band][v] for v in points] for band in range(BANDS)}


# time amplifier

def ta_skew_name(code, skew):
    sign = "p" if skew > 0 else "m"
    return f"ta_out_c{code}{sign}{round(abs(skew) * 1e12)}"


def ta_sweeps(figures):
    """{code: {input skew: output skew}} from the ta_out_* figures."""
    sweeps = {}
    pattern = re.compile(r"^ta_out_c(\d)([mp])(\d+)$")
    for key, value in figures.items():
        match = pattern.match(key)
        if match:
            code, sign, picoseconds = int(match.group(1)), match.group(2), int(match.group(3))
            skew = picoseconds * 1e-12 * (1 if sign == "p" else -1)
            sweeps.setdefault(code, {})[skew] = value
    return sweeps


def ta_line(sweep, code):
    """Gain and offset from the two points at +-50 ps."""
    points = [skew for skew in sweep if math.isclose(abs(skew), TA_GAIN_SKEW, rel_tol=1e-6)]
    if len(points) != 2:
        raise BenchError(f"TA code {code} lacks its +-{TA_GAIN_SKEW * 1e12:.0f} ps points")
    low, high = sorted(points)
    gain = (sweep[high] - sweep[low]) / (high - low)
    if not gain > 0:
        raise BenchError(f"TA code {code} has gain {gain:.3g}")
    offset = -(sweep[high] + sweep[low]) / (2 * gain)
    return gain, offset


def ta_linear_half_width(sweep, gain, offset):
    """Input skew at which the output first departs 10% from the small-signal line.

    Magnitudes are taken in rising order, the worse of the two signs at each. The
    crossing is interpolated between the last point inside and the first outside; a
    sweep that never leaves the line gives its largest magnitude.
    """
    magnitudes = sorted({round(abs(skew), 15) for skew in sweep})
    pairs = []
    for magnitude in magnitudes:
        pair = []
        for skew in (magnitude, -magnitude):
            match = [value for key, value in sweep.items() if math.isclose(key, skew, rel_tol=1e-6)]
            if not match:
                raise BenchError(f"TA sweep lacks the point at {skew * 1e12:.0f} ps")
            pair.append((skew, match[0]))
        pairs.append((magnitude, pair))

    previous, previous_error = 0.0, 0.0
    for magnitude, pair in pairs:
        error = max(abs(value - gain * (skew - offset)) / abs(gain * skew) for skew, value in pair)
        if error > TA_LINEAR_ERROR:
            share = (TA_LINEAR_ERROR - previous_error) / (error - previous_error)
            return previous + share * (magnitude - previous)
        previous, previous_error = magnitude, error
    return previous


def ta_figures(figures):
    """ta_gain per code, ta_offset_s, ta_linear_s and ta_large_slope from the TA deck."""
    sweeps = ta_sweeps(figures)
    missing = [code for code in range(TA_CODES) if code not in sweeps]
    if missing:
        raise BenchError(f"TA deck printed no skews for code {missing[0]}")
    gains, offsets, linear = [], [], []
    for code in range(TA_CODES):
        gain, offset = ta_line(sweeps[code], code)
        gains.append(gain)
        offsets.append(offset)
        if len(sweeps[code]) > 2:
            linear.append(ta_linear_half_width(sweeps[code], gain, offset))
    if not linear:
        raise BenchError("TA deck printed no large skews")
    linear_s = min(linear)
    slopes = [value / skew for code in sweeps for skew, value in sweeps[code].items()
              if abs(skew) > linear_s]
    if not slopes:
        raise BenchError("TA deck printed no skew beyond the linear range")
    return {
        "ta_gain": gains,
        "ta_offset_s": max(offsets, key=abs),
        "ta_linear_s": linear_s,
        "ta_large_slope": min(slopes),
    }


# parameter file

def psrr_pairs(figures):
    return [value for key, hz in PSRR_POINTS for value in (hz, figures[key])]


def pn_pairs(figures):
    return [value for key, hz in PN_POINTS for value in (hz, figures[key])]


def parameters(env, results):
    """Parameter lines for the model from the figures of each deck that ran.

    results maps a deck name to its figures (the tune entry also holds the table).
    A deck that did not run leaves its keys out, so the model names what is missing.
    """
    lines = [f"corner {env['SIGNOFF_CORNER']}", f"temp_c {float(env['SIGNOFF_TEMP']):g}", f"fref_hz {FREF_HZ:g}"]

    def put(key, *values):
        lines.append(" ".join([key] + [f"{value:.9g}" for value in values]))

    if "params_lpf" in results:
        for key in ("r_ohm", "c1_f", "c2_f"):
            put(key, *need(results["params_lpf"], [key], "params_lpf"))
    if "tune" in results:
        figures = results["tune"]
        for key in ("vlo_v", "vmid_v", "vhi_v"):
            put(key, *need(figures, [key], "tune"))
    if "params_cp" in results:
        figures = results["params_cp"]
        put("icp_up_a", *need(figures, [f"icp_up_{code}" for code in range(1, ICP_CODES + 1)], "params_cp"))
        put("icp_dn_a", *need(figures, [f"icp_dn_{code}" for code in range(1, ICP_CODES + 1)], "params_cp"))
    if "params_ta" in results:
        ta = ta_figures(results["params_ta"])
        put("ta_gain", *ta["ta_gain"])
        for key in ("ta_offset_s", "ta_linear_s", "ta_large_slope"):
            put(key, ta[key])
        put("pfd_reset_s", *need(results["params_ta"], ["pfd_reset_s"], "params_ta"))
    if "tune" in results:
        points, table = results["tune"]["table"]
        put("tune_v", *points)
        for band in range(BANDS):
            put("tune_hz", band, *table[band])
    if "params_div" in results:
        delay, cycles = need(results["params_div"], ["div_delay_s", "div_release_cycles"], "params_div")
        put("div_delay_s", delay)
        lines.append(f"div_release_cycles {round(cycles)}")
    if "params_startup" in results:
        keys = ["bias_ready_s", "vreg_ready_s", "ring_start_s", "preset_settle_s"]
        for key, value in zip(keys, need(results["params_startup"], keys, "params_startup")):
            put(key, value)
    if "ring_supply" in results:
        keys = ["ring_kvreg_per_v", "ring_kvreg_fast_per_v", "ring_kvreg_tau_s"]
        for key, value in zip(keys, need(results["ring_supply"], keys, "ring_supply")):
            put(key, value)
    if "ldo_psrr" in results:
        need(results["ldo_psrr"], [key for key, _ in PSRR_POINTS], "ldo_psrr")
        put("ldo_psrr", *psrr_pairs(results["ldo_psrr"]))
    if "supply_delay" in results:
        keys = ["div_delay_per_v", "phbuf_delay_per_v", "phbuf_noise_s2_per_hz"]
        for key, value in zip(keys, need(results["supply_delay"], keys, "supply_delay")):
            put(key, value)
    if "det_noise" in results:
        keys = ["det_noise_s2_per_hz", "refbuf_delay_per_v"]
        for key, value in zip(keys, need(results["det_noise"], keys, "det_noise")):
            put(key, value)
    if "ring_noise" in results:
        need(results["ring_noise"], [key for key, _ in PN_POINTS], "ring_noise")
        put("osc_pn", *pn_pairs(results["ring_noise"]))
    return "\n".join(lines) + "\n"


# model

def build_model():
    if os.path.isfile(MODEL):
        return MODEL
    done = subprocess.run(["make", "model"], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not os.path.isfile(MODEL):
        raise BenchError("make model failed:\n" + done.stdout[-2000:])
    return MODEL


def run_model(params_path, arguments=()):
    """Run pllmodel on a parameter file and return its printed figures."""
    done = subprocess.run([build_model(), params_path, *arguments], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise BenchError(f"pllmodel exited {done.returncode}: {done.stderr.strip()}")
    return parse_figures(done.stdout, "pllmodel"), done.stdout


# bench

def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def measure_blocks(env, workdir, decks):
    """Run the decks present in benches/ and return their figures by name."""
    results = {}
    for name in decks:
        if not os.path.isfile(os.path.join(ROOT, "benches", name + ".sp")):
            print(f"note: benches/{name}.sp is not present, so its parameters are missing", file=sys.stderr)
            continue
        before = children_cpu()
        figures, folder = run_deck(name, workdir, env)
        print(f"{name} cpu {children_cpu() - before:.0f} s", file=sys.stderr)
        if name == "tune":
            figures["table"] = read_tune(os.path.join(folder, "tune.txt"))
        results[name] = figures
    return results


def main():
    env = environment()
    workdir = env["SIGNOFF_DIR"]
    results = measure_blocks(env, workdir, OWN_DECKS + SHARED_DECKS)
    params_path = os.path.join(workdir, "params.txt")
    with open(params_path, "w") as handle:
        handle.write("# loop model parameters from the block decks at this corner, written by benches/model.py\n")
        handle.write(parameters(env, results))
    print(f"block decks cpu {children_cpu():.0f} s", file=sys.stderr)

    figures, text = run_model(params_path)
    with open(os.path.join(workdir, "model.log"), "w") as handle:
        handle.write(text)
    need(figures, LOCKED_FIGURES, "pllmodel")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)
    print(f"model bench cpu {children_cpu():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
