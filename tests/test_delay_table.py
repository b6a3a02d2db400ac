import pytest

import delay_table

# the ring bench measured 1.18 MHz for the whole 39-stage ring at V_DD = 0.4 V, tt (schematic)
RING_BENCH_MHZ_AT_0V4 = 1.18


def stage(tmp_path, vdd):
    rise, fall, _ = delay_table.run_point("tt", vdd, 5e-9, tmp_path / f"tt_{vdd}")
    return rise, fall


def test_stage_delay_predicts_the_ring(tmp_path):
    rise, fall = stage(tmp_path, 0.4)
    assert rise > 0 and fall > 0
    frequency = 1 / (2 * 39 * (rise + fall) / 2)
    assert frequency / 1e6 == pytest.approx(RING_BENCH_MHZ_AT_0V4, rel=0.25)


def test_delay_falls_with_supply(tmp_path):
    slow = sum(stage(tmp_path, 0.35))
    fast = sum(stage(tmp_path, 0.45))
    # subthreshold: about a decade per 100 mV, never less than a factor of 3
    assert slow > 3 * fast


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(delay_table.CORNERS, "tt", ("nokit_tt", 27))
    with pytest.raises(RuntimeError):
        delay_table.run_point("tt", 0.4, 5e-9, tmp_path / "nokit")
