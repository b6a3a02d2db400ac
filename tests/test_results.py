import json

import pytest

import results

LIMITS = {"spec": [
    {"name": "lock", "figure": "loop.lock_error_pct", "min": -4, "max": 4, "unit": "%"},
    {"name": "wake_time", "figure": "wake.t_settle_us", "max": 100, "unit": "us"},
]}


def make_run(tmp_path):
    run = tmp_path / "run"
    (run / "spec" / "loop" / "tt").mkdir(parents=True)
    (run / "spec" / "wake" / "tt_iload_0.0").mkdir(parents=True)
    (run / "spec" / "wake" / "slow_cold_iload_0.0001").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "lock,tt,1.5,%,schematic\n"
        "lock,slow_cold,2.5,%,layout\n"
        "wake_time,tt iload=0.0,40.0,us,schematic\n"
        "wake_time,slow_cold iload=0.0001,120.0,us,schematic\n")
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"items": [
        {"name": "lock", "status": "pass"}, {"name": "wake_time", "status": "fail"}],
        "notes": ["stretch row quiescent_stretch, missed on the schematic: 2.6 uA (at most 2) at tt"]}}}))
    (run / "spec" / "loop" / "tt" / "run.log").write_text("vdd_lock            =  3.9e-01 from= 8.5e-05\n")
    (run / "spec" / "loop" / "tt" / "post.log").write_text("lock_error_pct = 1.5\ncpu_s = 100.0\n")
    (run / "spec" / "wake" / "tt_iload_0.0" / "post.log").write_text("cpu_s = 50.0\n")
    (run / "spec" / "wake" / "slow_cold_iload_0.0001" / "post.log").write_text("cpu_s = 70.0\n")
    stopped = run / "spec" / "wake" / "fast_hot_iload_0"
    stopped.mkdir(parents=True)
    (stopped / "run.log").write_text("Timestep too small\nvdd_peak_v          =  9.9e-01 at= 3e-05\n")
    return run


def test_tables(tmp_path):
    run = make_run(tmp_path)
    rows = results.rows_table(run, LIMITS)
    assert "| lock | loop.lock_error_pct | at least -4 and at most 4 % | 1.5 | 2.5 |  | pass, extracted and schematic |" in rows
    stretch = results.rows_table(run, {"spec": [{"name": "quiescent_stretch", "figure": "quiescent.iq_ua",
                                                 "max": 2, "stretch": True}]})
    assert stretch[-1].endswith("| missed, stretch |")
    unmeasured = results.rows_table(run, {"spec": [{"name": "drift", "figure": "drift.f", "max": 1}]})
    assert unmeasured[-1].endswith("| not run |")
    assert any(line.startswith("| wake_time |") and "| 40 | 120 |" in line and "fail" in line for line in rows)
    benches, cpu = results.bench_table(run)
    assert cpu == pytest.approx(220.0)
    assert "| loop | vdd_lock | 0.39 |  |  | no row |" in benches
    marked, _ = results.bench_table(run, results.bench_netlists(run, LIMITS))
    assert "| loop | vdd_lock | 0.39 |  |  | extracted and schematic |" in marked
    assert not any("0.99" in line for line in benches)


def test_readme_is_rewritten_between_markers(tmp_path):
    run = make_run(tmp_path)
    readme = tmp_path / "README.md"
    begin, end = results.markers("run")
    readme.write_text(f"intro\n{begin}\nstale figures\n{end}\noutro\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "lock"\nfigure = "loop.lock_error_pct"\nmin = -4\nmax = 4\n')
    assert results.main([str(run), str(readme), str(limits)]) == 0
    text = readme.read_text()
    assert text.startswith("intro\n") and text.endswith("\noutro\n")
    assert "stale figures" not in text and "Sum of cpu_s over every run: 220 s." in text


def test_missing_run_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("\n".join(results.markers("none")) + "\n")
    limits = tmp_path / "limits.toml"
    limits.write_text("")
    assert results.main([str(tmp_path / "none"), str(readme), str(limits)]) == 1


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        results.corner_of("nokit_corner")


def test_readme_without_markers_fails(tmp_path):
    run = make_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text("\n".join(results.markers("rail_fcomp")) + "\n")
    limits = tmp_path / "limits.toml"
    limits.write_text("")
    assert results.main([str(run), str(readme), str(limits)]) == 1
