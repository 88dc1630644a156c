"""Tests of the converter bench's figures, read from logs in tests/cases."""

from pathlib import Path

import pytest

from glosar import converter_figures

CASES = Path(__file__).parent / "cases"


def figures_of(name):
    return converter_figures.figures(*converter_figures.read_log((CASES / name).read_text()))


def test_ideal_log():
    found = figures_of("converter_ideal.log")
    assert found["max_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["nonmonotonic_steps"] == 0
    assert found["end_codes_clipped"] == 0
    assert found["lsb_mv"] == pytest.approx(300 / 128)


def test_bent_log():
    found = figures_of("converter_bent.log")
    # One code 3 LSB high: the fit spreads it, and leaves 3 * (1 - 1/8 - x3^2/sum x^2) at that level.
    levels = [(2 * k - 7) / 8 * 1.2 for k in range(8)]
    leverage = 1 / 8 + levels[2] ** 2 / sum(level ** 2 for level in levels)
    assert found["max_error_lsb"] == pytest.approx(3 * (1 - leverage))
    assert found["end_codes_clipped"] == 1


@pytest.mark.parametrize("name", ["converter_missing.log", "converter_moving_bit.log"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        converter_figures.read_log((CASES / name).read_text())


def test_garbled_value_fails():
    text = (CASES / "converter_ideal.log").read_text().replace("code_2              =  1.940000e+02", "code_2 = nan(")
    with pytest.raises(ValueError):
        converter_figures.read_log(text)


def test_command_exits_non_zero_on_missing_file(tmp_path, capsys):
    with pytest.raises(OSError):
        converter_figures.main([str(tmp_path / "run.log")])


def test_command_prints_figures(capsys):
    assert converter_figures.main([str(CASES / "converter_ideal.log")]) == 0
    printed = capsys.readouterr().out
    assert "max_error_lsb = 0" in printed
    assert "end_codes_clipped = 0" in printed


def test_end_point_record(tmp_path):
    from glosar import endpoints

    for name, corner in (("converter_ideal.log", "tt"), ("converter_bent.log", "ff_hot"), ("converter_missing.log", "ss_cold")):
        log = tmp_path / corner / "blocks" / "converter" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text((CASES / name).read_text())
    assert endpoints.describe(tmp_path / "tt") == "tt: +1.190 V reads 1020, -1.190 V reads 3 (within range)"
    assert endpoints.describe(tmp_path / "ff_hot").endswith("(clipped)")
    assert "FAILED" in endpoints.describe(tmp_path / "ss_cold")
    assert "no run log" in endpoints.describe(tmp_path / "absent")
