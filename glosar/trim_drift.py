"""Table of the trim drift record, from the trim_drift bench's runs."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("trim_code", "residual_27_mv", "residual_cold_mv", "residual_hot_mv")
TEMPERATURES = (("residual_27_mv", "27 C"), ("residual_cold_mv", "-40 C"), ("residual_hot_mv", "125 C"))
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
LARGEST_CODE = 127


def read_log(text):
    """The code and the three residuals that one run printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise ValueError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{match[1]} is not finite: {match[2]!r}")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")

    # Check that the code is a trim code
    code = found["trim_code"]
    if code != round(code) or abs(code) > LARGEST_CODE:
        raise ValueError(f"trim_code {code:g} is not a whole number from -{LARGEST_CODE} to {LARGEST_CODE}")
    found["trim_code"] = int(code)
    return found


def read_runs(folder, samples):
    """Every sample's figures from a bench's run folders, by sample number."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no runs in {folder}")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = SAMPLE_FOLDER.search(run.name)
        if not match:
            raise ValueError(f"{run.name} names no sample")
        log = run / "run.log"
        if not log.is_file():
            raise ValueError(f"sample {match[1]}: no run log in {run}")
        try:
            runs[int(match[1])] = read_log(log.read_text(errors="replace"))
        except ValueError as error:
            raise ValueError(f"sample {match[1]}: {error}") from None
    if len(runs) != samples:
        raise ValueError(f"{folder} holds {len(runs)} samples, not {samples}")
    return dict(sorted(runs.items()))


def table(runs):
    """The record's lines: one a sample, then the largest residual at each temperature."""
    lines = [f"{'sample':>6}  {'code':>5}  " + "  ".join(f"{label + ' (mV)':>12}" for _, label in TEMPERATURES)]
    for sample, figures in runs.items():
        residuals = "  ".join(f"{figures[name]:>12.3f}" for name, _ in TEMPERATURES)
        lines.append(f"{sample:>6}  {figures['trim_code']:>+5d}  {residuals}")
    lines.append("")
    for name, label in TEMPERATURES:
        sample = max(runs, key=lambda number: abs(runs[number][name]))
        lines.append(f"largest residual at {label}: {runs[sample][name]:+.3f} mV (sample {sample}, code {runs[sample]['trim_code']:+d})")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the trim_drift bench's folder in a signoff sim output, spec/trim_drift")
    parser.add_argument("--samples", type=int, required=True, help="the number of samples that must be there")
    arguments = parser.parse_args(argv)
    print(f"trim drift: reading {arguments.runs}", flush=True)
    try:
        runs = read_runs(arguments.runs, arguments.samples)
    except ValueError as error:
        print(f"trim drift: FAILED, {error}")
        return 1
    print("Code found at 27 C by the calibration's search, then the residual offset of that code at each temperature")
    print("\n".join(table(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
