#!/usr/bin/env python3
"""Comparator decision time against input."""

import argparse
from pathlib import Path

from matplotlib.ticker import FuncFormatter

from datasheet_plot import figure, run, save
from glosar import runs

SOURCE = "Extracted comparator (capacitance only), comparator_speed at dvcm 0"
MARKERS = (("o", "+vstep"), ("v", "-vstep"))


def main(argv):
    parser = argparse.ArgumentParser(description="Decision time of the comparator against its input step")
    parser.add_argument("record", nargs="?", type=Path, default=Path("runs/decision_sweep.txt"),
                        help="record written by make decision-sweep")
    parser.add_argument("--output", type=Path, default=Path("doc/decision_time.png"))
    options = parser.parse_args(argv)

    print(f"reading {options.record}")
    text = options.record.read_text(errors="replace")
    command = runs.recorded_command(text)
    points = runs.sweep_points(text)

    # Draw both polarities at each corner, and list the steps where a polarity was not measured
    plot, axes = figure()
    unmeasured = []
    for index, (corner, sweep) in enumerate(points.items()):
        for polarity, (marker, label) in enumerate(MARKERS):
            decided = [(step * 1e3, pair[polarity]) for step, *pair in sweep if pair[polarity] is not None]
            unmeasured += [f"{corner}, {label} at {step * 1e6:g} uV" for step, *pair in sweep if pair[polarity] is None]
            if decided:
                steps, times = zip(*decided)
                axes.plot(steps, times, marker=marker, linestyle=("-", "--")[polarity], color=f"C{index}",
                          markersize=4, label=f"{corner}, {label}")
    for entry in unmeasured:
        print(f"not measured: {entry}")

    axes.set_xscale("log")
    steps = [step * 1e3 for sweep in points.values() for step, *_ in sweep]
    axes.set_xlim(min(steps) / 1.5, max(steps) * 1.5)
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("input step vstep (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=7)
    axes.set_title("glosar comparator decision time against input, extracted", fontsize=10)
    if unmeasured:
        axes.text(0.98, 0.97, "not measured (the measure found nothing):\n" + "\n".join(unmeasured),
                  transform=axes.transAxes, fontsize=6.5, ha="right", va="top")
    save(plot, options.output, command, SOURCE)
    return 0


if __name__ == "__main__":
    run(main, "plot_decision_time")
