import pytest

import run_cost

CELLS = """* cells
.subckt pair a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u
+ ng=1
.ends
.subckt block a y vdd vss
X1 a m vdd vss pair
X2 m y vdd vss pair
XR y vss vss rppd w=0.5u l=0.5u b=0   ; not a transistor
XC y vss cap_cmim w=2u l=2u
XMH y a vbat vbat sg13_hv_pmos w=1u l=0.5u
.ends block
"""

DECK = """* run at tt
Vclk clk 0 pulse(0 1.2 500n 10n 10n 490n 1u)
.control
tran 10n 5u
rusage time
reset
tran 0.1n 2u
.endc
"""

LOG = ("Total analysis time (seconds) = 2.5\n"
       "Total analysis time (seconds) = 12.0\n")


def write(folder, cells=CELLS, deck=DECK, log=LOG):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)


def test_nested_devices_are_counted_and_passives_are_not(tmp_path, capsys):
    write(tmp_path)
    assert run_cost.main(["block", str(tmp_path)]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[0] == "psp_count = 5"
    assert out[1] == "cpu_s_per_us = 0.500"


def test_unknown_cell_fails(tmp_path):
    write(tmp_path)
    assert run_cost.main(["rail_phase", str(tmp_path)]) == 1


def test_log_without_time_fails(tmp_path):
    write(tmp_path, log="No. of Data Rows : 10\n")
    assert run_cost.main(["block", str(tmp_path)]) == 1


@pytest.mark.parametrize("text, value", [("10n", 1e-8), ("5u", 5e-6), ("2.29u", 2.29e-6),
                                         ("1e-6", 1e-6), ("3meg", 3e6), ("4us", 4e-6)])
def test_spice_numbers(text, value):
    assert run_cost.spice_number(text) == pytest.approx(value)
