"""Shared set-up of the datasheet's plots."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

WHOLE_RUN = Path("build/signoff/glosar/spec")
WHOLE_RUN_COMMAND = "signoff run signoff/glosar.toml"
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
CAPTION_WIDTH = 110
CAPTION_LINE = 0.026


def arguments(description, default_output, folder_help):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", type=Path, default=WHOLE_RUN, help=folder_help)
    parser.add_argument("--command", help="command that made the run, for the caption (needed unless the folder is the whole run's)")
    parser.add_argument("--output", type=Path, default=Path(default_output))
    return parser


def command_of(options):
    """The command named in the caption; a run other than the whole one must be named by the caller."""
    if options.command:
        return options.command
    if options.folder.resolve() == (ROOT / WHOLE_RUN).resolve() or options.folder == WHOLE_RUN:
        return WHOLE_RUN_COMMAND
    raise ValueError(f"say which command made {options.folder} with --command")


def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), **options)


def save(figure, output, caption, source):
    """Write the picture with its source and its run under the plot."""
    lines = textwrap.wrap(f"{source}. Run: {caption}", CAPTION_WIDTH)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + CAPTION_LINE * len(lines), 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)

    # Store the picture with a palette of 64 colours to keep it small
    with Image.open(output) as picture:
        small = picture.convert("RGB").quantize(colors=64)
    small.save(output, optimize=True)
    print(f"wrote {output}")


def run(main, name):
    """Run a plot script, and turn a missing or unreadable input into a message and exit status 1."""
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        sys.exit(1)
