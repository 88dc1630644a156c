"""SAR sequence smoke test."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_sar_sequence(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")

    # Compile the testbench with the RTL
    image = tmp_path / "sar_sequence.vvp"
    print("compiling tests/sar_sequence_tb.sv")
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(ROOT / "tests" / "sar_sequence_tb.sv"),
         str(ROOT / "rtl" / "glosar_sar.sv")],
        check=True,
    )

    # Run it and read the closing count
    print("running the testbench")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert counts, "the testbench printed no result line"
    passed, failed = (int(value) for value in counts[-1])
    assert failed == 0, f"{failed} checks failed"
    assert passed > 0
    assert "FAIL" not in result.stdout
    assert "ERROR" not in result.stdout + result.stderr
