"""Self-checking logic bench and reset test, run in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/glosar_model.sv", "rtl/glosar_sar.sv"]
BENCHES = {
    "logic": ["tests/logic/glosar_logic_tb.sv"],
    "reset": ["tests/logic/glosar_reset_tb.sv", "benches/frame_clocks.sv"],
}

# A hung simulation is stopped here and counts as a crash; both benches end by themselves within a few seconds.
TIMEOUT_S = 300

TROUBLE = re.compile(r"(?im)^.*\b(error|fatal|sorry|unable to)\b.*$")


class BenchError(Exception):
    pass


def run(command, log, timeout=TIMEOUT_S):
    """Run a tool, keep its output in the log, and fail on a non-zero exit, a time-out or a line of trouble."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish within {timeout} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from None
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    if trouble := TROUBLE.search(text):
        raise BenchError(f"{command[0]} printed {trouble[0].strip()!r}; see {log}")
    return text


def count(text, pattern, what):
    """The one whole number that the pattern finds in the output."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError(f"the {what} line is printed {len(found)} times, not once")
    return int(found[0])


def logic_figures(text):
    frames = count(text, r"^logic bench: (\d+) frames checked of \d+ planned", "frames checked")
    planned = count(text, r"^logic bench: \d+ frames checked of (\d+) planned", "frames planned")
    failures = count(text, r"^logic bench: failures (\d+)$", "logic bench failures")
    if planned < 100:
        raise BenchError(f"the logic bench planned only {planned} frames")
    return {"frames": frames, "planned": planned, "failures": failures}


def reset_figures(text):
    samples = count(text, r"^reset test: 7 outputs sampled (\d+) times", "reset samples")
    failures = count(text, r"^reset test: failures (\d+)$", "reset test failures")
    unknown = count(text, r"^reset test: unknown outputs (\d+)$", "unknown outputs")
    if samples < 100:
        raise BenchError(f"the reset test sampled the outputs only {samples} times")
    return {"samples": samples, "failures": failures, "unknown": unknown}


def simulate(name, folder):
    """Compile one bench with the model and the logic, and run it."""
    image = folder / f"{name}.vvp"
    print(f"compiling {' '.join(BENCHES[name])}")
    run(["iverilog", "-g2012", "-o", str(image), *BENCHES[name], *SOURCES], folder / f"{name}_compile.log")
    print(f"running {name}")
    text = run(["vvp", "-n", str(image)], folder / f"{name}.log")
    for line in text.splitlines():
        print(f"  {line}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    logic = logic_figures(simulate("logic", folder))
    reset = reset_figures(simulate("reset", folder))

    print(f"logic bench: {logic['frames']} of {logic['planned']} frames checked, {logic['failures']} failed checks")
    print(f"reset test: {reset['samples']} samples of 7 outputs, {reset['failures']} failed checks")
    print(f"failures = {logic['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
