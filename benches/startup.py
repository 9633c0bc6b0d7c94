"""Power-up bench: bias, regulator, ring, phase buffers and preset from an unpowered chip."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllmeas  # noqa: E402
from pllmeas import BenchError  # noqa: E402

BAND = int(os.environ.get("STARTUP_BAND", "16"))

# timeline, s
RAMP = 100e-9
PD_FALL = 200e-9
EN_RISE = PD_FALL + 20e-9
KICK_FALL = PD_FALL + 1.0e-6
PRESET_STEP = KICK_FALL + 100e-9
STOP = PRESET_STEP + 250e-9
EDGE = 100e-12
MAX_STEP = 40e-12
POWERUP_STEP = 1e-9

# settling bands and windows
BIAS_BAND = 0.05
VREG_BAND = 0.01
VREG_WINDOW = 50e-9
PRESET_BAND = 1e-3
PRESET_WINDOW = 100e-9
RING_BAND = 0.02
VLO_WINDOW = 60e-9
VHI_WINDOW = 60e-9

OUTPUT_LOAD = "100f"


# figures from waveforms

def window_mean(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def settle_time(t, v, final, band, start, stop):
    """Time after start at which v enters final +- band for good, up to stop.

    Fails when v is outside the band at stop, since then it never settled in the run.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise BenchError("settle_time needs two equal arrays of at least two points")
    if band <= 0:
        raise BenchError("settle_time needs a positive band")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no waveform between {start:.4g} and {stop:.4g} s")
    tw, vw = t[inside], v[inside]
    outside = np.abs(vw - final) > band
    if outside[-1]:
        raise BenchError(f"still {abs(vw[-1] - final):.3g} from {final:.4g} at {stop:.4g} s, band {band:.3g}")
    if not outside.any():
        return 0.0
    k = np.nonzero(outside)[0][-1]
    edge = final + band if vw[k] > final else final - band
    share = (vw[k] - edge) / (vw[k] - vw[k + 1])
    return float(tw[k] + share * (tw[k + 1] - tw[k]) - start)


def latest(times):
    """The last of several settling times, which is when all of them are ready."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise BenchError("latest of nothing")
    return float(np.max(times))


def ring_start(edges, kick_fall, window_end, band=RING_BAND):
    """Time from kick fall to the first rising edge after which every period is within band of the final one.

    The final period is the median of the last half of the periods before window_end.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges > kick_fall) & (edges <= window_end)]
    if edges.size < 12:
        raise BenchError(f"only {edges.size} rising edges after kick fell")
    periods = np.diff(edges)
    final = float(np.median(periods[periods.size // 2:]))
    off = np.nonzero(np.abs(periods - final) > band * final)[0]
    if off.size == 0:
        return float(edges[0] - kick_fall)
    if off[-1] >= periods.size - 3:
        raise BenchError("the ring period is still moving at the end of its window")
    return float(edges[off[-1] + 1] - kick_fall)


# deck

def logic_source(name, vdd, level_before, changes=()):
    """A logic input through 1 kOhm: it follows the vdd ramp at its first level, then changes at the given times."""
    points = [(0.0, 0.0), (RAMP, level_before * vdd)]
    level = level_before
    for when, new in changes:
        points += [(when - EDGE / 2, level * vdd), (when + EDGE / 2, new * vdd)]
        level = new
    pwl = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 pwl({pwl})", f"r{name} {name}_src {name} 1k"]


def deck(vdd):
    band_bits = [(BAND >> index) & 1 for index in range(5)]
    lines = [
        "* power-up bench",
        pllmeas.prelude().rstrip(),
        "* default reltol, since reltol=1e-4 took this run past its 15 minutes",
        ".options method=trap klu",
        "",
        "* supply ramp and controls",
        f"vsup vdd 0 pwl(0 0 {RAMP:.6e} {vdd})",
    ]
    lines += logic_source("pd", vdd, 1, [(PD_FALL, 0)])
    lines += logic_source("en", vdd, 0, [(EN_RISE, 1)])
    lines += logic_source("kick", vdd, 1, [(KICK_FALL, 0)])
    lines += logic_source("pre_en", vdd, 1)
    lines += logic_source("pre_sel0", vdd, 0)
    lines += logic_source("pre_sel1", vdd, 0, [(PRESET_STEP, 1)])
    for index, bit in enumerate(band_bits):
        lines += logic_source(f"band{index}", vdd, bit)
    lines += [
        "",
        "* The ring is held until kick falls, so we allow 1 ns steps before it and force",
        "* 40 ps steps after it with the breakpoints of a triangle wave that drives nothing else.",
        f"vpace pace 0 pulse(0 1 {KICK_FALL - 2 * MAX_STEP:.6e} {MAX_STEP:.3e} {MAX_STEP:.3e} 0 {2 * MAX_STEP:.3e})",
        "rpace pace 0 1k",
        "",
        "* blocks",
        "xbias vdd 0 pd ib_ldo ib_cp ib_lpf vdd vref vlo vmid vhi pll_bias",
        "xldo vdd 0 en vref ib_ldo vreg pll_ldo",
        "xvco vdd vreg 0 vctrl band0 band1 band2 band3 band4 kick ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 pll_vco",
        "xphbuf vdd 0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_q0 clk_q90 clk_q180 clk_q270 divtap pll_phbuf",
        "vmlpf ib_lpf_pin ib_lpf 0",
        "xlpf vdd 0 vctrl pre_en pre_sel0 pre_sel1 vlo vmid vhi ib_lpf_pin pll_lpf",
        "",
        "* loads: the pump's bias diode, the phase outputs and the divider's input inverter",
        "vmcp vdd ib_cp_top 0",
        "xrcp ib_cp ib_cp ib_cp_top vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
    ]
    for phase in ("q0", "q90", "q180", "q270"):
        lines.append(f"cl_{phase} clk_{phase} 0 {OUTPUT_LOAD}")
    lines += [
        "xdivn divin divtap 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xdivp divin divtap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {STOP:.6e} 0 {POWERUP_STEP:.3e}",
        "let ib_cp = i(vmcp)",
        "let ib_lpf = i(vmlpf)",
        "wrdata startup.txt v(vreg) v(vctrl) v(clk_q0) ib_cp ib_lpf",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def body():
    _, _, workdir = pllmeas.signoff_paths()
    vdd = pllmeas.corner_vdd()
    pllmeas.run_deck(deck(vdd), "startup", workdir)
    wave = pllmeas.read_table(os.path.join(workdir, "startup.txt"))
    t = wave["time"]

    currents = []
    for name in ("ib_cp", "ib_lpf"):
        final = window_mean(t, wave[name], KICK_FALL - VREG_WINDOW, KICK_FALL)
        if final < 1e-6:
            raise BenchError(f"{name} carries {final * 1e6:.3g} uA at the end of power-up")
        currents.append(settle_time(t, wave[name], final, BIAS_BAND * final, PD_FALL, KICK_FALL))
    pllmeas.emit("bias_ready_ns", latest(currents) * 1e9)

    vreg = window_mean(t, wave["v(vreg)"], KICK_FALL - VREG_WINDOW, KICK_FALL)
    pllmeas.emit("vreg_v", vreg)
    pllmeas.emit("vreg_ready_ns",
                 settle_time(t, wave["v(vreg)"], vreg, VREG_BAND * vreg, PD_FALL, KICK_FALL) * 1e9)

    edges = pllmeas.crossings(t, wave["v(clk_q0)"], vdd / 2, "rise")
    pllmeas.emit("ring_start_ns", ring_start(edges, KICK_FALL, PRESET_STEP) * 1e9)
    pllmeas.emit("f_vlo_mhz", pllmeas.frequency(edges, PRESET_STEP - VLO_WINDOW, PRESET_STEP) / 1e6)
    pllmeas.emit("f_vhi_mhz", pllmeas.frequency(edges, STOP - VHI_WINDOW, STOP) / 1e6)

    vhi = window_mean(t, wave["v(vctrl)"], STOP - PRESET_WINDOW, STOP)
    pllmeas.emit("preset_settle_ns",
                 settle_time(t, wave["v(vctrl)"], vhi, PRESET_BAND, PRESET_STEP, STOP) * 1e9)
    pllmeas.emit("band", BAND)


if __name__ == "__main__":
    pllmeas.main(body)
