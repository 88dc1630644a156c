#!/usr/bin/env python3
"""Converter error plot."""

import numpy as np

from datasheet_plot import arguments, command_of, figure, run, save
from glosar import linearity, runs

SOURCE = ("Transistor converter: schematic sampler and DAC, extracted comparator. Model: block runs at the same corner, "
          "no mismatch or noise")


def main(argv):
    parser = arguments("Error after the fit of the transistor converter at each corner, and the model's codes",
                       "doc/converter.png", "spec folder of a run with the converter bench")
    options = parser.parse_args(argv)
    command = command_of(options)
    folders = runs.corner_folders(options.folder, "converter")
    plot, (error, difference) = figure(2, 1, sharex=True, height_ratios=(2, 1))

    # Draw each corner's transistor error, the model's error under the same fit, and their difference
    for index, folder in enumerate(folders):
        print(f"reading {folder}")
        levels, codes, model, end_levels, end_codes, end_model = runs.converter_run(folder)
        colour = f"C{index}"
        offset, gain = linearity.fit_line(levels, codes)
        error.plot(levels, linearity.residuals_lsb(levels, codes), "o-", color=colour, markersize=4, label=folder.name)
        error.plot(levels, model - (offset + gain * levels), "s", color=colour, markersize=6, fillstyle="none")
        all_levels = np.concatenate([levels, end_levels])
        difference.plot(all_levels, np.concatenate([model - codes, end_model - end_codes]), "s", color=colour,
                        markersize=5, fillstyle="none")

    error.plot([], [], "s", color="gray", fillstyle="none", label="model")
    error.set_ylabel("error after fit (LSB)")
    error.legend(fontsize=7, ncol=3)
    error.grid(True)
    difference.set_xlabel("differential input (V)")
    difference.set_ylabel("model - transistor\n(codes)")
    difference.grid(True)
    error.set_title("glosar converter codes: transistor (filled) and model (open)", fontsize=10)
    save(plot, options.output, command, SOURCE)
    return 0


if __name__ == "__main__":
    run(main, "plot_converter")
