"""Static phase error and reference spur of detector, pump and filter, one mismatch sample a run."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402

# loop settings at tt, as in the loop bench
TA_GAIN = 3
ICP = 12
VCTRL_POINTS = [0.5, 0.9, 1.3]
SKEWS = [-30e-12, 0.0, 30e-12]
CYCLES_PER_POINT = 2
REF_PERIOD = 20e-9
REF_FIRST = 10e-9
REF_EDGE = 100e-12
RELEASE = 5e-9

# filter and oscillator gain used for the spur
FILTER_R = 20e3
FILTER_C1 = 32e-12
FILTER_C2 = 0.7e-12
KVCO_HZ_PER_V = 0.15 * 800e6


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def schedule():
    """The skew of each reference cycle; the first cycles of a skew settle the pump."""
    return [skew for skew in SKEWS for _ in range(CYCLES_PER_POINT)]


def clock_pwl(vdd, edges):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(vdd, table, plan, stop, vctrl):
    ref_edges = [REF_FIRST + index * REF_PERIOD for index in range(len(plan))]
    fb_edges = [edge + skew for edge, skew in zip(ref_edges, plan)]
    static = {"pd": 0, "ta_en": 1, "pre_en": 0, "pre_sel0": 1, "pre_sel1": 0}
    static.update({f"ta_gain{i}": b for i, b in enumerate(bits(TA_GAIN, 3))})
    static.update({f"icp{i}": b for i, b in enumerate(bits(ICP, 4))})
    sources = "\n".join(f"v{name} {name} 0 {level * vdd:.4g}" for name, level in static.items())
    return f"""* detector, pump and filter at lock
{pllmeas.prelude()}
.options method=trap
vsup vdd 0 {vdd:.4g}
{sources}
vrst rst_src 0 pwl(0 {vdd:.4g} {RELEASE:.4e} {vdd:.4g} {RELEASE + 100e-12:.4e} 0)
rrst rst_src pfd_rst 1k
vref ref_src 0 pwl({clock_pwl(vdd, ref_edges)})
rref ref_src ref 100
vfb fb_src 0 pwl({clock_pwl(vdd, fb_edges)})
rfb fb_src fb 100

xbias vdd 0 pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias
xtadet vdd 0 ref fb ta_en ta_gain0 ta_gain1 ta_gain2 pfd_rst up upb dn dnb pll_tadet
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl pll_cp
xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf pll_lpf

* vctrl held by the bench, which takes the pump charge; C1 starts at vctrl so R carries none
vhold hold 0 {vctrl:.4g}
rhold hold vctrl 1
.ic v(xlpf.c1n)={vctrl:.4g}
.save i(vhold) v(ref) v(fb)
.tran 5e-12 {stop:.6e} 0 25e-12
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {table} i(vhold) v(ref)
.endc
.end
"""


def cycle_charges(t, current, starts, period):
    """Charge into vctrl over each reference cycle that starts at a time in starts."""
    charges = []
    for start in starts:
        window = (t >= start) & (t <= start + period)
        if np.count_nonzero(window) < 3:
            raise pllmeas.BenchError(f"no samples in the cycle from {start:.4g} s")
        charges.append(np.trapezoid(current[window], t[window]))
    return np.array(charges)


def zero_skew(skews, charges):
    """Input skew where a straight-line fit of charge against skew crosses zero."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size < 2 or skews.size != charges.size or np.ptp(skews) == 0:
        raise pllmeas.BenchError("zero_skew needs two or more distinct skews with a charge each")
    slope, offset = np.polyfit(skews, charges, 1)
    if slope == 0:
        raise pllmeas.BenchError("charge does not change with skew")
    return -offset / slope


def spur_dbc(charge_wave_amplitude, period):
    """Reference spur from the pump current's first harmonic through the nominal filter."""
    omega = 2 * math.pi / period
    z_series = FILTER_R + 1 / (1j * omega * FILTER_C1)
    z_filter = 1 / (1 / z_series + 1j * omega * FILTER_C2)
    ripple = charge_wave_amplitude * abs(z_filter)
    beta = KVCO_HZ_PER_V * ripple / (1 / period)
    return 20 * math.log10(beta / 2)


def first_harmonic(t, current, start, period):
    window = (t >= start) & (t <= start + period)
    phase = 2 * math.pi * (t[window] - start) / period
    real = np.trapezoid(current[window] * np.cos(phase), t[window]) * 2 / period
    imag = np.trapezoid(current[window] * np.sin(phase), t[window]) * 2 / period
    return math.hypot(real, imag)


def measure(workdir, vdd):
    plan = schedule()
    stop = REF_FIRST + len(plan) * REF_PERIOD
    starts = [REF_FIRST - REF_PERIOD / 4 + index * REF_PERIOD for index in range(len(plan))]
    last_of_skew = list(range(CYCLES_PER_POINT - 1, len(plan), CYCLES_PER_POINT))

    errors = []
    amplitude = None
    for vctrl in VCTRL_POINTS:
        name = f"detector_{vctrl * 1000:.0f}mv"
        table = os.path.join(workdir, name + ".txt")
        pllmeas.run_deck(deck(vdd, table, plan, stop, vctrl), name, workdir)
        data = pllmeas.read_table(table)
        t = data["time"]

        # pump current into vctrl, which flows on into the hold source
        current = data["i(vhold)"]
        charges = cycle_charges(t, current, [starts[index] for index in last_of_skew], REF_PERIOD)
        errors.append(zero_skew([plan[index] for index in last_of_skew], charges))

        # spur at vmid, from the settled cycle at zero skew
        if vctrl == 0.9:
            middle = [index for index in last_of_skew if plan[index] == 0.0][0]
            amplitude = first_harmonic(t, current, starts[middle], REF_PERIOD)
    spe = pllmeas.worst(errors)
    return {
        "spe_ps": abs(spe) * 1e12,
        "spe_signed_ps": spe * 1e12,
        "ref_spur_dbc": spur_dbc(amplitude, REF_PERIOD),
    }


def main():
    vdd = pllmeas.corner_vdd()
    workdir = pllmeas.signoff_paths()[2]
    for name, value in measure(workdir, vdd).items():
        pllmeas.emit(name, value)


if __name__ == "__main__":
    pllmeas.main(main)
