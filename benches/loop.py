"""Closed loop at N = 16 from preset codes, started 50 ps off lock.

The whole transistor loop takes over 30 minutes a corner, so the bench runs the two-run form:
a settling run with a behavioural oscillator and divider fitted at this corner around the
transistor detector, pump, filter and bias, and ten reference cycles of the whole transistor
loop started in lock. LOOP_FULL=1 runs the whole transistor loop to the end instead.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402

# preset codes, chosen at tt from the osc and tadet benches
RATIO = 16
BAND = int(os.environ.get("LOOP_BAND", "2"))
TA_GAIN = int(os.environ.get("LOOP_TA_GAIN", "2"))
ICP = int(os.environ.get("LOOP_ICP", "9"))
TARGET = RATIO * 50e6

# tuning run: vctrl points that bracket the lock voltage at every corner
TUNE_POINTS = (0.8, 1.0, 1.2)
TUNE_KICK = 3e-9
TUNE_SETTLE = 12e-9
TUNE_HOLD = 30e-9

# timeline of the loop runs
REF_PERIOD = 20e-9
REF_EDGE = 100e-12
KICK_END = 3e-9
RELEASE = 12.3e-9
STEP = 50e-12
SETTLE_STOP = float(os.environ.get("LOOP_STOP", "0.6e-6"))
CHECK_CYCLES = 10
MAX_STEP = 25e-12
LAST_CYCLES = 10
CORRECTION_FLOOR = 15e-12
FILTER_C1 = 32e-12
FILTER_C2 = 0.7e-12


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def reference_pwl(vdd, first, stop):
    """50 MHz reference with 100 ps edges, the first rising edge at first."""
    points = [(0.0, 0.0)]
    edge = first
    while edge < stop:
        fall = edge + REF_PERIOD / 2
        points += [(edge - REF_EDGE / 2, 0.0), (edge + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
        edge += REF_PERIOD
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def drive(name, level, vdd):
    return f"v{name} {name}_src 0 {level * vdd:.4g}\nr{name} {name}_src {name} 1k"


def falling(name, at, vdd):
    return (f"v{name} {name}_src 0 pwl(0 {vdd:.4g} {at:.6e} {vdd:.4g} {at + 100e-12:.6e} 0)\n"
            f"r{name} {name}_src {name} 1k")


def control_sources(vdd, pfd_release):
    static = {"pd": 0, "ldo_en": 1, "ta_en": 1, "pre_en": 0, "pre_sel0": 1, "pre_sel1": 0,
              "cnt_en": 0, "cnt_clr": 1}
    static.update({f"band{i}": b for i, b in enumerate(bits(BAND, 5))})
    static.update({f"ta_gain{i}": b for i, b in enumerate(bits(TA_GAIN, 3))})
    static.update({f"icp{i}": b for i, b in enumerate(bits(ICP, 4))})
    static.update({f"n{i}": b for i, b in enumerate(bits(RATIO, 5))})
    lines = [drive(name, level, vdd) for name, level in static.items()]

    # kick and the two resets fall with a 100 ps edge; open loop keeps the detector in reset
    lines.append(falling("kick", KICK_END, vdd))
    lines.append(falling("div_rst", RELEASE, vdd))
    lines.append(falling("pfd_rst", pfd_release, vdd))
    return "\n".join(lines)


def control(text, table, vectors, stop, max_step=MAX_STEP):
    return f"""{text}
.tran {max_step / 5:.3e} {stop:.6e} 0 {max_step:.3e}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {table} {vectors}
.endc
.end
"""


# whole transistor loop

def loop_deck(vdd, table, first, stop, pfd_release, vctrl):
    text = f"""* strobe PLL, whole transistor loop
{pllmeas.prelude(["spice/pll_top.spice"])}
.options method=trap
vsup vdd 0 {vdd:.4g}
vref ref_src 0 pwl({reference_pwl(vdd, first, stop)})
rref ref_src ref_clk 100
{control_sources(vdd, pfd_release)}

xtop vdd 0 ref_clk pd ldo_en kick band0 band1 band2 band3 band4
+ ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst icp0 icp1 icp2 icp3
+ pre_en pre_sel0 pre_sel1 n0 n1 n2 n3 n4 div_rst cnt_en cnt_clr
+ clk_q0 clk_q90 clk_q180 clk_q270 cnt_ck cnt_lsb0 cnt_lsb1 cnt_lsb2 vctrl pll_top

* output loads
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
cck cnt_ck 0 2f
cl0 cnt_lsb0 0 2f
cl1 cnt_lsb1 0 2f
cl2 cnt_lsb2 0 2f

.ic v(vctrl)={vctrl:.5f} v(xtop.xlpf.c1n)={vctrl:.5f}
.save v(ref_clk) v(xtop.fb) v(vctrl) v(xtop.xlpf.c1n) v(clk_q0) i(vsup)"""
    return control(text, table, "v(ref_clk) v(xtop.fb) v(vctrl) v(xtop.xlpf.c1n) v(clk_q0) i(vsup)", stop)


# tuning run of ring, phase buffers and regulator, for the fitted oscillator

def tune_deck(vdd, table):
    steps = []
    for index, level in enumerate(TUNE_POINTS):
        start = index * TUNE_HOLD
        steps += [(start + (1e-9 if index else 0.0), level), (start + TUNE_HOLD, level)]
    stop = len(TUNE_POINTS) * TUNE_HOLD
    bands = "\n".join(drive(f"band{i}", b, vdd) for i, b in enumerate(bits(BAND, 5)))
    text = f"""* ring tuning at the loop's band
{pllmeas.prelude()}
.options method=trap
vsup vdd 0 {vdd:.4g}
{drive("pd", 0, vdd)}
{drive("ldo_en", 1, vdd)}
{falling("kick", TUNE_KICK, vdd)}
{bands}
vctrl vctrl 0 pwl({" ".join(f"{t:.4e} {v}" for t, v in steps)})
xbias vdd 0 pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
xldo vdd 0 ldo_en vref ib_ldo vreg pll_ldo
xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco
xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf
cq0 clk_q0 0 100f
cq90 clk_q90 0 100f
cq180 clk_q180 0 100f
cq270 clk_q270 0 100f
cdiv divtap 0 4f
cib_cp ib_cp 0 1f
cib_lpf ib_lpf 0 1f
.save v(clk_q0)"""
    return control(text, table, "v(clk_q0)", stop, 20e-12)


def fit_oscillator(data, vdd):
    """Tuning points of the ring, and the line through the pair that brackets the target."""
    edges = pllmeas.crossings(data["time"], data["v(clk_q0)"], vdd / 2, "rise")
    frequencies = []
    for index in range(len(TUNE_POINTS)):
        start = index * TUNE_HOLD + (TUNE_KICK if index == 0 else 0.0) + TUNE_SETTLE
        frequencies.append(pllmeas.frequency(edges, start, (index + 1) * TUNE_HOLD))
    return segment_fit(TUNE_POINTS, frequencies, TARGET)


def segment_fit(voltages, frequencies, target):
    """Line through the adjacent pair of points that brackets target, or the nearest end pair."""
    voltages = list(voltages)
    frequencies = list(frequencies)
    if len(voltages) < 2 or len(voltages) != len(frequencies):
        raise pllmeas.BenchError("the fit needs two or more tuning points with a frequency each")
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise pllmeas.BenchError("tuning points out of order")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise pllmeas.BenchError("ring frequency does not rise with vctrl")
    pair = 0
    while pair < len(voltages) - 2 and frequencies[pair + 1] < target:
        pair += 1
    v_low, v_high = voltages[pair], voltages[pair + 1]
    f_low, f_high = frequencies[pair], frequencies[pair + 1]
    gain = (f_high - f_low) / (v_high - v_low)
    return {"v_low": v_low, "f_low": f_low, "kvco": gain,
            "vctrl_lock": v_low + (target - f_low) / gain}


# settling run: fitted oscillator and divider around transistor detector, pump and filter

def settle_deck(vdd, table, first, stop, pfd_release, fit):
    v_edges = (0.0, 1.8)
    f_edges = [fit["f_low"] + fit["kvco"] * (v - fit["v_low"]) for v in v_edges]
    if min(f_edges) <= 0:
        raise pllmeas.BenchError("fitted oscillator reaches zero frequency inside the rails")
    static = {"pd": 0, "ta_en": 1, "pre_en": 0, "pre_sel0": 1, "pre_sel1": 0}
    static.update({f"ta_gain{i}": b for i, b in enumerate(bits(TA_GAIN, 3))})
    static.update({f"icp{i}": b for i, b in enumerate(bits(ICP, 4))})
    sources = "\n".join(drive(name, level, vdd) for name, level in static.items())
    text = f"""* strobe PLL settling, fitted oscillator and divider
{pllmeas.prelude()}
.options method=trap
vsup vdd 0 {vdd:.4g}
vref ref_src 0 pwl({reference_pwl(vdd, first, stop)})
rref ref_src ref_clk 100
{sources}
{falling("div_rst", RELEASE, vdd)}
{falling("pfd_rst", pfd_release, vdd)}

* fitted oscillator, divide by {RATIO}, released with div_rst
aosc vctrl osc_d fitted_osc
.model fitted_osc d_osc(cntl_array=[{v_edges[0]} {v_edges[1]}] freq_array=[{f_edges[0]:.6e} {f_edges[1]:.6e}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)
aadc [div_rst] [rst_d] rst_adc
.model rst_adc adc_bridge(in_low={vdd / 2:.3f} in_high={vdd / 2:.3f} rise_delay=1e-13 fall_delay=1e-13)
ainv rst_d run_d run_inv
.model run_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
agate [osc_d run_d] osc_run run_and
.model run_and d_and(rise_delay=1e-13 fall_delay=1e-13)
adiv osc_run fb_d fitted_div
.model fitted_div d_fdiv(div_factor={RATIO} high_cycles=1 i_count=1 rise_delay=1e-13 fall_delay=1e-13)
adac [fb_d] [fb_drive] fb_dac
.model fb_dac dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=60e-12 t_fall=60e-12)
rfb fb_drive fb 100

xbias vdd 0 pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
xtadet vdd 0 ref_clk fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl pll_cp
xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf
cib_ldo ib_ldo 0 1f

.ic v(vctrl)={fit["vctrl_lock"]:.5f} v(xlpf.c1n)={fit["vctrl_lock"]:.5f}
.save v(ref_clk) v(fb) v(vctrl) i(vsup)"""
    return control(text, table, "v(ref_clk) v(fb) v(vctrl) i(vsup)", stop)


# measurements

def first_edge_after(t, v, level, after):
    edges = pllmeas.crossings(t, v, level, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise pllmeas.BenchError(f"no feedback edge after {after * 1e9:.1f} ns")
    return float(edges[0])


def placed_reference(fb_first, lead):
    """Reference edges placed so that one leads the first feedback edge by lead.

    The detector leaves reset just after the reference edge before that one, as the logic
    releases it, so no reference edge reaches it ahead of the first feedback edge.
    """
    target = fb_first - lead
    if target - REF_PERIOD < RELEASE:
        raise pllmeas.BenchError("first feedback edge comes less than a period after release")
    first = target - REF_PERIOD * np.floor((target - 1e-9) / REF_PERIOD)
    return first, target - REF_PERIOD + 1e-9


def settle_figures(data, vdd, fb_name):
    t = data["time"]
    ref = pllmeas.crossings(t, data["v(ref_clk)"], vdd / 2, "rise")
    fb = pllmeas.crossings(t, data[fb_name], vdd / 2, "rise")
    ref = ref[ref > RELEASE]
    if ref.size < LAST_CYCLES + 2 or fb.size < 3:
        raise pllmeas.BenchError(f"{ref.size} reference and {fb.size} feedback edges after release")
    last = ref[-LAST_CYCLES - 1:-1]
    errors = pllmeas.nearest_errors(last, fb)
    return {
        "lock_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "spe_ps": abs(float(np.mean(errors))) * 1e12,
        "spe_signed_ps": float(np.mean(errors)) * 1e12,
        "fb_rate_mhz": pllmeas.frequency(fb[fb > last[0] - REF_PERIOD / 2], last[0] - REF_PERIOD / 2,
                                         last[-1] + REF_PERIOD / 2) / 1e6,
    }


def check_figures(data, vdd):
    """Ten cycles of the transistor loop: count, direction of each correction, power."""
    t = data["time"]
    ref = pllmeas.crossings(t, data["v(ref_clk)"], vdd / 2, "rise")
    fb = pllmeas.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    q0 = pllmeas.crossings(t, data["v(clk_q0)"], vdd / 2, "rise")
    fb = fb[fb > RELEASE]
    if fb.size < CHECK_CYCLES + 1:
        raise pllmeas.BenchError(f"only {fb.size} feedback edges in the transistor run")
    counts = [np.count_nonzero((q0 > fb[k]) & (q0 <= fb[k + 1])) for k in range(CHECK_CYCLES)]

    # each cycle's error, and the filter charge a quarter period before its edge and the next
    ref = ref[(ref > fb[0] - REF_PERIOD / 2) & (ref < fb[CHECK_CYCLES - 1] + REF_PERIOD / 2)]
    errors = pllmeas.nearest_errors(ref, fb)
    if ref.size < CHECK_CYCLES or np.any(np.abs(errors) >= REF_PERIOD / 2):
        raise pllmeas.BenchError("feedback lost the reference in the transistor run")
    charge = FILTER_C1 * data["v(xtop.xlpf.c1n)"] + FILTER_C2 * data["v(vctrl)"]
    before = np.interp(ref - REF_PERIOD / 4, t, charge)
    after = np.interp(ref + 3 * REF_PERIOD / 4, t, charge)
    judged, wrong = correction_signs(errors, after - before, CORRECTION_FLOOR)

    window = (t >= fb[1]) & (t <= fb[CHECK_CYCLES])
    supply = -np.trapezoid(data["i(vsup)"][window], t[window]) / (t[window][-1] - t[window][0])
    return {
        "count_error": float(max(abs(c - RATIO) for c in counts)),
        "correction_cycles": float(judged),
        "correction_wrong": float(wrong),
        "correction_sign_ok": float(judged > 0 and wrong == 0),
        "check_error_first_ps": errors[0] * 1e12,
        "check_error_last_ps": errors[-1] * 1e12,
        "power_mw": supply * vdd * 1e3,
    }


def correction_signs(errors, charges, floor):
    """Cycles judged, and those whose filter charge moves the wrong way.

    The charge on both filter capacitors counts what the pump delivered in the cycle, where
    vctrl alone still carries the decay of earlier pulses through R. A late feedback edge
    (positive error) must add charge and an early one must take it away. Cycles whose error is
    inside floor, where the static phase error may rule, are not judged.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.shape != charges.shape:
        raise pllmeas.BenchError("correction check needs one charge step for each error")
    judged = np.abs(errors) > floor
    wrong = judged & (np.sign(charges) != np.sign(errors))
    return int(np.count_nonzero(judged)), int(np.count_nonzero(wrong))


# runs

def run_align(deck_text, name, workdir, fb_name):
    table = os.path.join(workdir, name + ".txt")
    pllmeas.run_deck(deck_text(table), name, workdir)
    data = pllmeas.read_table(table)
    return first_edge_after(data["time"], data[fb_name], pllmeas.corner_vdd() / 2, RELEASE + REF_PERIOD + 1e-9)


def settle_run(vdd, workdir, fit):
    align_stop = RELEASE + 2.5 * REF_PERIOD
    fb_first = run_align(lambda table: settle_deck(vdd, table, 1e-9, align_stop, 1.0, fit),
                         "settle_align", workdir, "v(fb)")
    first, pfd_release = placed_reference(fb_first, STEP)
    table = os.path.join(workdir, "settle.txt")
    pllmeas.run_deck(settle_deck(vdd, table, first, SETTLE_STOP, pfd_release, fit), "settle", workdir)
    return settle_figures(pllmeas.read_table(table), vdd, "v(fb)")


def check_run(vdd, workdir, fit):
    # the transistor divider's first edge comes N + 2 ring cycles after release
    align_stop = RELEASE + 1.5 * REF_PERIOD
    fb_first = run_align(lambda table: loop_deck(vdd, table, 1e-9, align_stop, 1.0, fit["vctrl_lock"]),
                         "check_align", workdir, "v(xtop.fb)")
    first, pfd_release = placed_reference(fb_first, STEP)
    stop = fb_first + (CHECK_CYCLES + 0.5) * REF_PERIOD
    table = os.path.join(workdir, "check.txt")
    pllmeas.run_deck(loop_deck(vdd, table, first, stop, pfd_release, fit["vctrl_lock"]), "check", workdir)
    return check_figures(pllmeas.read_table(table), vdd)


def full_run(vdd, workdir, fit):
    align_stop = RELEASE + 2.5 * REF_PERIOD
    fb_first = run_align(lambda table: loop_deck(vdd, table, 1e-9, align_stop, 1.0, fit["vctrl_lock"]),
                         "full_align", workdir, "v(xtop.fb)")
    first, pfd_release = placed_reference(fb_first, STEP)
    table = os.path.join(workdir, "full.txt")
    pllmeas.run_deck(loop_deck(vdd, table, first, SETTLE_STOP, pfd_release, fit["vctrl_lock"]), "full", workdir)
    return settle_figures(pllmeas.read_table(table), vdd, "v(xtop.fb)")


def main():
    vdd = pllmeas.corner_vdd()
    workdir = pllmeas.signoff_paths()[2]

    # fitted oscillator and lock preset at this corner
    table = os.path.join(workdir, "tune.txt")
    pllmeas.run_deck(tune_deck(vdd, table), "tune", workdir)
    fit = fit_oscillator(pllmeas.read_table(table), vdd)
    figures = {"kvco_mhz_per_v": fit["kvco"] / 1e6, "vctrl_preset_v": fit["vctrl_lock"]}

    if os.environ.get("LOOP_FULL") == "1":
        figures.update({f"full_{k}": v for k, v in full_run(vdd, workdir, fit).items()})
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            settle = pool.submit(settle_run, vdd, workdir, fit)
            check = pool.submit(check_run, vdd, workdir, fit)
            figures.update(settle.result())
            figures.update(check.result())
    for name, value in figures.items():
        pllmeas.emit(name, value)


if __name__ == "__main__":
    pllmeas.main(main)
