import pytest

import cpu_time


def test_times_of_each_analysis_add_up(tmp_path, capsys):
    (tmp_path / "run.log").write_text(
        "No. of Data Rows : 10\n"
        "Total analysis time (seconds) = 3.5\n"
        "Total analysis time (seconds) = 12.25\n")
    assert cpu_time.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "cpu_s = 15.8"


def test_log_without_time_fails(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = \n")
    assert cpu_time.main([str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    assert cpu_time.main([str(tmp_path)]) == 1


def test_garbled_number_is_not_read():
    with pytest.raises(ValueError):
        cpu_time.cpu_seconds("Total analysis time (seconds) = fast\n")
