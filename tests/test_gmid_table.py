import pytest

import gmid_table

THERMAL_VOLTAGE = 0.025852  # kT/q at 27 C

def test_weak_inversion_limit(tmp_path):
    rows = gmid_table.run("hv_nmos", "tt", tmp_path)
    long_channel = [row for row in rows if row[2] == 4.0]
    weak = [row for row in long_channel if 0.25 <= row[3] <= 0.35]
    strong = [row for row in long_channel if row[3] >= 1.4]
    assert weak and strong
    # gm/ID of a MOS never exceeds 1/U_T and sits near 1/(n U_T) with n of 1.2 to 1.6 in weak inversion
    for row in weak:
        assert 1 / (1.6 * THERMAL_VOLTAGE) < row[6] < 1 / THERMAL_VOLTAGE
    # current grows with V_GS, and gm/ID falls towards strong inversion
    assert strong[-1][5] > 100 * weak[0][5]
    assert strong[-1][6] < weak[0][6] / 3


def test_pmos_current_has_the_same_sign(tmp_path):
    rows = gmid_table.run("hv_pmos", "tt", tmp_path)
    assert all(row[5] > 0 for row in rows)
    assert max(row[5] for row in rows) > 1e-6


def test_failed_simulation_raises(tmp_path, monkeypatch):
    monkeypatch.setitem(gmid_table.DEVICES, "hv_nmos",
                        ("nokit_nmos",) + gmid_table.DEVICES["hv_nmos"][1:])
    with pytest.raises(RuntimeError):
        gmid_table.run("hv_nmos", "tt", tmp_path)
