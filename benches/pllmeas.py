"""Shared measurement and run helpers for the strobe PLL benches."""

import math
import os
import re
import subprocess
import sys

import numpy as np


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# run environment

def signoff_paths():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not workdir:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    return header, netlist, workdir


def corner_setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def corner_vdd():
    return float(corner_setting("SIGNOFF_VDD"))


def corner_name():
    return corner_setting("SIGNOFF_CORNER")


def corner_temperature():
    return float(corner_setting("SIGNOFF_TEMP"))


def root():
    return os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def prelude(extra=()):
    """Title, models, corner and the cells under test, then any further includes."""
    header, netlist, _ = signoff_paths()
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(root(), path)}" for path in extra]
    return "\n".join(lines) + "\n"


def corner_deck(text, header, netlist, vdd):
    """The deck with the corner's models, cells and supply after its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a deck must begin with a title line")
    corner = [f".include {header}", f".include {netlist}", f".param vdd={vdd}"]
    return "\n".join(lines[:1] + corner + lines[1:]) + "\n"


def run_deck(text, name, workdir=None, timeout=3600, failed_measures=False):
    """Write NAME.sp in the run folder, run ngspice in batch on one thread, return the log."""
    if workdir is None:
        workdir = signoff_paths()[2]
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=timeout)
    with open(log, "w") as handle:
        handle.write(done.stdout)
    check_log(done.stdout, name, done.returncode, failed_measures)
    return done.stdout


def check_log(text, name, returncode=0, failed_measures=False):
    """Fail on a non-zero exit or an ngspice error; with failed_measures, on a failed meas too."""
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited {returncode}")
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "timestep too small" in low or "singular matrix" in low:
            raise BenchError(f"{name}: {line.strip()}")
        if "simulation interrupted" in low or "run simulation(s) aborted" in low:
            raise BenchError(f"{name}: {line.strip()}")
        if failed_measures and ("failed!" in low or "aborted" in low):
            raise BenchError(f"{name}: {line.strip()}")


def parse_figures(text, name="deck"):
    """The name = value lines of a log. A figure printed twice or not as a number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        key, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{name}: {key} = {word} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: {key} is not finite")
        if key in figures:
            raise BenchError(f"{name}: {key} printed twice")
        figures[key] = value
    return figures


# waveform files

def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into named columns."""
    if not os.path.isfile(path):
        raise BenchError(f"missing waveform file {path}")
    with open(path) as handle:
        head = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(head):
                raise BenchError(f"{path}:{number}: {len(parts)} fields, expected {len(head)}")
            try:
                rows.append([float(part) for part in parts])
            except ValueError as error:
                raise BenchError(f"{path}:{number}: {error}") from None
    if not head or not rows:
        raise BenchError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(head)}


# edges and frequency

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, by linear interpolation; edge is rise or fall."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise BenchError("crossings needs two equal arrays of at least two points")
    if edge not in ("rise", "fall"):
        raise BenchError(f"unknown edge {edge}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, t_from, t_to):
    """Mean frequency from the edges inside a window; needs three edges at least."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t_from) & (edges <= t_to)]
    if inside.size < 3:
        raise BenchError(f"only {inside.size} edges between {t_from:.4g} and {t_to:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge, the nearest feedback edge minus it (positive: feedback late)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise BenchError("phase_errors needs edges on both inputs")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors.append(nearest - edge)
    if not errors:
        raise BenchError("no feedback edge lies within half a period of a reference edge")
    return np.array(errors)


def nearest_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge minus it, however far."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise BenchError("nearest_errors needs edges on both inputs")
    index = np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)
    return fb_edges[index] - ref_edges


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BenchError("worst of nothing")
    return float(values[np.argmax(np.abs(values))])


# figures

def emit(name, value):
    """Print one figure as the rows read it; a value that is not finite fails the bench."""
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench body; any bench error ends the process with a non-zero code."""
    try:
        body()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
