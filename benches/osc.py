"""Oscillator bench: band table, start-up, tuning gain and supply sensitivity of the ring."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas as pm  # noqa: E402

VREG = 1.40
VCTRL_LOW = 0.5
VCTRL_HIGH = 1.3
BANDS = 32
TARGET_HZ = 800e6

# band deck timing (s)
KICK_RELEASE = 3e-9
FIRST_BAND = 20e-9
BAND_STEP = 8e-9
BAND_SETTLE = 2.5e-9
START_LIMIT = 20e-9

# gain deck timing (s)
GAIN_START = 16e-9
GAIN_STEP = 16e-9
GAIN_SETTLE = 8e-9
GAIN_VCTRL = (0.5, 0.7, 0.9, 1.1, 1.3)
VREG_STEP = 0.025

EDGE = 100e-12
MAX_STEP = 20e-12


# measurements

def band_windows(count=BANDS):
    """Start and end of each band's measuring window in the band deck."""
    windows = []
    for code in range(count):
        if code == 0:
            begin = KICK_RELEASE + FIRST_BAND - (BAND_STEP - BAND_SETTLE)
        else:
            begin = KICK_RELEASE + FIRST_BAND + (code - 1) * BAND_STEP + BAND_SETTLE
        end = KICK_RELEASE + FIRST_BAND + code * BAND_STEP
        windows.append((begin, end))
    return windows


def window_frequencies(edges, windows, per_period=1):
    """Mean frequency inside each window, from edges that come per_period times a cycle."""
    return np.array([pm.frequency(edges, begin, end) / per_period for begin, end in windows])


def band_overlap_pct(f_low, f_high):
    """Least overlap of adjacent bands, in percent of the narrower band's span.

    f_low and f_high hold each band's frequency at the low and high end of the
    tuning window. A band whose span is not positive is an error.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise pm.BenchError("overlap needs two equal lists of at least two bands")
    span = f_high - f_low
    if np.any(span <= 0):
        bad = int(np.argmax(span <= 0))
        raise pm.BenchError(f"band {bad} does not rise with vctrl")
    shares = []
    for code in range(f_low.size - 1):
        overlap = min(f_high[code], f_high[code + 1]) - max(f_low[code], f_low[code + 1])
        shares.append(100.0 * overlap / min(span[code], span[code + 1]))
    return float(min(shares))


def band_reversals(f_values):
    """Number of steps where the frequency does not fall as the code rises."""
    f_values = np.asarray(f_values, dtype=float)
    return int(np.sum(np.diff(f_values) >= 0))


def start_time(edges, release, period, tolerance=0.01):
    """Time from release to the first edge after which every period is within tolerance."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > release]
    if edges.size < 3:
        raise pm.BenchError("the ring gave fewer than three edges after the kick")
    periods = np.diff(edges)
    good = np.abs(periods - period) <= tolerance * period
    if not good[-1]:
        raise pm.BenchError("the ring had not settled by the end of the start window")
    first = periods.size - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return float(edges[first] - release)


def spacing_errors_deg(phase_edges, begin, end):
    """Lag of each later phase behind phase 0, less k*90 degrees, for every cycle in the window.

    phase_edges holds the rising edges of the four quadrature outputs in order.
    """
    if len(phase_edges) != 4:
        raise pm.BenchError("spacing needs the edges of four phases")
    first = np.asarray(phase_edges[0], dtype=float)
    first = first[(first >= begin) & (first <= end)]
    if first.size < 3:
        raise pm.BenchError("spacing needs three cycles of phase 0 in the window")
    period = np.mean(np.diff(first))
    errors = []
    for start in first[:-1]:
        for k in range(1, 4):
            later = np.asarray(phase_edges[k], dtype=float)
            later = later[later > start]
            if later.size == 0:
                raise pm.BenchError(f"phase {k} has no edge after {start:.4g} s")
            errors.append(360.0 * (later[0] - start) / period - 90.0 * k)
    return np.array(errors)


def relative_slope(f_minus, f_plus, f_centre, step):
    """(1/f) df/dx from two points a step apart on either side of the centre."""
    if step <= 0 or f_centre <= 0:
        raise pm.BenchError("relative slope needs a positive step and frequency")
    return (f_plus - f_minus) / (2 * step) / f_centre


def crossing_point(x, y, target):
    """First x where y crosses target, by linear interpolation, and the local slope dy/dx."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise pm.BenchError("crossing_point needs two equal arrays of at least two points")
    for index in range(x.size - 1):
        y0, y1 = y[index], y[index + 1]
        if (y0 - target) * (y1 - target) <= 0 and y1 != y0:
            slope = (y1 - y0) / (x[index + 1] - x[index])
            return float(x[index] + (target - y0) / slope), float(slope)
    raise pm.BenchError(f"{target:.4g} is not crossed between {x[0]:.3g} and {x[-1]:.3g}")


def nearest_band(f_centre, target):
    f_centre = np.asarray(f_centre, dtype=float)
    if f_centre.size == 0:
        raise pm.BenchError("no bands to choose from")
    return int(np.argmin(np.abs(f_centre - target)))


# decks

def pwl(points):
    return "pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def band_source(bit, vdd):
    points = [(0.0, 0.0)]
    level = 0.0
    for code in range(1, BANDS):
        new = vdd * ((code >> bit) & 1)
        if new != level:
            t = KICK_RELEASE + FIRST_BAND + (code - 1) * BAND_STEP
            points += [(t, level), (t + EDGE, new)]
            level = new
    return pwl(points)


def ring_and_loads(vdd, band_lines):
    return f"""
vdd vdd 0 {vdd}
vkick kick_src 0 {pwl([(0, vdd), (KICK_RELEASE, vdd), (KICK_RELEASE + EDGE, 0)])}
rkick kick_src kick 1k
{band_lines}
xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf

* phase outputs and divider clock input
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
cdivtap divtap 0 5f

* start from p = n with kick held
.ic v(ck0)=0.7 v(ck1)=0.7 v(ck2)=0.7 v(ck3)=0.7 v(ck4)=0.7 v(ck5)=0.7 v(ck6)=0.7 v(ck7)=0.7
.options method=trap
"""


def supply_lines(regulator, vdd):
    if not regulator:
        return f"vreg_src vreg_in 0 {VREG}\nrreg vreg_in vreg 1\n"
    return f"""vpd pd_src 0 0
rpd pd_src pd 1k
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 pd ib_ldo vdd vdd vdd vref vlo vmid vhi pll_bias
xldo vdd 0 en vref ib_ldo vreg pll_ldo
"""


def band_deck(vctrl, vdd, regulator):
    bands = "\n".join(f"vb{bit} band{bit}_src 0 {band_source(bit, vdd)}\nrb{bit} band{bit}_src band{bit} 1k"
                      for bit in range(5))
    stop = KICK_RELEASE + FIRST_BAND + (BANDS - 1) * BAND_STEP
    return f"""* ring band table at vctrl {vctrl} V
{pm.prelude()}
vctrl vctrl 0 {vctrl}
{supply_lines(regulator, vdd)}
{ring_and_loads(vdd, bands)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4g} 0 {MAX_STEP:.4g}
wrdata bands_{vctrl:.2f}.txt v(ck0) v(ck2) v(ck4) v(ck6) v(vreg)
.endc
.end
"""


def gain_settings():
    """vctrl and vreg of each window in the gain deck: a vctrl sweep, then vreg either side.

    Each vreg setting is held for two windows and read in the second, because the
    ring's bias takes longer to settle after a supply step than after a vctrl step.
    """
    settings = [(vctrl, VREG) for vctrl in GAIN_VCTRL]
    return settings + [(0.9, VREG - VREG_STEP)] * 2 + [(0.9, VREG + VREG_STEP)] * 2


def stepped(values, ramp):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        t = GAIN_START + (index - 1) * GAIN_STEP
        points += [(t, values[index - 1]), (t + ramp, values[index])]
    return pwl(points)


def gain_deck(code, vdd):
    settings = gain_settings()
    bands = "\n".join(f"vb{bit} band{bit}_src 0 {vdd * ((code >> bit) & 1)}\nrb{bit} band{bit}_src band{bit} 1k"
                      for bit in range(5))
    stop = GAIN_START + (len(settings) - 1) * GAIN_STEP
    return f"""* ring gain and supply sensitivity in band {code}
{pm.prelude()}
vctrl vctrl 0 {stepped([s[0] for s in settings], EDGE)}
vreg_src vreg_in 0 {stepped([s[1] for s in settings], 1e-9)}
rreg vreg_in vreg 1
{ring_and_loads(vdd, bands)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4g} 0 {MAX_STEP:.4g}
wrdata gain.txt v(ck0) v(ck2) v(ck4) v(ck6) i(vreg_src) i(vdd) v(clk_q0) v(clk_q90) v(clk_q180) v(clk_q270)
.endc
.end
"""


def gain_windows():
    windows = []
    for index in range(len(gain_settings())):
        end = GAIN_START + index * GAIN_STEP
        windows.append((end - GAIN_STEP + GAIN_SETTLE, end))
    return windows


def ring_edges(table, pairs=((0, 4),)):
    """Rising zero crossings of the differential ring phases, merged and sorted."""
    names = ["time"] + [f"v(ck{k})" for pair in pairs for k in pair]
    missing = [name for name in names if name not in table]
    if missing:
        raise pm.BenchError(f"waveform lacks {', '.join(missing)}")
    edges = [pm.crossings(table["time"], table[f"v(ck{p})"] - table[f"v(ck{n})"], 0.0, "rise")
             for p, n in pairs]
    return np.sort(np.concatenate(edges))


QUADRATURE = ((0, 4), (2, 6), (4, 0), (6, 2))


def window_average(t, values, begin, end):
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise pm.BenchError(f"no samples between {begin:.4g} and {end:.4g} s")
    return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


# bench

def body(regulator):
    _, _, workdir = pm.signoff_paths()
    vdd = pm.corner_vdd()

    def run_band(vctrl):
        pm.run_deck(band_deck(vctrl, vdd, regulator), f"bands_{vctrl:.2f}", workdir)
        return pm.read_table(os.path.join(workdir, f"bands_{vctrl:.2f}.txt"))

    with ThreadPoolExecutor(2) as pool:
        low_table, high_table = pool.map(run_band, (VCTRL_LOW, VCTRL_HIGH))

    windows = band_windows()
    f_low = window_frequencies(ring_edges(low_table, QUADRATURE), windows, 4)
    f_high = window_frequencies(ring_edges(high_table, QUADRATURE), windows, 4)
    first_end = windows[0][1]
    start = max(start_time(edges[edges <= first_end], KICK_RELEASE + EDGE / 2, 1 / f[0])
                for edges, f in ((ring_edges(low_table), f_low), (ring_edges(high_table), f_high)))
    if start > START_LIMIT:
        print(f"note: the ring took {start * 1e9:.1f} ns to settle after the kick", file=sys.stderr)

    with open(os.path.join(workdir, "band_table.csv"), "w") as handle:
        handle.write(f"band,f_vctrl_{VCTRL_LOW}_mhz,f_vctrl_{VCTRL_HIGH}_mhz\n")
        for code in range(BANDS):
            handle.write(f"{code},{f_low[code] / 1e6:.2f},{f_high[code] / 1e6:.2f}\n")

    code = nearest_band((f_low + f_high) / 2, TARGET_HZ)
    pm.run_deck(gain_deck(code, vdd), "gain", workdir)
    gain = pm.read_table(os.path.join(workdir, "gain.txt"))
    f_gain = window_frequencies(ring_edges(gain, QUADRATURE), gain_windows(), 4)
    sweep = f_gain[:len(GAIN_VCTRL)]
    f_centre = sweep[GAIN_VCTRL.index(0.9)]
    vctrl_800, kvco = crossing_point(GAIN_VCTRL, sweep, TARGET_HZ)
    kvreg = relative_slope(f_gain[-3], f_gain[-1], f_centre, VREG_STEP)
    begin, end = gain_windows()[GAIN_VCTRL.index(0.9)]
    t = gain["time"]
    for name in ("i(vreg_src)", "i(vdd)", "v(clk_q0)", "v(clk_q90)", "v(clk_q180)", "v(clk_q270)"):
        if name not in gain:
            raise pm.BenchError(f"gain waveform lacks {name}")
    outputs = [pm.crossings(t, gain[f"v(clk_q{angle})"], vdd / 2, "rise") for angle in (0, 90, 180, 270)]
    spacing = pm.worst(spacing_errors_deg(outputs, begin, end))
    power_vreg = -window_average(t, gain["i(vreg_src)"], begin, end) * VREG
    power_phbuf = -window_average(t, gain["i(vdd)"], begin, end) * vdd

    pm.emit("f_lowest_mhz", f_low.min() / 1e6)
    pm.emit("f_highest_mhz", f_high.max() / 1e6)
    pm.emit("overlap_min_pct", band_overlap_pct(f_low, f_high))
    pm.emit("band_reversals", band_reversals(f_low) + band_reversals(f_high))
    pm.emit("start_ns", start * 1e9)
    pm.emit("kvreg_per_v", kvreg)
    pm.emit("band_800", code)
    pm.emit("f_800_band_at_0v9_mhz", f_centre / 1e6)
    pm.emit("vctrl_800_v", vctrl_800)
    pm.emit("kvco_800_mhz_per_v", kvco / 1e6)
    pm.emit("kvco_rel_per_v", kvco / TARGET_HZ)
    pm.emit("spacing_error_deg", spacing)
    pm.emit("power_vreg_mw", power_vreg * 1e3)
    pm.emit("power_phbuf_mw", power_phbuf * 1e3)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench-supply", action="store_true",
                        help="feed the band runs from a 1.40 V bench source instead of pll_ldo and pll_bias")
    arguments = parser.parse_args()
    pm.main(lambda: body(not arguments.bench_supply))
