"""Tests of the readers of signoff runs behind the datasheet's plots."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from glosar import records, runs

CASES = Path(__file__).parent / "cases"


def converter_folder(tmp_path, log="converter_ideal.log", bench="converter_bench_ideal.log"):
    folder = tmp_path / "converter" / "tt"
    (folder / "blocks" / "converter").mkdir(parents=True)
    shutil.copy(CASES / log, folder / "blocks" / "converter" / "run.log")
    shutil.copy(CASES / bench, folder / "command.log")
    return folder


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("1m", 1e-3), ("100M", 0.1), ("2.5meg", 2.5e6), ("0.3", 0.3), ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert runs.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "m", "1mV", "ten"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        runs.spice_number(text)


def test_converter_run_reads_both_logs(tmp_path):
    levels, codes, model, end_levels, end_codes, end_model = runs.converter_run(converter_folder(tmp_path))
    assert levels.tolist() == [-1.05, -0.75, -0.45, -0.15, 0.15, 0.45, 0.75, 1.05]
    assert (model - codes).tolist() == [0, 0, 1, 0, 0, -1, 0, 0]
    assert end_levels.tolist() == [1.19, -1.19]
    assert end_model.tolist() == [1020, 3]


def test_converter_run_fails_without_its_logs(tmp_path):
    folder = converter_folder(tmp_path)
    (folder / "command.log").unlink()
    with pytest.raises(ValueError, match="no converter bench output"):
        runs.converter_run(folder)
    with pytest.raises(ValueError, match="no converter log"):
        runs.converter_run(tmp_path / "absent")
    with pytest.raises(ValueError, match="no runs"):
        runs.corner_folders(tmp_path, "model")


def test_table_that_disagrees_with_the_log_fails(tmp_path):
    folder = converter_folder(tmp_path, log="converter_bent.log")
    with pytest.raises(ValueError, match="does not match"):
        runs.converter_run(folder)


def test_short_or_garbled_table_fails():
    text = (CASES / "converter_bench_ideal.log").read_text()
    with pytest.raises(ValueError, match="9 rows"):
        runs.converter_table(text.replace("  -1.1900        3        3\n", ""))
    with pytest.raises(ValueError, match="rows"):
        runs.converter_table(text.replace("     1020     1020", "     1020     10x0"))
    with pytest.raises(ValueError, match="0 tables"):
        runs.converter_table(text.replace("level (V)", "levels"))


def test_sweep_record():
    text = (CASES / "decision_sweep.txt").read_text()
    assert runs.recorded_command(text).startswith("signoff sim signoff/glosar.toml comparator_speed --corner tt,ss_cold")
    points = runs.sweep_points(text)
    assert list(points) == ["tt", "ss_cold"]
    steps = [step for step, *_ in points["tt"]]
    assert steps == pytest.approx([10e-6, 1e-3, 0.1])
    assert points["tt"][0][1:] == (None, None)
    assert points["tt"][1][1:] == pytest.approx((1.1853, 1.1155))
    assert points["ss_cold"][0][1:] == pytest.approx((1.7239, 1.636))


def test_garbled_sweep_record_fails():
    text = (CASES / "decision_sweep.txt").read_text()
    with pytest.raises(ValueError, match="not a number"):
        runs.sweep_points(text.replace("t_pos=1.7239e-09", "t_pos=1.7x"))
    with pytest.raises(ValueError, match="no t_neg"):
        runs.sweep_points(text.replace("t_neg=1.636e-09, ", ""))
    with pytest.raises(ValueError, match="no comparator_speed runs"):
        runs.sweep_points("signoff sim exit status 2\n")
    with pytest.raises(ValueError, match="0 commands"):
        runs.recorded_command(text.replace("$ signoff", "signoff"))


def test_record_corner(tmp_path):
    records.write_record(tmp_path / "ramp.txt", np.arange(8), "model ramp, 8 points at ss_cold_caplow")
    assert runs.record_corner(tmp_path / "ramp.txt") == "ss_cold_caplow"
    with pytest.raises(ValueError, match="names its corner"):
        runs.record_corner(CASES / "record_short.txt")
    with pytest.raises(ValueError, match="no record file"):
        runs.record_corner(tmp_path / "absent.txt")
