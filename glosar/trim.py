"""Offset trim figures from the comparator_trim bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np

BITS = 7
LARGEST = 2**BITS - 1
MEASURED_PAIRS = (5, 6)
CODES = sorted({0} | {sign * code for sign in (1, -1)
                      for code in [2**bit for bit in range(BITS)] + [2**bit - 1 for bit in MEASURED_PAIRS] + [LARGEST]})
LINE = re.compile(r"^trim code (-?\d+): offset (\S+) mV\s*$")
LOST = re.compile(r"^trim code (-?\d+): offset outside")


def read_offsets(text):
    """Offsets in mV by signed code, once every code that the figures need is there."""
    offsets = {}
    for line in text.splitlines():
        lost = LOST.match(line)
        if lost:
            raise ValueError(f"the bisection lost code {lost.group(1)} outside its widened window")
        found = LINE.match(line)
        if not found:
            continue
        code, value = int(found.group(1)), float(found.group(2))
        if not np.isfinite(value):
            raise ValueError(f"code {code} has offset {found.group(2)}")
        if code in offsets:
            raise ValueError(f"code {code} is printed twice")
        offsets[code] = value
    missing = [code for code in CODES if code not in offsets]
    if missing:
        raise ValueError(f"no offset for codes {missing}")
    return offsets


def side_steps(offsets, sign):
    """Steps between neighbouring codes moving away from zero on one side, in the direction of the code.

    Each step where the lowest bit to change is a measured pair's bit is that pair's difference,
    the rest add and remove the bits' weights measured alone."""
    weights = [sign * (offsets[sign * 2**bit] - offsets[0]) for bit in range(BITS)]
    steps = []
    for code in range(LARGEST):
        bit = (~code & (code + 1)).bit_length() - 1
        if bit in MEASURED_PAIRS:
            steps.append(sign * (offsets[sign * 2**bit] - offsets[sign * (2**bit - 1)]))
        else:
            steps.append(weights[bit] - sum(weights[:bit]))
    return steps


def figures(offsets):
    """Largest step, smaller reach of the two largest codes, count of non-monotonic steps and the median step."""
    steps = np.array(side_steps(offsets, 1) + side_steps(offsets, -1))
    median = float(np.median(steps))
    wrong = int(np.count_nonzero((steps <= 0) | (steps > 2 * median)))
    reach = min(offsets[LARGEST] - offsets[0], offsets[0] - offsets[-LARGEST])
    return {"step_mv": float(steps.max()), "range_mv": float(reach), "nonmonotonic": wrong,
            "median_step_mv": median, "zero_offset_mv": offsets[0]}


def main(argv):
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    print(f"trim: reading {log}")
    if not log.is_file():
        print(f"trim: no {log}", file=sys.stderr)
        return 1
    try:
        values = figures(read_offsets(log.read_text(errors="replace")))
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
