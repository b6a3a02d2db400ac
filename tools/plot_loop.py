#!/usr/bin/env python3
"""Plot V_DD, vctr and f_RO against time from the loop bench's waveform file.

Usage: plot_loop.py RUN_FOLDER OUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import ringfreq  # noqa: E402


def load(folder):
    path = Path(folder) / "loop_wave.txt"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run the loop bench first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise ValueError(f"{path} does not hold time and v(vdd), v(vctr), v(clk_ro)")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    time, vdd, vctr, clock = load(argv[0])
    middle, frequency = ringfreq.edge_frequency(time, clock, 0.6)
    figure, (top, centre, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100)
    top.plot(time * 1e6, vdd, linewidth=0.8)
    top.set_ylabel("V_DD (V)")
    centre.plot(time * 1e6, vctr, linewidth=0.8)
    centre.set_ylabel("vctr (V)")
    bottom.plot(middle * 1e6, frequency / 1e6, ".", markersize=2)
    bottom.axhline(1.0, color="grey", linewidth=0.5)
    bottom.set_ylabel("f_RO (MHz)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(0, 2)
    figure.suptitle("loop bench, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
