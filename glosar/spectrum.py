"""Dynamic figures of a coherently sampled tone."""

import argparse
import math
import sys

import numpy as np

from .records import checked_codes, read_record

MINIMUM_POINTS = 1024


def power_spectrum(codes, tone_bin):
    """One-sided power of bins 0 to N/2 of a record with its mean removed, rectangular window."""
    codes = checked_codes(codes, MINIMUM_POINTS)
    points = codes.size
    if points & (points - 1):
        raise ValueError(f"the record length {points} is not a power of two")
    if int(tone_bin) != tone_bin or not 0 < tone_bin < points // 2:
        raise ValueError(f"the tone bin {tone_bin} is not a whole number between 0 and {points // 2}")
    tone_bin = int(tone_bin)
    if math.gcd(tone_bin, points) != 1:
        raise ValueError(f"the tone bin {tone_bin} shares a factor with {points}, so the samples repeat their phases")

    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:-1] *= 2

    # Refuse a record whose tone is not where it was asked for
    largest = 1 + int(np.argmax(spectrum[1:]))
    if largest != tone_bin:
        raise ValueError(f"the largest bin is {largest}, not the tone bin {tone_bin}")
    return spectrum, tone_bin


def sndr_db(codes, tone_bin):
    """Tone power over the power of every other bin from 1 to N/2."""
    spectrum, tone_bin = power_spectrum(codes, tone_bin)
    signal = spectrum[tone_bin]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion at all, so its SNDR is unbounded")
    return float(10 * np.log10(signal / rest))


def sfdr_db(codes, tone_bin):
    """Tone power over the largest other bin from 1 to N/2."""
    spectrum, tone_bin = power_spectrum(codes, tone_bin)
    others = np.delete(spectrum[1:], tone_bin - 1)
    if others.max() <= 0:
        raise ValueError("the record holds no spur at all, so its SFDR is unbounded")
    return float(10 * np.log10(spectrum[tone_bin] / others.max()))


def enob(sndr):
    return (sndr - 1.76) / 6.02


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m glosar.spectrum", description="SNDR of a record of codes")
    parser.add_argument("record", help="file of codes, one a line")
    parser.add_argument("--bin", type=int, required=True, help="FFT bin of the tone")
    options = parser.parse_args(argv)

    print(f"reading {options.record}")
    codes = read_record(options.record, MINIMUM_POINTS)
    sndr = sndr_db(codes, options.bin)
    print(f"points = {codes.size}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr_db(codes, options.bin):.3f}")
    print(f"enob = {enob(sndr):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
