"""Tests of the reader of code records."""

from pathlib import Path

import numpy as np
import pytest

from glosar import records

CASES = Path(__file__).parent / "cases"


def test_reads_codes_past_comments_and_blank_lines():
    codes = records.read_record(CASES / "record_short.txt")
    assert codes.tolist() == [511, 511, 512, 512, 513, 514, 514, 515]


def test_short_record_fails():
    with pytest.raises(ValueError, match="fewer than"):
        records.read_record(CASES / "record_short.txt", minimum=9)


@pytest.mark.parametrize("name", [
    "no_such_record.txt",
    "record_empty.txt",
    "record_garbled.txt",
    "record_fraction.txt",
    "record_out_of_range.txt",
    "record_negative.txt",
])
def test_bad_record_fails(name):
    with pytest.raises(ValueError):
        records.read_record(CASES / name)


def test_written_record_reads_back(tmp_path):
    codes = np.array([0, 1, 512, 1023])
    records.write_record(tmp_path / "codes.txt", codes, heading="four codes")
    assert records.read_record(tmp_path / "codes.txt").tolist() == codes.tolist()
    with pytest.raises(ValueError):
        records.write_record(tmp_path / "bad.txt", [1024])
