#!/usr/bin/env python3
"""Loop gain, crossover and phase margin from the stability bench's tones.

Usage: loopgain.py [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR; it holds tones.txt and run.log)

The bench opens the loop at x with a chain of sine sources between the comparator's output x_comp and
the integrator's input x_integ. x_comp - half and x_integ - half are first averaged over each clk_ro
period, which removes the switching ripple at x exactly since the ring clocks it. Each is then fitted
over the last WINDOW seconds with the period averages of the tones and a quadratic drift, and
T = -(x_comp - half)/(x_integ - half) at each tone. The tones are harmonics of 1/WINDOW, so the fit stays well conditioned.
"""
import os
import sys
from pathlib import Path

import numpy as np

import cpu_time
import ringfreq

TONES_HZ = 1 / 96e-6 * np.arange(1, 6)
TONE_V = 3e-3
WINDOW = 96e-6
THRESHOLD = 0.6


def period_averages(time, signal, edges):
    """Average of signal over each interval between successive edges."""
    area = np.concatenate(([0.0], np.cumsum((signal[1:] + signal[:-1]) / 2 * np.diff(time))))
    return np.diff(np.interp(edges, time, area)) / np.diff(edges)


def fit_tones(edges, averages, tones):
    """Complex amplitude (cos minus j sin) of each tone in the period averages, with a quadratic drift removed."""
    start, stop = edges[:-1], edges[1:]
    middle = (start + stop) / 2
    span = (middle - middle.mean()) / (edges[-1] - edges[0])
    columns = [np.ones_like(middle), span, span ** 2]
    for frequency in tones:
        omega = 2 * np.pi * frequency
        columns += [(np.sin(omega * stop) - np.sin(omega * start)) / (omega * (stop - start)),
                    (np.cos(omega * start) - np.cos(omega * stop)) / (omega * (stop - start))]
    if len(middle) < 2 * len(columns):
        raise ValueError(f"only {len(middle)} clk_ro periods in the fit window")
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), averages, rcond=None)
    return solution[3::2] - 1j * solution[4::2]


def loop_gain(time, clock, x_comp, x_integ, half, tones=TONES_HZ, window=WINDOW, tone_v=TONE_V):
    edges = ringfreq.rising_edges(time, clock, THRESHOLD)
    edges = edges[edges >= time[-1] - window]
    if edges.size < 3:
        raise ValueError("clk_ro has stopped in the fit window")
    returned = fit_tones(edges, period_averages(time, x_comp - half, edges), tones)
    injected = fit_tones(edges, period_averages(time, x_integ - half, edges), tones)
    source = np.abs(injected - returned)
    if np.any(np.abs(source / tone_v - 1) > 0.05):
        raise ValueError(f"the fitted tones ({source * 1e3} mV) are not the bench's {tone_v * 1e3} mV tones")
    return -returned / injected


def margin(tones, gain):
    """Crossover frequency and phase margin, from the first fall of |T| through 1, interpolated on log f."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.angle(gain))
    phase = np.where(phase > 0, phase - 360, phase)
    for k in range(len(tones) - 1):
        if magnitude[k] >= 1 > magnitude[k + 1]:
            share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
            crossover = tones[k] * (tones[k + 1] / tones[k]) ** share
            return crossover, 180 + phase[k] + share * (phase[k + 1] - phase[k])
    raise ValueError(f"|T| does not fall through 1 between {tones[0]:.0f} and {tones[-1]:.0f} Hz")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    try:
        data = np.loadtxt(folder / "tones.txt", ndmin=2)
        if data.shape[1] != 8:
            raise ValueError("tones.txt must hold time and value of clk_ro, x_comp, x_integ and half")
        gain = loop_gain(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7])
        crossover, phase_margin = margin(TONES_HZ, gain)
        cpu = cpu_time.cpu_seconds((folder / "run.log").read_text(errors="replace"))
    except (OSError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for frequency, value in zip(TONES_HZ, gain):
        print(f"gain_db_{frequency / 1e3:.0f}k = {20 * np.log10(abs(value)):.4g}")
    print(f"fc_khz = {crossover / 1e3:.4g}")
    print(f"pm_deg = {phase_margin:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
