import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import startup  # noqa: E402
from pllmeas import BenchError  # noqa: E402

T = np.linspace(0, 2e-6, 20001)


def first_order(start, tau, final=1.0):
    return np.where(T < start, 0.0, final * (1 - np.exp(-(T - start) / tau)))


# settling

def test_settle_time_of_an_exponential():
    # within 1% after tau * ln(100) = 4.6 tau
    v = first_order(200e-9, 100e-9)
    assert startup.settle_time(T, v, 1.0, 0.01, 200e-9, 2e-6) == pytest.approx(460.5e-9, rel=0.01)
    assert startup.settle_time(T, v, 1.0, 0.05, 200e-9, 2e-6) == pytest.approx(299.6e-9, rel=0.01)


def test_settle_time_counts_the_last_excursion():
    # an overshoot that leaves the band late sets the time, not the first entry
    v = first_order(0, 50e-9) + 0.2 * np.exp(-((T - 1e-6) / 20e-9) ** 2)
    assert startup.settle_time(T, v, 1.0, 0.01, 0, 2e-6) > 1e-6


def test_settle_time_fails_when_never_settled():
    v = first_order(200e-9, 1e-6)
    with pytest.raises(BenchError):
        startup.settle_time(T, v, 1.0, 0.01, 200e-9, 2e-6)


def test_settle_time_of_a_falling_step():
    v = 1.0 - first_order(100e-9, 100e-9, 0.5)
    assert startup.settle_time(T, v, 0.5, 0.005, 100e-9, 2e-6) == pytest.approx(460.5e-9, rel=0.01)


def test_settle_time_rejects_garbled_input():
    with pytest.raises(BenchError):
        startup.settle_time(T, T[:-1], 1.0, 0.01, 0, 1e-6)
    with pytest.raises(BenchError):
        startup.settle_time(T, T, 1.0, 0.0, 0, 1e-6)
    with pytest.raises(BenchError):
        startup.settle_time(T, T, 1.0, 0.01, 3e-6, 4e-6)


def test_latest_takes_the_later_in_either_order():
    assert startup.latest([120e-9, 300e-9]) == 300e-9
    assert startup.latest([300e-9, 120e-9]) == 300e-9
    with pytest.raises(BenchError):
        startup.latest([])


def test_window_mean_of_a_ramp():
    assert startup.window_mean(T, T * 1e6, 1e-6, 2e-6) == pytest.approx(1.5, rel=1e-6)
    with pytest.raises(BenchError):
        startup.window_mean(T, T, 3e-6, 4e-6)


# ring start

def ring_edges(kick_fall, settle_cycles, period=2e-9, count=200):
    """Rising edges whose period starts 30% long and reaches period after settle_cycles."""
    edges = [kick_fall + 0.5e-9]
    for k in range(count):
        stretch = 0.3 * max(0, settle_cycles - k) / settle_cycles if settle_cycles else 0
        edges.append(edges[-1] + period * (1 + stretch))
    return np.array(edges)


def test_ring_start_of_a_known_settling():
    edges = ring_edges(1e-6, 20)
    # periods from k = 19 on are within 2% of the final one, so edge 19 starts the steady run
    assert startup.ring_start(edges, 1e-6, 2e-6) == pytest.approx(edges[19] - 1e-6, rel=1e-6)


def test_ring_start_of_a_clean_start():
    edges = ring_edges(1e-6, 0)
    assert startup.ring_start(edges, 1e-6, 2e-6) == pytest.approx(0.5e-9)


def test_ring_start_ignores_edges_before_the_kick():
    edges = np.concatenate([np.array([0.1e-6, 0.2e-6]), ring_edges(1e-6, 0)])
    assert startup.ring_start(edges, 1e-6, 2e-6) == pytest.approx(0.5e-9)


def test_dead_ring_fails():
    with pytest.raises(BenchError):
        startup.ring_start(np.array([1.1e-6, 1.2e-6]), 1e-6, 2e-6)


def test_ring_still_moving_fails():
    edges = ring_edges(1e-6, 400, count=400)
    with pytest.raises(BenchError):
        startup.ring_start(edges, 1e-6, edges[300])


# stimulus

def test_logic_source_follows_the_ramp_then_steps():
    lines = startup.logic_source("pd", 1.8, 1, [(200e-9, 0)])
    assert lines[1] == "rpd pd_src pd 1k"
    assert "1.000000e-07 1.8" in lines[0]
    assert "1.999500e-07 1.8 2.000500e-07 0" in lines[0]
