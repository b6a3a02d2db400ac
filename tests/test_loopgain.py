import numpy as np
import pytest

import loopgain

TONES = loopgain.TONES_HZ


def loop(frequency, gain=2 * np.pi * 25e3, zero=8e3, pole=150e3):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gain * (s + 2 * np.pi * zero) / s ** 2 / (1 + s / (2 * np.pi * pole))


def traces(gain_of, drift=0.5e-3, ripple=20e-3, ring=1.03e6, stop=160e-6, step=5e-9):
    time = np.arange(0, stop, step)
    half = 0.2 + 0.01 * np.exp(-time / 30e-6)
    injected = np.zeros_like(time)
    returned = np.zeros_like(time)
    for frequency in TONES:
        t = gain_of(frequency)
        # the source sits between the two: injected - returned = tone, returned = -T injected
        inj = loopgain.TONE_V / (1 + t)
        injected += np.real(inj * np.exp(2j * np.pi * frequency * time))
        returned += np.real(-t * inj * np.exp(2j * np.pi * frequency * time))
    # a switching ripple locked to the ring, and the end of the wake
    phase = (time * ring) % 1
    slow = drift * np.exp(-(time - 40e-6) / 20e-6) + ripple * (4 * np.abs(phase - 0.5) - 1)
    clock = 1.2 * np.clip(np.minimum(phase, 0.5 - phase) / 0.01, 0, 1)   # 10 ns edges
    return time, clock, half + returned + slow, half + injected + slow, half


def exact_margin(gain_of):
    frequency = np.logspace(3.5, 5.5, 200001)
    value = gain_of(frequency)
    k = np.argmax(np.abs(value) < 1)
    return frequency[k], 180 + np.degrees(np.angle(value[k]))


def test_known_loop():
    time, clock, comp, integ, half = traces(loop)
    gain = loopgain.loop_gain(time, clock, comp, integ, half)
    assert np.allclose(gain, loop(TONES), rtol=0.06)
    crossover, phase_margin = loopgain.margin(TONES, gain)
    exact_crossover, exact_phase_margin = exact_margin(loop)
    assert crossover == pytest.approx(exact_crossover, rel=0.05)
    assert phase_margin == pytest.approx(exact_phase_margin, abs=3)


def test_lower_margin_reads_lower():
    time, clock, comp, integ, half = traces(lambda f: loop(f, pole=60e3))
    _, low = loopgain.margin(TONES, loopgain.loop_gain(time, clock, comp, integ, half))
    time, clock, comp, integ, half = traces(loop)
    _, high = loopgain.margin(TONES, loopgain.loop_gain(time, clock, comp, integ, half))
    assert low < high - 10


def test_swapped_traces_are_refused():
    time, clock, comp, integ, half = traces(loop)
    gain = loopgain.loop_gain(time, clock, integ, comp, half)
    with pytest.raises(ValueError):
        loopgain.margin(TONES, gain)


def test_wrong_tones_fail():
    time, clock, comp, integ, half = traces(loop)
    with pytest.raises(ValueError):
        loopgain.loop_gain(time, clock, comp, integ, half, tones=TONES * 1.1)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loopgain.margin(TONES, np.full(len(TONES), 3.0 + 0j))


def test_missing_trace_fails(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    assert loopgain.main([str(tmp_path)]) == 1


def test_stopped_clock_fails():
    time, clock, comp, integ, half = traces(loop)
    with pytest.raises(ValueError):
        loopgain.loop_gain(time, np.zeros_like(clock), comp, integ, half)
