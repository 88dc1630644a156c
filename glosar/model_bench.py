"""Model bench: block runs, then the real-number model on a tone near Nyquist and on a slow ramp."""

import math
import os
import sys

import numpy as np

from . import blockruns, histogram, model_blocks, model_params, model_sim, records, spectrum

POINTS = 4096
TONE_BIN = 2039
TONE_DBFS = -0.5
RAMP_POINTS = 20480
RAMP_OVERRANGE = 1.05
MISMATCH_SEEDS = (1, 2, 3, 4)
MODEL_SEED = 1

# Long records, run outside CI: 2^18 points, a tone near 10 kHz, and a sine histogram that overdrives both ends
LONG_POINTS = 2 ** 18
LONG_TONE_BIN = 5243
LONG_OVERDRIVE = 1.01


def parameters(signoff):
    """Every parameter of the model at this corner, mismatch and noise included."""
    found = model_blocks.deterministic(signoff)
    found.update(model_blocks.random(signoff, MISMATCH_SEEDS))
    found["ktc"] = 1
    found["seed"] = MODEL_SEED
    return found


def full_scale(found):
    """Half the span of the model's 1024 codes, from its gains and nominal capacitances."""
    total = {side: model_params.SWITCHED_UNITS + found["pad_units"] + 1 + found[f"cpar_{side}"] for side in "pn"}
    lsb = found["vref"] * (1 / total["p"] + 1 / total["n"]) / (found["gain_p"] + found["gain_n"])
    return 512 * lsb, lsb


def tone(amplitude, points=POINTS, tone_bin=TONE_BIN, phase=0.3):
    return amplitude * np.sin(2 * math.pi * tone_bin * np.arange(points) / points + phase)


def main():
    signoff = blockruns.Signoff()
    found = parameters(signoff)
    for name, value in found.items():
        print(f"model_{name} = {value:.6g}")
    scale, lsb = full_scale(found)
    print(f"full_scale_v = {scale:.6g}")
    print(f"model_lsb_mv = {lsb * 1e3:.6g}")

    # Tone near Nyquist at -0.5 dB of the measured full scale
    amplitude = scale * 10 ** (TONE_DBFS / 20)
    codes = model_sim.convert(signoff.folder / "model", "tone", tone(amplitude), found)
    records.write_record(signoff.folder / "model" / "tone_codes.txt", codes,
                         f"model tone, {POINTS} points, bin {TONE_BIN}, {amplitude:.6g} V at {signoff.corner}")
    sndr = spectrum.sndr_db(codes, TONE_BIN)
    print(f"sndr_db = {sndr:.4g}")
    print(f"sfdr_db = {spectrum.sfdr_db(codes, TONE_BIN):.4g}")
    print(f"enob_bits = {spectrum.enob(sndr):.4g}")

    # Slow ramp a little beyond both ends
    ramp = np.linspace(-RAMP_OVERRANGE * scale, RAMP_OVERRANGE * scale, RAMP_POINTS)
    codes = model_sim.convert(signoff.folder / "model", "ramp", ramp, found)
    records.write_record(signoff.folder / "model" / "ramp_codes.txt", codes, f"model ramp, {RAMP_POINTS} points at {signoff.corner}")
    report_linearity(codes, "ramp", "")

    if os.environ.get("SIGNOFF_LONG"):
        long_records(signoff, found, amplitude, scale)
    return 0


def report_linearity(codes, source, suffix):
    """DNL, INL and missing codes of a record; a record that can't give them prints them as failed."""
    try:
        linearity = histogram.dnl_inl(codes, source)
    except ValueError as error:
        print(f"model bench: no linearity from the {source} record: {error}", file=sys.stderr)
        for name in ("dnl_lsb", "inl_lsb", "missing_codes"):
            print(f"{name}{suffix} = failed")
        return
    print(f"dnl_lsb{suffix} = {linearity.max_dnl:.4g}")
    print(f"inl_lsb{suffix} = {linearity.max_inl:.4g}")
    print(f"missing_codes{suffix} = {len(linearity.missing)}")


def long_records(signoff, found, amplitude, scale):
    """A tone near 10 kHz and a sine histogram, each of 2^18 points."""
    codes = model_sim.convert(signoff.folder / "model", "long_tone", tone(amplitude, LONG_POINTS, LONG_TONE_BIN), found, minutes=60)
    records.write_record(signoff.folder / "model" / "long_tone_codes.txt", codes, f"model tone, {LONG_POINTS} points, bin {LONG_TONE_BIN} at {signoff.corner}")
    sndr = spectrum.sndr_db(codes, LONG_TONE_BIN)
    print(f"sndr_10khz_db = {sndr:.4g}")
    print(f"sfdr_10khz_db = {spectrum.sfdr_db(codes, LONG_TONE_BIN):.4g}")
    codes = model_sim.convert(signoff.folder / "model", "long_sine", tone(LONG_OVERDRIVE * scale, LONG_POINTS, LONG_TONE_BIN), found, minutes=60)
    records.write_record(signoff.folder / "model" / "long_sine_codes.txt", codes, f"model sine histogram, {LONG_POINTS} points at {signoff.corner}")
    report_linearity(codes, "sine", "_long")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, blockruns.BlockRunError, model_sim.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
