"""DNL and INL from code histograms."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .records import CODES, checked_codes, read_record

# Mean hits a code of the inner range must get
MINIMUM_HITS = 16

# Correlation of code with sample index that a ramp record must reach, rising or falling
RAMP_CORRELATION = 0.99


@dataclass
class Linearity:
    dnl: np.ndarray      # codes 1 to 1022, in LSB
    inl: np.ndarray      # transitions 1 to 1023, end-point, in LSB
    missing: list

    @property
    def max_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def max_inl(self):
        return float(np.max(np.abs(self.inl)))


def hits(codes):
    codes = checked_codes(codes, MINIMUM_HITS * (CODES - 2))
    counts = np.bincount(codes.astype(int), minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the record must reach both end codes, 0 and 1023, so that every inner code is whole")
    return counts


def from_transitions(transitions):
    """DNL of codes 1 to 1022 and end-point INL of transitions 1 to 1023."""
    widths = np.diff(transitions)
    lsb = (transitions[-1] - transitions[0]) / (CODES - 2)
    if lsb <= 0:
        raise ValueError("the inner codes have no width at all")
    dnl = widths / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(CODES - 1)

    # A code no sample reached has no width
    missing = [int(code) for code in np.flatnonzero(widths == 0) + 1]
    return Linearity(dnl=dnl, inl=inl, missing=missing)


def ramp(codes):
    """Linearity from a slow ramp, rising or falling, that reaches both end codes."""
    codes = checked_codes(codes, MINIMUM_HITS * (CODES - 2))
    correlation = np.corrcoef(np.arange(codes.size), codes)[0, 1]
    if not abs(correlation) >= RAMP_CORRELATION:
        raise ValueError(f"the codes do not follow a ramp (correlation with time {correlation:.3f})")
    counts = hits(codes)

    # Transition k lies where the hits below code k end
    below = np.cumsum(counts)[:-1]
    return from_transitions(below.astype(float))


def sine(codes):
    """Linearity from a sine that overdrives both ends, with the arcsine density removed."""
    counts = hits(codes)
    below = np.cumsum(counts)[:-1] / counts.sum()
    return from_transitions(-np.cos(np.pi * below))


def dnl_inl(codes, source="ramp"):
    """Linearity of a record made by a ramp or by a sine."""
    if source == "ramp":
        return ramp(codes)
    if source == "sine":
        return sine(codes)
    raise ValueError(f"a record comes from a ramp or a sine, not {source!r}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m glosar.histogram", description="DNL and INL of a record of codes")
    parser.add_argument("kind", choices=["ramp", "sine"], help="input that made the record")
    parser.add_argument("record", help="file of codes, one a line")
    options = parser.parse_args(argv)

    print(f"reading {options.record}")
    codes = read_record(options.record)
    found = dnl_inl(codes, options.kind)
    print(f"points = {codes.size}")
    print(f"max_dnl_lsb = {found.max_dnl:.3f}")
    print(f"max_inl_lsb = {found.max_inl:.3f}")
    print(f"missing_codes = {len(found.missing)}")
    if found.missing:
        print("missing: " + " ".join(str(code) for code in found.missing))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"histogram: {error}", file=sys.stderr)
        sys.exit(1)
