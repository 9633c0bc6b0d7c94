"""Closed transistor loop at N = 16 from preset codes, started 50 ps off lock."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402

# preset codes and voltages, chosen at tt from the osc and detector benches
RATIO = 16
BAND = int(os.environ.get("LOOP_BAND", "14"))
TA_GAIN = int(os.environ.get("LOOP_TA_GAIN", "3"))
ICP = int(os.environ.get("LOOP_ICP", "12"))
VCTRL_PRESET = float(os.environ.get("LOOP_VCTRL", "0.90"))

# timeline
REF_PERIOD = 20e-9
REF_FIRST = 5e-9
REF_EDGE = 100e-12
KICK_END = 20e-9
RELEASE = 85.3e-9
STEP = 50e-12
STOP = float(os.environ.get("LOOP_STOP", "0.9e-6"))
MAX_STEP = 25e-12
LAST_CYCLES = 10


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def reference_pwl(vdd, first, stop):
    """50 MHz reference with 100 ps edges, the first rising edge at first."""
    points = [(0.0, 0.0)]
    edge = first
    while edge < stop:
        rise = edge
        fall = rise + REF_PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
        edge += REF_PERIOD
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def control_sources(vdd, closed):
    static = {"pd": 0, "ldo_en": 1, "ta_en": 1, "pre_en": 0, "pre_sel0": 1, "pre_sel1": 0,
              "cnt_en": 0, "cnt_clr": 1}
    static.update({f"band{i}": b for i, b in enumerate(bits(BAND, 5))})
    static.update({f"ta_gain{i}": b for i, b in enumerate(bits(TA_GAIN, 3))})
    static.update({f"icp{i}": b for i, b in enumerate(bits(ICP, 4))})
    static.update({f"n{i}": b for i, b in enumerate(bits(RATIO, 5))})
    lines = []
    for name, level in static.items():
        lines.append(f"v{name} {name}_src 0 {level * vdd:.4g}")
        lines.append(f"r{name} {name}_src {name} 1k")

    # kick and the two resets fall together with a 100 ps edge
    timed = {"kick": KICK_END, "div_rst": RELEASE, "pfd_rst": RELEASE if closed else 1.0}
    for name, at in timed.items():
        lines.append(f"v{name} {name}_src 0 pwl(0 {vdd:.4g} {at:.6e} {vdd:.4g} {at + 100e-12:.6e} 0)")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def deck(vdd, table, first, stop, closed):
    return f"""* strobe PLL closed loop
{pllmeas.prelude(["spice/pll_top.spice"])}
.options method=trap
vsup vdd 0 {vdd:.4g}
vref ref_src 0 pwl({reference_pwl(vdd, first, stop)})
rref ref_src ref_clk 100
{control_sources(vdd, closed)}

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

.ic v(vctrl)={VCTRL_PRESET} v(xtop.xlpf.c1n)={VCTRL_PRESET}
.save v(ref_clk) v(xtop.fb) v(vctrl) v(clk_q0) i(vsup)
.tran {MAX_STEP / 5:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {table} v(ref_clk) v(xtop.fb) v(vctrl) v(clk_q0) i(vsup)
.endc
.end
"""


def measure(data, vdd):
    t = data["time"]
    ref = pllmeas.crossings(t, data["v(ref_clk)"], vdd / 2, "rise")
    fb = pllmeas.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    ref = ref[ref > RELEASE]
    if ref.size < LAST_CYCLES + 2 or fb.size < 3:
        raise pllmeas.BenchError(f"{ref.size} reference and {fb.size} feedback edges after release")
    last = ref[-LAST_CYCLES - 1:-1]
    errors = pllmeas.nearest_errors(last, fb)
    window = (t >= last[0]) & (t <= last[-1] + REF_PERIOD)
    q0 = pllmeas.crossings(t, data["v(clk_q0)"], vdd / 2, "rise")
    supply = -np.trapezoid(data["i(vsup)"][window], t[window]) / (t[window][-1] - t[window][0])
    return {
        "lock_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "spe_ps": abs(float(np.mean(errors))) * 1e12,
        "f_out_mhz": pllmeas.frequency(q0, last[0], last[-1] + REF_PERIOD) / 1e6,
        "vctrl_final_v": float(np.mean(data["v(vctrl)"][window])),
        "power_mw": supply * vdd * 1e3,
    }


def first_feedback_edge(vdd, workdir):
    """Open-loop run to the first feedback edge after the divider is released."""
    table = os.path.join(workdir, "align.txt")
    pllmeas.run_deck(deck(vdd, table, REF_FIRST, RELEASE + 2 * REF_PERIOD, False), "align", workdir)
    data = pllmeas.read_table(table)
    fb = pllmeas.crossings(data["time"], data["v(xtop.fb)"], vdd / 2, "rise")
    fb = fb[fb > RELEASE]
    if fb.size == 0:
        raise pllmeas.BenchError("no feedback edge within two reference periods of release")
    return float(fb[0])


def main():
    vdd = pllmeas.corner_vdd()
    workdir = pllmeas.signoff_paths()[2]

    # reference placed so that its first edge after release leads feedback by STEP
    first = first_feedback_edge(vdd, workdir) - STEP
    first -= REF_PERIOD * ((first - REF_FIRST) // REF_PERIOD)
    table = os.path.join(workdir, "loop.txt")
    pllmeas.run_deck(deck(vdd, table, first, STOP, True), "loop", workdir)
    figures = measure(pllmeas.read_table(table), vdd)
    for name, value in figures.items():
        pllmeas.emit(name, value)


if __name__ == "__main__":
    pllmeas.main(main)
