"""Figures of the transistor converter bench, from its ngspice log."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import linearity

LEVELS = 8
ENDS = 2
LINE = re.compile(r"^\s*(level|code|end_level|end_code)_(\d+)\s*=\s*(\S+)", re.I)


def read_log(text):
    """The eight levels and their codes, and the two end points, from the lines that the deck's measures print."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        key = (match[1].lower(), int(match[2]))
        try:
            value = float(match[3])
        except ValueError:
            raise ValueError(f"{match[1]}_{match[2]} is not a number: {match[3]!r}") from None
        if key in found:
            raise ValueError(f"{match[1]}_{match[2]} is printed twice")
        found[key] = value

    def series(name, count):
        missing = [f"{name}_{index}" for index in range(1, count + 1) if (name, index) not in found]
        if missing:
            raise ValueError(f"the log has no {', '.join(missing)}")
        return np.array([found[(name, index)] for index in range(1, count + 1)])

    levels, codes = series("level", LEVELS), series("code", LEVELS)
    end_levels, end_codes = series("end_level", ENDS), series("end_code", ENDS)
    return levels, whole(codes), end_levels, whole(end_codes)


def whole(codes):
    """Codes read from bridged output bits must be whole numbers; a fraction means a bit was caught moving."""
    rounded = np.round(codes)
    if np.any(np.abs(codes - rounded) > 0.05):
        raise ValueError(f"a code is not a whole number: {codes.tolist()}")
    return rounded


def figures(levels, codes, end_levels, end_codes):
    offset, gain = linearity.fit_line(levels, codes)
    return {
        "max_error_lsb": linearity.max_error_lsb(levels, codes),
        "nonmonotonic_steps": linearity.nonmonotonic_steps(levels, codes),
        "end_codes_clipped": linearity.clipped(end_codes),
        "lsb_mv": 1000.0 / gain,
    }


def main(argv):
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"reading {log}")
    levels, codes, end_levels, end_codes = read_log(log.read_text(errors="replace"))
    residuals = linearity.residuals_lsb(levels, codes)
    print("level (V)   code   error after fit (LSB)")
    for level, code, residual in zip(levels, codes, residuals):
        print(f"{level:+9.4f} {code:6.0f} {residual:+8.2f}")
    for level, code in zip(end_levels, end_codes):
        print(f"{level:+9.4f} {code:6.0f}   end point")
    for name, value in figures(levels, codes, end_levels, end_codes).items():
        print(f"{name} = {round(value, 4):g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"converter figures: {error}", file=sys.stderr)
        sys.exit(1)
