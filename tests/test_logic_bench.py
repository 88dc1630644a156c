"""Tests of the logic bench's runner, and one run of both benches."""

import os
import re
import subprocess
import sys

import pytest

from glosar import logic_bench

LOGIC_LINES = """logic bench: 522 levels, LSB 2.3854 mV from the model
logic bench: 522 frames checked of 522 planned, 55477 checks
logic bench: failures 0
"""

RESET_LINES = """reset test: 7 outputs sampled 384 times, after every clkb edge and every assertion of reset
reset test: failures 2
reset test: unknown outputs 5
"""


def test_figures_are_read():
    assert logic_bench.logic_figures(LOGIC_LINES) == {"frames": 522, "planned": 522, "failures": 0}
    assert logic_bench.reset_figures(RESET_LINES) == {"samples": 384, "failures": 2, "unknown": 5}


@pytest.mark.parametrize("text", [
    LOGIC_LINES.replace("logic bench: failures 0\n", ""),
    LOGIC_LINES + "logic bench: failures 0\n",
    LOGIC_LINES.replace("failures 0", "failures x"),
    LOGIC_LINES.replace("of 522 planned", "of 12 planned"),
    "",
])
def test_garbled_logic_output_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.logic_figures(text)


@pytest.mark.parametrize("text", [
    RESET_LINES.replace("reset test: unknown outputs 5\n", ""),
    RESET_LINES.replace("sampled 384 times", "sampled 3 times"),
    RESET_LINES.replace("failures 2", "failures -2"),
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_figures(text)


def test_tool_trouble_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial $fatal(1, \"stop\"); endmodule\n")
    with pytest.raises(logic_bench.BenchError, match="exited"):
        logic_bench.run(["iverilog", "-g2012", "-o", str(tmp_path / "x.vvp"), str(tmp_path / "missing.sv")], tmp_path / "a.log")
    logic_bench.run(["iverilog", "-g2012", "-o", str(tmp_path / "broken.vvp"), str(broken)], tmp_path / "b.log")
    with pytest.raises(logic_bench.BenchError, match="exited"):
        logic_bench.run(["vvp", "-n", str(tmp_path / "broken.vvp")], tmp_path / "c.log")


def test_hung_simulation_fails(tmp_path):
    endless = tmp_path / "endless.sv"
    endless.write_text("module endless; reg clock = 0; always #1 clock = ~clock; endmodule\n")
    logic_bench.run(["iverilog", "-g2012", "-o", str(tmp_path / "endless.vvp"), str(endless)], tmp_path / "a.log")
    with pytest.raises(logic_bench.BenchError, match="did not finish"):
        logic_bench.run(["vvp", "-n", str(tmp_path / "endless.vvp")], tmp_path / "b.log", timeout=2)


def test_both_benches_pass(tmp_path):
    print("running the logic bench and the reset test")
    done = subprocess.run([sys.executable, "-m", "glosar.logic_bench"], cwd=logic_bench.ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True, timeout=600)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert re.search(r"(?m)^failures = 0$", done.stdout)
    assert re.search(r"(?m)^unknown_outputs = 0$", done.stdout)
    assert re.search(r"(?m)^logic bench: (\d+) of \1 frames checked", done.stdout)
