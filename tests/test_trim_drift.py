"""Tests of the trim drift record's table."""

from pathlib import Path

import pytest

from glosar import trim_drift

CASES = Path(__file__).parent / "cases"
RUNS = CASES / "trim_drift_runs"


def test_reads_the_code_and_residuals():
    figures = trim_drift.read_log((RUNS / "tt_sample_1" / "run.log").read_text())
    assert figures == {
        "trim_code": -8,
        "residual_27_mv": pytest.approx(-0.0244141),
        "residual_cold_mv": pytest.approx(-0.170898),
        "residual_hot_mv": pytest.approx(0.395508),
    }


@pytest.mark.parametrize("name, message", [
    ("trim_drift_garbled.log", "not a number"),
    ("trim_drift_no_hot.log", "printed no residual_hot_mv"),
    ("trim_drift_fractional_code.log", "not a whole number"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(ValueError, match=message):
        trim_drift.read_log((CASES / name).read_text())


def test_figure_printed_twice_fails():
    text = (RUNS / "tt_sample_2" / "run.log").read_text()
    with pytest.raises(ValueError, match="twice"):
        trim_drift.read_log(text + "residual_27_mv = 0.1\n")


def test_table_names_the_largest_residuals():
    lines = trim_drift.table(trim_drift.read_runs(RUNS, 2))
    assert lines[1].split() == ["1", "-8", "-0.024", "-0.171", "0.396"]
    assert lines[2].split() == ["2", "+8", "0.015", "-0.005", "-0.015"]
    assert "largest residual at -40 C: -0.171 mV (sample 1, code -8)" in lines
    assert "largest residual at 125 C: +0.396 mV (sample 1, code -8)" in lines


def test_missing_samples_fail():
    with pytest.raises(ValueError, match="holds 2 samples, not 20"):
        trim_drift.read_runs(RUNS, 20)
    with pytest.raises(ValueError, match="no runs"):
        trim_drift.read_runs(CASES / "no_such_runs", 20)


def test_main_reports_a_failed_record(capsys):
    assert trim_drift.main([str(RUNS), "--samples", "2"]) == 0
    assert "largest residual at 27 C" in capsys.readouterr().out
    assert trim_drift.main([str(CASES / "no_such_runs"), "--samples", "2"]) == 1
    assert "FAILED" in capsys.readouterr().out
