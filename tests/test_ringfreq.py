import numpy as np
import pytest

import ringfreq


def square(frequency, duty=0.5, stop=50e-6, step=1e-9, rise=10e-9, high=1.2):
    time = np.arange(0, stop, step)
    phase = (time * frequency) % 1
    wave = np.clip(np.minimum(phase, duty - phase + 1e-12) * high / (rise * frequency), 0, high)
    wave[phase >= duty] = 0
    return time, wave


def test_known_frequency():
    time, wave = square(1.0e6)
    assert ringfreq.mean_frequency(time, wave, 0.6, 40) == pytest.approx(1.0e6, rel=1e-4)


def test_doubled_clock_reads_double():
    time, wave = square(2.0e6)
    frequency = ringfreq.mean_frequency(time, wave, 0.6, 40)
    assert frequency == pytest.approx(2.0e6, rel=1e-4)
    assert abs(frequency / 1.0e6 - 1) > 0.5


def test_falling_edges_are_not_counted():
    # a 20 % duty clock: rising edges are 1 us apart, a falling edge follows each by 0.2 us
    time, wave = square(1.0e6, duty=0.2)
    edges = ringfreq.rising_edges(time, wave, 0.6)
    assert np.allclose(np.diff(edges), 1e-6, rtol=1e-4)
    first_rise = edges[0]
    assert first_rise % 1e-6 < 0.1e-6


def test_swapped_edge_moves_the_midpoint():
    time, wave = square(1.0e6, duty=0.2)
    inverted = 1.2 - wave
    rise = ringfreq.rising_edges(time, wave, 0.6)[1]
    fall = ringfreq.rising_edges(time, inverted, 0.6)[1]
    assert fall - rise == pytest.approx(0.2e-6, rel=0.05)


def test_stopped_clock_fails():
    time = np.linspace(0, 10e-6, 1000)
    with pytest.raises(ValueError):
        ringfreq.edge_frequency(time, np.zeros_like(time), 0.6)


def test_missing_trace_fails():
    with pytest.raises(ValueError):
        ringfreq.rising_edges([], [], 0.6)
    with pytest.raises(ValueError):
        ringfreq.rising_edges([0, 1e-9, 2e-9], [0, float("nan"), 1], 0.6)
