"""Record of the converter's end points at +-1.19 V, from the converter bench's runs."""

import sys
from pathlib import Path

from . import converter_figures, linearity


def describe(folder):
    """One line for a corner's run: its end codes and whether either sits on a rail, or why there is none."""
    log = folder / "blocks" / "converter" / "run.log"
    if not log.is_file():
        return f"{folder.name}: no run log of the transistor converter, so the bench failed before it"
    try:
        _, _, end_levels, end_codes = converter_figures.read_log(log.read_text(errors="replace"))
    except ValueError as error:
        return f"{folder.name}: FAILED, {error}"
    pairs = ", ".join(f"{level:+.3f} V reads {code:.0f}" for level, code in zip(end_levels, end_codes))
    verdict = "clipped" if linearity.clipped(end_codes) else "within range"
    return f"{folder.name}: {pairs} ({verdict})"


def main(argv):
    runs, corners = Path(argv[0]), argv[1:]
    if not corners:
        raise SystemExit("name at least one corner after the run folder")
    print("End points of the transistor converter, schematic, converter bench run by make endpoints")
    for corner in corners:
        print(describe(runs / corner))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
