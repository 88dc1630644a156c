"""Readers of signoff runs for the datasheet's plots."""

import re
from pathlib import Path

import numpy as np

from . import converter_figures

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
TABLE_HEADING = re.compile(r"^\s*level \(V\)\s+transistor\s+model\s*$")
TABLE_ROW = re.compile(r"^\s*([-+]?\d+\.\d+)\s+(-?\d+)\s+(-?\d+)\s*$")
SWEEP_LINE = re.compile(r"^comparator_speed (\S+) (.*?): (.*)$")
FIELD = re.compile(r"^(\w+)=(\S*)$")


def spice_number(text):
    """A number as SPICE writes it, with its scale suffix (10u, 1m, 2.5meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def corner_folders(spec, bench):
    """The run folders of one bench, one for each corner and set of parameters, by name."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise ValueError(f"no runs of {bench} in {spec}")
    found = sorted(path for path in folder.iterdir() if path.is_dir())
    if not found:
        raise ValueError(f"{folder} holds no run folders")
    return found


def recorded_command(text):
    """The command that a record of make long or make decision-sweep ran, from its line starting with $."""
    commands = [line[2:].strip() for line in text.splitlines() if line.startswith("$ ")]
    if len(commands) != 1:
        raise ValueError(f"the record names {len(commands)} commands, not one")
    return commands[0]


def record_corner(path):
    """The corner named at the end of a code record's heading (# model ramp, 20480 points at tt)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no record file {path}")
    with path.open(errors="replace") as lines:
        heading = lines.readline().strip()
    match = re.match(r"^#.* at (\w+)$", heading)
    if not match:
        raise ValueError(f"{path} has no heading that names its corner: {heading!r}")
    return match[1]


def converter_table(text):
    """Levels with the transistor's and the model's codes, from the table that the converter bench prints."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if TABLE_HEADING.match(line)]
    if len(starts) != 1:
        raise ValueError(f"the converter bench's log holds {len(starts)} tables of levels, not one")
    rows = []
    for line in lines[starts[0] + 1:]:
        match = TABLE_ROW.match(line)
        if not match:
            break
        rows.append((float(match[1]), int(match[2]), int(match[3])))
    expected = converter_figures.LEVELS + converter_figures.ENDS
    if len(rows) != expected:
        raise ValueError(f"the table of levels holds {len(rows)} rows, not {expected}")
    levels, transistor, model = (np.array(column) for column in zip(*rows))
    return levels, transistor, model


def converter_run(folder):
    """One corner of the converter bench: the levels, the transistor's codes from its ngspice log, the model's codes."""
    folder = Path(folder)
    log = folder / "blocks" / "converter" / "run.log"
    if not log.is_file():
        raise ValueError(f"no converter log {log}")
    levels, codes, end_levels, end_codes = converter_figures.read_log(log.read_text(errors="replace"))
    command_log = folder / "command.log"
    if not command_log.is_file():
        raise ValueError(f"no converter bench output {command_log}")
    table_levels, transistor, model = converter_table(command_log.read_text(errors="replace"))

    # Check that the bench's table repeats the ngspice log
    all_levels = np.concatenate([levels, end_levels])
    if not np.allclose(table_levels, all_levels, atol=1e-4) or np.any(transistor != np.concatenate([codes, end_codes])):
        raise ValueError(f"the table of levels in {command_log} does not match {log}")
    return levels, codes, model[:converter_figures.LEVELS], end_levels, end_codes, model[converter_figures.LEVELS:]


def sweep_points(text):
    """Decision times of a comparator_speed sweep: {corner: [(vstep in V, t_pos in ns or None, t_neg in ns or None)]}.

    signoff voids a run whose measure found nothing, so both of its times are None.
    """
    points = {}
    for line in text.splitlines():
        match = SWEEP_LINE.match(line)
        if not match:
            continue
        corner, where, values = match[1], match[2], match[3]
        parameters = dict(FIELD.match(item).groups() for item in where.split() if FIELD.match(item))
        if "vstep" not in parameters:
            raise ValueError(f"a run of the sweep has no vstep: {line!r}")
        step = spice_number(parameters["vstep"])
        if re.match(r"^the measure .+ found nothing", values):
            points.setdefault(corner, []).append((step, None, None))
            continue

        # Read every figure of a run that printed them
        fields = {}
        for item in values.split(", "):
            field = FIELD.match(item.strip())
            if not field:
                raise ValueError(f"cannot read {item!r} in {line!r}")
            fields[field[1]] = field[2]
        times = []
        for name in ("t_pos", "t_neg"):
            if name not in fields:
                raise ValueError(f"a run of the sweep printed no {name}: {line!r}")
            try:
                times.append(float(fields[name]) * 1e9)
            except ValueError:
                raise ValueError(f"{name} is not a number in {line!r}") from None
        points.setdefault(corner, []).append((step, *times))
    if not points:
        raise ValueError("the record holds no comparator_speed runs")
    return {corner: sorted(runs) for corner, runs in points.items()}
