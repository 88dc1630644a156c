#!/usr/bin/env python3
"""Model tone spectrum."""

import numpy as np

from datasheet_plot import arguments, command_of, figure, run, save
from glosar import model_bench, records, runs, spectrum

SOURCE = "Real-number model in Icarus, parameters from block runs on the extracted comparator and the schematic sampler and DAC"
POINTS = model_bench.POINTS
TONE_BIN = model_bench.TONE_BIN
SAMPLE_RATE_KHZ = 500.0
FULL_SCALE = 512


def main(argv):
    parser = arguments("Spectrum of the model's 4096-point tone at its worst corner", "doc/model_spectrum.png",
                       "spec folder of a run with the model bench")
    options = parser.parse_args(argv)
    command = command_of(options)

    # Find the corner with the lowest SNDR
    found = []
    for folder in runs.corner_folders(options.folder, "model"):
        record = folder / "model" / "tone_codes.txt"
        print(f"reading {record}")
        codes = records.read_record(record, POINTS)
        if codes.size != POINTS:
            raise ValueError(f"{record} holds {codes.size} codes, not {POINTS}")
        sndr = spectrum.sndr_db(codes, TONE_BIN)
        print(f"{folder.name}: sndr_db = {sndr:.2f}")
        found.append((sndr, runs.record_corner(record), codes))
    sndr, corner, codes = min(found, key=lambda item: item[0])
    sfdr = spectrum.sfdr_db(codes, TONE_BIN)

    # Scale each bin to the power of a full-scale sine
    power, _ = spectrum.power_spectrum(codes, TONE_BIN)
    full_scale = (FULL_SCALE * POINTS) ** 2 / 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(power.size) * SAMPLE_RATE_KHZ / POINTS

    plot, axes = figure()
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlim(0, SAMPLE_RATE_KHZ / 2)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.grid(True)
    worst = f", the worst of {len(found)} corners" if len(found) > 1 else ""
    axes.set_title(f"glosar model, {POINTS}-point tone at {TONE_BIN * SAMPLE_RATE_KHZ / POINTS:.1f} kHz, {corner}{worst}\n"
                   f"SNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dB", fontsize=9)
    save(plot, options.output, command, SOURCE)
    return 0


if __name__ == "__main__":
    run(main, "plot_model_spectrum")
