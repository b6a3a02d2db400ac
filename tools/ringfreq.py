"""Frequency of a clock waveform from the times of its rising edges."""
import numpy as np


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal 1-d traces of two or more samples")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) > 0):
        raise ValueError("trace holds non-finite values or time does not increase")
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def edge_frequency(time, signal, threshold):
    """Midpoint times and frequencies of each period between successive rising edges."""
    edges = rising_edges(time, signal, threshold)
    if edges.size < 2:
        raise ValueError("fewer than two rising edges: the clock is missing or stopped")
    periods = np.diff(edges)
    return (edges[1:] + edges[:-1]) / 2, 1 / periods


def mean_frequency(time, signal, threshold, periods):
    """Frequency over the last whole `periods` periods of the trace."""
    edges = rising_edges(time, signal, threshold)
    if edges.size < periods + 1:
        raise ValueError(f"only {edges.size} rising edges, {periods + 1} needed")
    return periods / (edges[-1] - edges[-1 - periods])
