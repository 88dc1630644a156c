"""Tests of the offset trim figures on known offsets."""

from pathlib import Path

import pytest

from glosar import trim, trim_drift

CASES = Path(__file__).parent / "cases"


def case_figures(name):
    return trim.figures(trim.read_offsets((CASES / name).read_text()))


def test_linear_trim_steps_by_its_lsb():
    values = case_figures("trim_linear.log")
    assert values["step_mv"] == pytest.approx(0.3)
    assert values["median_step_mv"] == pytest.approx(0.3)
    assert values["range_mv"] == pytest.approx(0.3 * 127)
    assert values["nonmonotonic"] == 0
    assert values["zero_offset_mv"] == pytest.approx(0.1)


def test_short_msb_steps_back_once_a_side():
    values = case_figures("trim_short_msb.log")
    assert values["nonmonotonic"] == 2
    assert values["step_mv"] == pytest.approx(0.3)
    assert values["range_mv"] == pytest.approx(0.3 * 127 - 0.9)


def test_long_bit_five_steps_too_far_twice_a_side():
    # Bit 5 turns on at 31 to 32 and at 95 to 96.
    values = case_figures("trim_long_bit5.log")
    assert values["nonmonotonic"] == 4
    assert values["step_mv"] == pytest.approx(0.7)


def test_reversed_trim_reads_negative_range():
    values = case_figures("trim_reversed.log")
    assert values["range_mv"] == pytest.approx(-0.3 * 127)
    assert values["nonmonotonic"] == 254


def test_steps_cover_every_pair_of_neighbouring_codes():
    offsets = trim.read_offsets((CASES / "trim_linear.log").read_text())
    assert len(trim.side_steps(offsets, 1)) == 127
    assert len(trim.side_steps(offsets, -1)) == 127


@pytest.mark.parametrize("name", ["trim_missing.log", "trim_lost.log", "trim_garbled.log"])
def test_incomplete_logs_fail(name):
    with pytest.raises(ValueError):
        trim.read_offsets((CASES / name).read_text())


def test_main_fails_without_a_log(tmp_path):
    assert trim.main([str(tmp_path)]) == 1


def test_drift_run_reads_code_and_residual():
    values = trim_drift.read_run(CASES / "trim_drift_search.log")
    assert values["trim_code"] == 79
    assert values["held_code"] == 79
    assert values["residual_mv"] == pytest.approx(-0.49805)


@pytest.mark.parametrize("name", ["trim_drift_missing.log", "trim_drift_fraction.log", "no_such_run.log"])
def test_drift_run_without_its_figures_fails(name):
    with pytest.raises(ValueError):
        trim_drift.read_run(CASES / name)
