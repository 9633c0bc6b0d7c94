"""Ratio, fb delay, count and power figures of the divider bench."""

import os

import numpy as np

import pllmeas
from pllmeas import BenchError

TEST_FREQUENCY = 960e6
POWER_FREQUENCY = 800e6
POWER_RATIO = 16
CLOCK_START = 0.5e-9
CLOCK_EDGE = 60e-12
DATA_EDGE = 100e-12
STEPS_PER_CYCLE = 50

# fb rises on ckin rising edge N + 2, counting the first edge after div_rst
# falls as edge 0 (two synchronizer flops, then the retiming flop)
FIRST_EDGE_OFFSET = 2

# The two ratio decks run one after the other, each with its share of the gate windows.
# A window is its width in ckin cycles and the phase of cnt_en within a cycle;
# phases 0.03 and 0.99 put both gate edges within about 50 ps of a ckin edge.
DECKS = (
    ("div_ratio_a", (8, 9, 10, 11, 12, 13), ((37, 0.37), (100, 0.03))),
    ("div_ratio_b", (14, 15, 16), ((97, 0.99),)),
)

# divider segment, in ckin cycles: reset, then the first fb edge and one period
RESET_CYCLES = 4
TAIL_CYCLES = 3

# count gate, in ckin cycles after the gate closes
FIRST_READ = 6
SECOND_READ = 8
CLEAR_ON = 9
CLEAR_OFF = 12
ZERO_READ = 14
GATE_GAP = 15

SIGNALS = ("ckin", "fb", "div_rst", "cnt_en", "cnt_clr", "cnt_ck",
           "cnt_lsb0", "cnt_lsb1", "cnt_lsb2")


# measurement

def rising_edges(t, v, vdd):
    return pllmeas.crossings(t, v, 0.5 * vdd, "rise")


def level_at(t, v, when):
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise BenchError(f"no waveform at {when:.4g} s")
    return float(np.interp(when, t, v))


def logic_level(value, vdd):
    """0 or 1 from a voltage; anything between 20% and 80% of vdd can't be read."""
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise BenchError(f"level {value:.3g} V is neither 0 nor 1 at vdd {vdd:g} V")


def read_code(levels, vdd):
    """Binary value of a bus given as voltages, bit 0 first."""
    if len(levels) == 0:
        raise BenchError("empty bus")
    return sum(logic_level(value, vdd) << bit for bit, value in enumerate(levels))


def launch_edge(clock_edges, t_release, t_output):
    """Index and delay of the clock edge that launched an output edge.

    The launching edge is the last clock edge before the output edge, and the
    first clock edge after t_release has index 0.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    after = clock_edges[clock_edges > t_release]
    before = after[after < t_output]
    if before.size == 0:
        raise BenchError(f"no clock edge between {t_release:.4g} and {t_output:.4g} s")
    return before.size - 1, float(t_output - before[-1])


def ratio_case(ratio, clock_edges, fb_edges, fb_low_at_release, t_release, t_end):
    """Whether one ratio passed, and its fb delays.

    It passes when fb is low at the end of reset, its first rising edge is
    launched by edge ratio + FIRST_EDGE_OFFSET and the next one ratio edges later.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    inside = fb_edges[(fb_edges > t_release) & (fb_edges < t_end)]
    if inside.size < 2 or not fb_low_at_release:
        return False, []
    first, first_delay = launch_edge(clock_edges, t_release, inside[0])
    second, second_delay = launch_edge(clock_edges, t_release, inside[1])
    passed = first == ratio + FIRST_EDGE_OFFSET and second - first == ratio
    return passed, [first_delay, second_delay]


def true_count(clock_edges, t_on, t_off):
    """Clock rising edges inside the gate."""
    if not t_on < t_off:
        raise BenchError(f"gate closes at {t_off:.4g} s before it opens at {t_on:.4g} s")
    clock_edges = np.asarray(clock_edges, dtype=float)
    return int(np.count_nonzero((clock_edges > t_on) & (clock_edges < t_off)))


def counted(prescaler_edges, t_from, t_read, code):
    """8 per rising edge of cnt_ck since t_from, plus the state read at t_read."""
    if not 0 <= code < 8:
        raise BenchError(f"prescaler state {code} is not a 3-bit value")
    prescaler_edges = np.asarray(prescaler_edges, dtype=float)
    wraps = np.count_nonzero((prescaler_edges > t_from) & (prescaler_edges < t_read))
    return int(8 * wraps + code)


def mean_power(t, current, vdd, t_from, t_to):
    """Mean power drawn from a supply source whose current is negative when it delivers."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few points between {t_from:.4g} and {t_to:.4g} s")
    charge = np.trapezoid(current[inside], t[inside])
    return -vdd * charge / (t[inside][-1] - t[inside][0])


def figures(wrong, delays, count_errors, power):
    """The printed figures; the worst delay and count error over every case."""
    if len(delays) == 0 or len(count_errors) == 0:
        raise BenchError("no fb edge or no count was measured")
    return {"wrong_ratio_count": wrong,
            "fb_delay_ps": 1e12 * max(delays),
            "count_error_max": max(count_errors),
            "power_mw": 1e3 * power}


# stimulus

def pwl(changes, vdd, initial):
    """PWL text for a logic signal that starts at initial and flips at the given times."""
    points = [(0.0, initial * vdd)]
    level = initial
    for when, value in changes:
        if value == level:
            continue
        points.append((when, level * vdd))
        points.append((when + DATA_EDGE, value * vdd))
        level = value
    return "pwl(" + " ".join(f"{when:.6g} {volts:.4g}" for when, volts in points) + ")"


def mid_cycle(period, cycle):
    return CLOCK_START + (cycle + 0.5) * period


def ratio_schedule(ratios, period):
    """Reset, ratio code and release times of each divider segment."""
    segments = []
    cycle = 2
    changes = {"div_rst": [(0.0, 1)], **{f"n{bit}": [] for bit in range(5)}}
    for ratio in ratios:
        reset_on = mid_cycle(period, cycle)
        release = mid_cycle(period, cycle + RESET_CYCLES)
        cycle += RESET_CYCLES + 2 * ratio + FIRST_EDGE_OFFSET + TAIL_CYCLES
        segments.append({"ratio": ratio, "reset_on": reset_on, "release": release,
                         "end": mid_cycle(period, cycle)})
        changes["div_rst"] += [(reset_on, 1), (release, 0)]
        for bit in range(5):
            changes[f"n{bit}"].append((reset_on + period, (ratio >> bit) & 1))
    return segments, changes, cycle


def gate_schedule(windows, period):
    """Gate, read and clear times of each count window."""
    gates = []
    changes = {"cnt_en": [], "cnt_clr": [(mid_cycle(period, 2), 0)]}
    cycle = 4
    cleared = mid_cycle(period, 2)
    for width, phase in windows:
        t_on = CLOCK_START + (cycle + phase) * period
        t_off = t_on + width * period
        gates.append({"width": width, "cleared": cleared, "on": t_on, "off": t_off,
                      "reads": (t_off + FIRST_READ * period, t_off + SECOND_READ * period),
                      "zero": t_off + ZERO_READ * period})
        cleared = t_off + CLEAR_OFF * period
        changes["cnt_en"] += [(t_on, 1), (t_off, 0)]
        changes["cnt_clr"] += [(t_off + CLEAR_ON * period, 1), (cleared, 0)]
        cycle += width + GATE_GAP + 1
    return gates, changes, cycle


def deck(frequency, changes, initial, cycles, vdd, name):
    period = 1 / frequency
    stop = CLOCK_START + cycles * period
    step = period / STEPS_PER_CYCLE
    high = period / 2 - CLOCK_EDGE
    lines = [f"* {name}", pllmeas.prelude(), """
* clock driver stage
.subckt bench_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends bench_inv
""", f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vdrive vdrive 0 {vdd}", "",
             "* ckin through two kit inverters, like the phase buffer tap",
             f"vclock clock 0 pulse(0 {vdd} {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {high:.6g} {period:.6g})",
             "xdrive1 clock clockb vdrive 0 bench_inv",
             "xdrive2 clockb ckin vdrive 0 bench_inv", "",
             "* logic inputs through 1 kOhm"]
    for pin, value in initial.items():
        lines.append(f"v{pin} {pin}_source 0 {pwl(changes.get(pin, []), vdd, value)}")
        lines.append(f"r{pin} {pin}_source {pin} 1k")
    lines += ["", "* next-stage loads",
              "cfb fb 0 5f", "ccnt_ck cnt_ck 0 2f",
              "clsb0 cnt_lsb0 0 2f", "clsb1 cnt_lsb1 0 2f", "clsb2 cnt_lsb2 0 2f", "",
              "xdut vdd vss ckin div_rst n0 n1 n2 n3 n4 cnt_en cnt_clr fb cnt_ck "
              "cnt_lsb0 cnt_lsb1 cnt_lsb2 pll_div", "",
              "* KLU saves about a sixth of the CPU against the default solver",
              ".options method=trap klu",
              ".control",
              "set num_threads=1",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(f"v({signal})" for signal in SIGNALS) + " i(vdd)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# decks

def ratio_deck(name, ratios, windows, vdd):
    period = 1 / TEST_FREQUENCY
    segments, changes, divider_cycles = ratio_schedule(ratios, period)
    gates, gate_changes, gate_cycles = gate_schedule(windows, period)
    changes.update(gate_changes)
    initial = {"div_rst": 1, "cnt_en": 0, "cnt_clr": 1,
               **{f"n{bit}": (ratios[0] >> bit) & 1 for bit in range(5)}}
    cycles = max(divider_cycles, gate_cycles) + 1
    return deck(TEST_FREQUENCY, changes, initial, cycles, vdd, name), segments, gates


def power_deck(vdd):
    period = 1 / POWER_FREQUENCY
    changes = {"div_rst": [(mid_cycle(period, 3), 0)], "cnt_clr": [(mid_cycle(period, 2), 0)],
               "cnt_en": [(mid_cycle(period, 3), 1)]}
    initial = {"div_rst": 1, "cnt_en": 0, "cnt_clr": 1,
               **{f"n{bit}": (POWER_RATIO >> bit) & 1 for bit in range(5)}}
    cycles = 4 + POWER_RATIO + FIRST_EDGE_OFFSET + POWER_RATIO + 2
    return deck(POWER_FREQUENCY, changes, initial, cycles, vdd, "div_power")


def load(workdir, name):
    table = pllmeas.read_table(os.path.join(workdir, name + ".txt"))
    missing = [signal for signal in SIGNALS if f"v({signal})" not in table]
    if missing or "i(vdd)" not in table:
        raise BenchError(f"{name}: waveform lacks {missing or ['i(vdd)']}")
    return table


def judge_ratios(table, segments, vdd):
    t = table["time"]
    clock_edges = rising_edges(t, table["v(ckin)"], vdd)
    fb_edges = rising_edges(t, table["v(fb)"], vdd)
    wrong = 0
    delays = []
    for segment in segments:
        low = logic_level(level_at(t, table["v(fb)"], segment["release"]), vdd) == 0
        passed, found = ratio_case(segment["ratio"], clock_edges, fb_edges, low,
                                   segment["release"], segment["end"])
        wrong += 0 if passed else 1
        delays += found
    return wrong, delays


def judge_gates(table, gates, vdd):
    t = table["time"]
    clock_edges = rising_edges(t, table["v(ckin)"], vdd)
    prescaler_edges = rising_edges(t, table["v(cnt_ck)"], vdd)
    gate_on = rising_edges(t, table["v(cnt_en)"], vdd)
    gate_off = pllmeas.crossings(t, table["v(cnt_en)"], 0.5 * vdd, "fall")
    bus = [table[f"v(cnt_lsb{bit})"] for bit in range(3)]
    errors = []
    for gate in gates:
        on = gate_on[np.argmin(np.abs(gate_on - gate["on"]))] if gate_on.size else None
        off = gate_off[np.argmin(np.abs(gate_off - gate["off"]))] if gate_off.size else None
        if on is None or off is None or abs(on - gate["on"]) > DATA_EDGE or abs(off - gate["off"]) > DATA_EDGE:
            raise BenchError(f"gate of {gate['width']} cycles not found on cnt_en")
        expected = true_count(clock_edges, on, off)
        for when in gate["reads"]:
            code = read_code([level_at(t, bit, when) for bit in bus], vdd)
            errors.append(abs(counted(prescaler_edges, gate["cleared"], when, code) - expected))

        # a clear that leaves anything behind counts as that much error
        left = read_code([level_at(t, bit, gate["zero"]) for bit in bus], vdd)
        left += 8 * logic_level(level_at(t, table["v(cnt_ck)"], gate["zero"]), vdd)
        errors.append(left)
    return errors


def body():
    _, _, workdir = pllmeas.signoff_paths()
    vdd = pllmeas.corner_vdd()

    jobs = {}
    for name, ratios, windows in DECKS:
        text, segments, gates = ratio_deck(name, ratios, windows, vdd)
        jobs[name] = (text, segments, gates)
    jobs["div_power"] = (power_deck(vdd), None, None)

    for name, (text, _, _) in jobs.items():
        pllmeas.run_deck(text, name)

    wrong = 0
    delays = []
    count_errors = []
    for name, _, _ in DECKS:
        table = load(workdir, name)
        _, segments, gates = jobs[name]
        bad, found = judge_ratios(table, segments, vdd)
        wrong += bad
        delays += found
        count_errors += judge_gates(table, gates, vdd)

    table = load(workdir, "div_power")
    t = table["time"]
    fb_edges = rising_edges(t, table["v(fb)"], vdd)
    if fb_edges.size < 2:
        raise BenchError(f"div_power: {fb_edges.size} fb edges, one period needed")
    power = mean_power(t, table["i(vdd)"], vdd, fb_edges[-2], fb_edges[-1])

    for name, value in figures(wrong, delays, count_errors, power).items():
        pllmeas.emit(name, value)


if __name__ == "__main__":
    pllmeas.main(body)
