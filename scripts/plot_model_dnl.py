#!/usr/bin/env python3
"""Model DNL and INL plot."""

import numpy as np

from datasheet_plot import arguments, command_of, figure, run, save
from glosar import histogram, records, runs

SOURCE = "Real-number model in Icarus, parameters from block runs on the extracted comparator and the schematic sampler and DAC"

# Records in order of preference: the long sine of make long, then the ramp of every model run
RECORDS = (("long_sine_codes.txt", "sine", "2^18-point sine histogram"), ("ramp_codes.txt", "ramp", "20480-point ramp"))


def main(argv):
    parser = arguments("DNL and INL of the model from its long sine record, or else from its ramp",
                       "doc/model_dnl.png", "spec folder of a run with the model bench (make long's or a whole run's)")
    options = parser.parse_args(argv)
    command = command_of(options)
    folders = runs.corner_folders(options.folder, "model")

    # Take the long sine where the run has one, and the corner with the largest INL
    name, kind, description = next((entry for entry in RECORDS if (folders[0] / "model" / entry[0]).is_file()), RECORDS[-1])
    found = []
    for folder in folders:
        record = folder / "model" / name
        print(f"reading {record}")
        linearity = histogram.dnl_inl(records.read_record(record), kind)
        print(f"{folder.name}: dnl_lsb = {linearity.max_dnl:.3f}, inl_lsb = {linearity.max_inl:.3f}, "
              f"missing_codes = {len(linearity.missing)}")
        found.append((linearity.max_inl, runs.record_corner(record), linearity))
    _, corner, linearity = max(found, key=lambda item: item[0])

    plot, (dnl, inl) = figure(2, 1, sharex=True)
    dnl.plot(np.arange(1, 1023), linearity.dnl, linewidth=0.6)
    dnl.set_ylabel("DNL (LSB)")
    dnl.grid(True)
    inl.plot(np.arange(1, 1024), linearity.inl, linewidth=0.8, color="C1")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    inl.set_xlim(0, 1023)
    inl.grid(True)
    worst = f", the largest INL of {len(found)} corners" if len(found) > 1 else ""
    dnl.set_title(f"glosar model, {description}, {corner}{worst}\n"
                  f"DNL {linearity.max_dnl:.2f} LSB, INL {linearity.max_inl:.2f} LSB (end point), "
                  f"{len(linearity.missing)} missing codes", fontsize=9)
    save(plot, options.output, command, SOURCE)
    return 0


if __name__ == "__main__":
    run(main, "plot_model_dnl")
