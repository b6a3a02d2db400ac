#!/usr/bin/env python3
"""Figures of the whole-loop benches from the traces that their decks write.

Usage: benchpost.py BENCH [FOLDER]   (BENCH is loop, line, load, quiescent or end; FOLDER defaults to $SIGNOFF_DIR)

Frequencies come from the interpolated rising edges of the last PERIODS clk_ro periods of each run.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

import cpu_time
import ringfreq

PERIODS = 15
THRESHOLD = 0.6
BATTERY_SPAN = 3.3 - 1.5


def read_trace(folder, name, columns):
    """Time and `columns` signals of a wrdata file (ngspice writes a time column before each vector)."""
    path = Path(folder) / name
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise ValueError(f"{path} holds {data.shape[1]} columns, {2 * columns} expected")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def printed(folder, name):
    """A value that the deck printed as `name = number` in run.log."""
    text = (Path(folder) / "run.log").read_text(errors="replace")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"run.log has no line '{name} = ...'")
    return float(found[-1])


def clock_frequency(folder, name):
    time, (clock,) = read_trace(folder, name, 1)
    return ringfreq.mean_frequency(time, clock, THRESHOLD, PERIODS)


def period_average(time, signal, edges):
    """Average of signal between the first and last of `edges`, by the trapezoid rule."""
    inside = (time >= edges[0]) & (time <= edges[-1])
    grid = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    values = np.interp(grid, time, signal)
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (edges[-1] - edges[0])


def loop(folder):
    frequency = clock_frequency(folder, "clk.txt")
    target = printed(folder, "f_target_mhz") * 1e6
    return {"f_ro_mhz": frequency / 1e6, "f_error_pct": 100 * (frequency / 1e6 - 1),
            "lock_error_pct": 100 * (frequency / target - 1)}


def end(folder):
    return {"f_end_mhz": clock_frequency(folder, "clk.txt") / 1e6}


def line(folder):
    low, high = clock_frequency(folder, "clk_low.txt"), clock_frequency(folder, "clk_high.txt")
    return {"f_low_mhz": low / 1e6, "f_high_mhz": high / 1e6,
            "f_line_pct_per_v": abs(100 * (high - low) / low / BATTERY_SPAN)}


def load(folder):
    light, heavy = clock_frequency(folder, "clk_0.txt"), clock_frequency(folder, "clk_100.txt")
    return {"f_0_mhz": light / 1e6, "f_100_mhz": heavy / 1e6, "f_shift_pct": abs(100 * (heavy / light - 1))}


def quiescent(folder):
    time, (clock, battery, pin) = read_trace(folder, "supply.txt", 3)
    edges = ringfreq.rising_edges(time, clock, THRESHOLD)
    if edges.size < PERIODS + 1:
        raise ValueError(f"only {edges.size} rising edges, {PERIODS + 1} needed")
    edges = edges[-PERIODS - 1:]
    battery_ua = -1e6 * period_average(time, battery, edges)
    pin_ua = -1e6 * period_average(time, pin, edges)
    return {"iq_ua": battery_ua + pin_ua, "ibat_ua": battery_ua, "ipin_ua": pin_ua}


BENCHES = {"loop": loop, "line": line, "load": load, "quiescent": quiescent, "end": end}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        figures = BENCHES[argv[0]](folder)
        figures["cpu_s"] = cpu_time.cpu_seconds((folder / "run.log").read_text(errors="replace"))
    except (OSError, ValueError) as error:
        print(f"benchpost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
