import numpy as np
import pytest

import benchpost

LOG_END = "Total analysis time (seconds) = 12.5\n"


def clock(frequency, stop=40e-6, step=2e-9, high=1.2, phase=0.0):
    time = np.arange(0, stop, step)
    wave = np.where(((time * frequency + phase) % 1) < 0.5, high, 0.0)
    return time, wave


def write(folder, name, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(folder / name, np.column_stack(columns))


def test_loop_figures(tmp_path):
    write(tmp_path, "clk.txt", *clock(1.02e6))
    (tmp_path / "run.log").write_text("f_target_mhz = 0.98\n" + LOG_END)
    figures = benchpost.loop(tmp_path)
    assert figures["f_ro_mhz"] == pytest.approx(1.02, rel=1e-3)
    assert figures["f_error_pct"] == pytest.approx(2.0, abs=0.1)
    assert figures["lock_error_pct"] == pytest.approx(100 * (1.02 / 0.98 - 1), abs=0.1)


def test_doubled_clock_reads_double(tmp_path):
    write(tmp_path, "clk.txt", *clock(2.0e6))
    (tmp_path / "run.log").write_text("f_target_mhz = 1.0\n" + LOG_END)
    assert benchpost.loop(tmp_path)["f_error_pct"] == pytest.approx(100, abs=0.5)


def test_only_the_last_periods_count(tmp_path):
    slow_time, slow = clock(0.5e6, stop=40e-6)
    fast_time, fast = clock(1.0e6, stop=30e-6)
    time = np.concatenate((slow_time, 40e-6 + fast_time))
    write(tmp_path, "clk.txt", time, np.concatenate((slow, fast)))
    (tmp_path / "run.log").write_text("f_target_mhz = 1.0\n" + LOG_END)
    assert benchpost.loop(tmp_path)["f_ro_mhz"] == pytest.approx(1.0, rel=1e-3)


def test_line_in_both_orders(tmp_path):
    write(tmp_path, "clk_low.txt", *clock(1.0e6))
    write(tmp_path, "clk_high.txt", *clock(1.018e6))
    up = benchpost.line(tmp_path)["f_line_pct_per_v"]
    write(tmp_path, "clk_low.txt", *clock(1.018e6))
    write(tmp_path, "clk_high.txt", *clock(1.0e6))
    down = benchpost.line(tmp_path)["f_line_pct_per_v"]
    assert up == pytest.approx(1.0, abs=0.02)
    assert down == pytest.approx(100 * (1 - 1 / 1.018) / 1.8, abs=0.02)


def test_load_shift(tmp_path):
    write(tmp_path, "clk_0.txt", *clock(1.0e6))
    write(tmp_path, "clk_100.txt", *clock(0.97e6))
    assert benchpost.load(tmp_path)["f_shift_pct"] == pytest.approx(3.0, abs=0.05)


def test_quiescent_over_whole_periods(tmp_path):
    time, wave = clock(1.0e6)
    # a current pulse once a period must average to its charge times the frequency
    battery = np.where(((time * 1.0e6) % 1) < 0.1, -10e-6, -1e-6)
    pin = np.full_like(time, -0.5e-6)
    write(tmp_path, "supply.txt", time, wave, battery, pin)
    figures = benchpost.quiescent(tmp_path)
    assert figures["ibat_ua"] == pytest.approx(1.9, rel=0.01)
    assert figures["ipin_ua"] == pytest.approx(0.5, rel=0.01)
    assert figures["iq_ua"] == pytest.approx(2.4, rel=0.01)


def test_missing_trace_fails(tmp_path):
    (tmp_path / "run.log").write_text("f_target_mhz = 1.0\n" + LOG_END)
    assert benchpost.main(["loop", str(tmp_path)]) == 1


def test_garbled_trace_fails(tmp_path):
    (tmp_path / "clk.txt").write_text("0 0 1\n1e-9 1.2 1\n")
    with pytest.raises(ValueError):
        benchpost.loop(tmp_path)


def test_missing_target_fails(tmp_path):
    write(tmp_path, "clk.txt", *clock(1.0e6))
    (tmp_path / "run.log").write_text(LOG_END)
    assert benchpost.main(["loop", str(tmp_path)]) == 1


def test_stopped_clock_fails(tmp_path):
    time = np.linspace(0, 40e-6, 4000)
    write(tmp_path, "clk.txt", time, np.zeros_like(time))
    (tmp_path / "run.log").write_text("f_target_mhz = 1.0\n" + LOG_END)
    assert benchpost.main(["loop", str(tmp_path)]) == 1


def test_main_prints_figures_and_cpu(tmp_path, capsys):
    write(tmp_path, "clk_0.txt", *clock(1.0e6))
    write(tmp_path, "clk_100.txt", *clock(0.99e6))
    (tmp_path / "run.log").write_text(LOG_END)
    assert benchpost.main(["load", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["f_shift_pct"]) == pytest.approx(1.0, abs=0.02)
    assert float(lines["cpu_s"]) == 12.5


def test_end_frequency(tmp_path):
    write(tmp_path, "clk.txt", *clock(0.8e6))
    assert benchpost.end(tmp_path)["f_end_mhz"] == pytest.approx(0.8, rel=1e-3)
