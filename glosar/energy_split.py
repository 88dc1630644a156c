"""Comparator energy by block and by net."""

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CELL = "glosar_comparator"
SUPPLY = "vdd"
GROUND = "vss"
RAILS = (SUPPLY, GROUND)
GROUND_NAMES = ("0", "gnd")
BENCH = "comparator_speed"
CHECK_FJ = 0.5
SWITCHING_FRACTION = 0.1

BLOCKS = {
    "trim": "trim",
    "clock": "clock buffer",
    "precharge": "precharge of dip and din",
    "latch": "latch",
    "stop": "stop inverters",
    "srlatch": "set-reset latch",
    "rails": "tied to the rails",
}

# Nets that a block drives, matched on the whole net name
DRIVEN = {
    "clock": re.compile(r"clkn|clkc"),
    "precharge": re.compile(r"dip|din"),
    "latch": re.compile(r"outp|outn|(?:.*_)?(?:np|nn|rstp|rstn)"),
    "stop": re.compile(r"s_n|r_n|(?:.*_)?(?:runp|runn)"),
    "srlatch": re.compile(r"cmp|cmpb|(?:.*_)?(?:q|qb|qmid|qbmid)"),
}
TRIM = re.compile(r".*trim.*")

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


class SplitError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    terminals: list
    line: str

    @property
    def mosfet(self):
        return "fet" in self.model.lower()

    @property
    def gate(self):
        return self.terminals[1] if self.mosfet else None

    @property
    def channel(self):
        """Nets that the device's current flows between: drain and source, or every terminal of another device."""
        return [self.terminals[0], self.terminals[2]] if self.mosfet else list(self.terminals)

    @property
    def touching(self):
        return set(self.terminals)


@dataclass
class Capacitor:
    name: str
    first: str
    second: str
    farads: float
    line: str


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SplitError(f"not a number: {text!r}")
    scale = UNITS.get((match[2] or "").lower(), 1.0)
    return float(match[1]) * scale


def joined_lines(text):
    """Lines of a netlist with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SplitError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, cell=CELL):
    """The port list and the element lines of one .subckt."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise SplitError(f"the netlist defines {cell} {len(starts)} times, not once")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise SplitError(f"{cell} has no .ends")
    ports = [port.lower() for port in lines[start].split()[2:] if "=" not in port]
    return ports, lines[start + 1:ends[0]]


def parse_element(line):
    """A Device or a Capacitor from one element line of an extracted netlist."""
    tokens = line.lower().split()
    kind = tokens[0][0]
    if kind == "c":
        if len(tokens) < 4:
            raise SplitError(f"a capacitor needs two nets and a value: {line!r}")
        return Capacitor(tokens[0], tokens[1], tokens[2], spice_number(tokens[3]), line)
    if kind not in "xm":
        raise SplitError(f"no rule for this element: {line!r}")
    words = [token for token in tokens[1:] if "=" not in token]
    if len(words) < 2 or any("=" in token for token in tokens[1:len(words) + 1]):
        raise SplitError(f"a device needs its nets, then its model, then its parameters: {line!r}")
    device = Device(tokens[0], words[-1], words[:-1], line)
    if device.mosfet and len(device.terminals) != 4:
        raise SplitError(f"a transistor needs drain, gate, source and body: {line!r}")
    return device


def read_netlist(path, cell=CELL):
    """Ports, devices and wiring capacitors of the extracted cell."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no netlist {path}")
    ports, body = subckt_body(path.read_text(errors="replace"), cell)
    if SUPPLY not in ports or GROUND not in ports:
        raise SplitError(f"{cell} in {path} has no {SUPPLY} or {GROUND} port: {' '.join(ports)}")
    devices, capacitors = [], []
    for line in body:
        element = parse_element(line)
        (capacitors if isinstance(element, Capacitor) else devices).append(element)
    if not devices:
        raise SplitError(f"{cell} in {path} holds no devices")
    return ports, devices, capacitors


def block_of(device):
    """The block that a device on the supply belongs to, from the nets it touches."""
    if any(TRIM.fullmatch(net) for net in device.terminals[:3] if net not in RAILS):
        return "trim"
    driven = [net for net in device.channel if net not in RAILS]
    if not driven:
        return "rails"
    found = {block for net in driven for block, pattern in DRIVEN.items() if pattern.fullmatch(net)}
    if not found:
        raise SplitError(f"{device.name} on {SUPPLY} drives {', '.join(driven)}, which no block owns: {device.line}")
    if len(found) > 1:
        raise SplitError(f"{device.name} on {SUPPLY} drives nets of {' and '.join(sorted(found))}: {device.line}")
    return found.pop()


def classify(devices):
    """Every device that touches the supply, by block."""
    blocks = {}
    for device in devices:
        if SUPPLY in device.touching:
            blocks.setdefault(block_of(device), []).append(device)
    return {block: blocks[block] for block in BLOCKS if block in blocks}


def meter_net(block):
    return f"meter_{block}"


def metered_subckt(ports, devices, capacitors, blocks, cell=CELL):
    """The cell with each block's devices, bodies included, on their own 0 V meter from the supply."""
    nets = {net for device in devices for net in device.terminals}
    nets |= {net for capacitor in capacitors for net in (capacitor.first, capacitor.second)}
    taken = sorted(nets & {meter_net(block) for block in blocks})
    if taken:
        raise SplitError(f"the netlist already has nets named {', '.join(taken)}")
    owner = {device.name: block for block, members in blocks.items() for device in members}
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for block in blocks:
        lines.append(f"vmeter_{block} {SUPPLY} {meter_net(block)} 0")
    for device in devices:
        if device.name not in owner:
            lines.append(device.line)
            continue
        tokens = device.line.split()
        count = len(device.terminals)
        rewired = [meter_net(owner[device.name]) if net.lower() == SUPPLY else net for net in tokens[1:count + 1]]
        lines.append(" ".join([tokens[0], *rewired, *tokens[count + 1:]]))
    for capacitor in capacitors:
        lines.append(capacitor.line)
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def replace_subckt(text, subckt, cell=CELL):
    """A cells file with one .subckt swapped for another."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?")
    found = pattern.findall(text)
    if len(found) != 1:
        raise SplitError(f"the cells file defines {cell} {len(found)} times, not once")
    return pattern.sub(lambda match: subckt, text)


@dataclass
class Deck:
    text: str
    instance: str
    connections: dict
    source: str
    start: float
    stop: float
    corner: str
    dvcm: float


def read_deck(path, ports, cell=CELL):
    """The instance of the cell, its supply source and the energy window of a comparator_speed run deck."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no deck {path}")
    text = path.read_text(errors="replace")
    lines = joined_lines(text)
    instances = [line.lower().split() for line in lines if line.lower().startswith("x")]
    instances = [tokens for tokens in instances if [token for token in tokens if "=" not in token][-1] == cell]
    if len(instances) != 1:
        raise SplitError(f"{path} instantiates {cell} {len(instances)} times, not once")
    nets = [token for token in instances[0][1:-1] if "=" not in token]
    if len(nets) != len(ports):
        raise SplitError(f"{path} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    connections = dict(zip(ports, nets))

    integrals = [re.match(r"meas\s+tran\s+\w+\s+integ\s+i\((\w+)\)\s+from=(\S+)\s+to=(\S+)", line, re.I)
                 for line in lines]
    integrals = [match for match in integrals if match]
    if len(integrals) != 1:
        raise SplitError(f"{path} integrates a supply current {len(integrals)} times, not once")
    source, start, stop = integrals[0][1].lower(), spice_number(integrals[0][2]), spice_number(integrals[0][3])
    sources = [line.lower().split() for line in lines if line.lower().split()[0] == source]
    if len(sources) != 1 or sources[0][1] != connections[SUPPLY]:
        raise SplitError(f"{path}: the integrated source {source} does not supply {cell}'s {SUPPLY}")

    corner = re.search(r"(?im)^\*\s*run at ([\w.-]+)", text)
    dvcm = re.findall(r"(?im)^\.param\s+dvcm\s*=\s*(\S+)", text)
    if not corner or not dvcm:
        raise SplitError(f"{path} names no corner or no dvcm")
    return Deck(text, instances[0][0], connections, source, start, stop, corner[1], spice_number(dvcm[-1]))


def saved_name(deck, net):
    """The name under which ngspice saves a net of the cell's instance, or None for the deck's ground."""
    if net in deck.connections:
        return None if deck.connections[net] in GROUND_NAMES else deck.connections[net]
    return f"{deck.instance}.{net}"


def metered_deck(deck, blocks, nets, raw="split.raw"):
    """The run deck with saves of the meters and of the nets, and a raw file written after the run."""
    vectors = [f"i({deck.source})", f"v({deck.connections[SUPPLY]})"]
    vectors += [f"i(v.{deck.instance}.vmeter_{block})" for block in blocks]
    vectors += [f"v({saved_name(deck, net)})" for net in nets if saved_name(deck, net)]
    saves = [".save " + " ".join(vectors[index:index + 8]) for index in range(0, len(vectors), 8)]
    lines = deck.text.splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise SplitError(f"the deck has {len(controls)} .control sections, not one")
    runs = [index for index in range(controls[0], len(lines)) if lines[index].strip().lower() == "run"]
    if not runs:
        raise SplitError("the deck's .control section has no run")
    lines.insert(runs[0] + 1, f"write {raw}")
    lines[controls[0]:controls[0]] = saves
    return "\n".join(lines) + "\n", vectors


def read_energy(path):
    """The energy_fj that a comparator_speed log prints."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no log {path}")
    found = re.findall(r"(?m)^energy_fj\s*=\s*(\S+)", path.read_text(errors="replace"))
    if len(found) != 1:
        raise SplitError(f"{path} prints energy_fj {len(found)} times, not once")
    try:
        energy = float(found[0])
    except ValueError:
        raise SplitError(f"{path} prints energy_fj as {found[0]!r}") from None
    if not np.isfinite(energy):
        raise SplitError(f"{path} prints energy_fj as {found[0]!r}")
    return energy


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real analysis, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SplitError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    if fields.get("Flags", "").strip() != "real":
        raise SplitError(f"{path} holds flags {fields.get('Flags')!r}, not one real analysis")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SplitError(f"{path} gives no count of variables or points") from None
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[-1])
    if len(names) != count:
        raise SplitError(f"{path} lists {len(names)} variables, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SplitError(f"{path} holds {len(body)} bytes of values, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name.lower(): values[:, index].copy() for index, name in enumerate(names)}


def lookup(waves, name):
    """A saved vector by the name given to .save; ngspice drops the v() of a node voltage in some raw files."""
    for key in (name.lower(), re.sub(r"^v\((.*)\)$", r"\1", name.lower())):
        if key in waves:
            return waves[key]
    raise SplitError(f"the raw file holds no {name}")


def window(time, values, start, stop):
    """Samples inside [start, stop], with the values at both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise SplitError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])


def integral(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    return float(np.sum(np.diff(times) * (samples[1:] + samples[:-1]) / 2))


def swing(time, values, start, stop):
    _, samples = window(time, values, start, stop)
    return float(samples.max() - samples.min())


def rail_waves(time, vdd):
    return {SUPPLY: np.full_like(time, vdd), GROUND: np.zeros_like(time)}


def wiring(capacitors, waves, time, vdd, start, stop):
    """Per net: wiring capacitance to every other net and rail, swing, and the energy that its wiring costs.

    Each capacitor costs vdd x C x the swing of the voltage across it. Between two nets that both switch, or
    both do not, it is split half to each; otherwise the switching net takes it all.
    """
    waves = {**waves, **rail_waves(time, vdd)}
    missing = sorted({net for capacitor in capacitors for net in (capacitor.first, capacitor.second)} - set(waves))
    if missing:
        raise SplitError(f"no waveform of {', '.join(missing)}")
    swings = {net: swing(time, wave, start, stop) for net, wave in waves.items()}
    switching = {net for net, value in swings.items() if net not in RAILS and value >= SWITCHING_FRACTION * vdd}

    table = {}

    def row(net):
        return table.setdefault(net, {"net": net, "farads": 0.0, "to": {}, "swing": swings[net], "joules": 0.0,
                                      "switching": net in switching})

    for capacitor in capacitors:
        ends = [net for net in (capacitor.first, capacitor.second) if net not in RAILS]
        if not ends:
            continue
        across = swing(time, waves[capacitor.first] - waves[capacitor.second], start, stop)
        joules = vdd * capacitor.farads * across
        movers = [net for net in ends if net in switching] if len(ends) == 2 else ends
        shares = movers if len(movers) == 1 else ends
        for net in ends:
            other = capacitor.second if net == capacitor.first else capacitor.first
            entry = row(net)
            entry["farads"] += capacitor.farads
            entry["to"][other] = entry["to"].get(other, 0.0) + capacitor.farads
            if net in shares:
                entry["joules"] += joules / len(shares)
    return sorted(table.values(), key=lambda entry: -entry["joules"])


def supply_wiring_energy(capacitors, waves, time, vdd, start, stop):
    """Energy that the supply gives to the wiring capacitors on it, which stay off the meters."""
    joules = 0.0
    for capacitor in capacitors:
        if SUPPLY not in (capacitor.first, capacitor.second):
            continue
        other = capacitor.second if capacitor.first == SUPPLY else capacitor.first
        if other == GROUND:
            continue
        _, samples = window(time, waves[other], start, stop)
        joules += -capacitor.farads * (samples[-1] - samples[0]) * vdd
    return joules


def run_folder(out):
    """The single comparator_speed run of a signoff sim output folder."""
    runs = sorted(path.parent for path in (Path(out) / "spec" / BENCH).glob("*/run.sp"))
    if len(runs) != 1:
        raise SplitError(f"{out} holds {len(runs)} {BENCH} runs, not one")
    return runs[0]


def simulate(folder, out):
    """Run the metered deck with one thread and the settings of signoff's own runs."""
    init = Path(out) / "spice" / ".spiceinit"
    settings = init.read_text() if init.is_file() else ""
    if not re.search(r"(?m)^set\s+num_threads\s*=\s*1\s*$", settings):
        settings += "set num_threads=1\n"
    (folder / ".spiceinit").write_text(settings)
    print(f"energy split: running ngspice in {folder}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SplitError("ngspice is not on the path") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SplitError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")


def femto(joules):
    return joules * 1e15


def report(deck, blocks, meters, rest, total, metered_total, nets, capacitors, vdd):
    sign = "+" if deck.dvcm >= 0 else "-"
    print(f"Energy of the comparator core by block, extracted layout, {deck.corner}, dvcm {sign}{abs(deck.dvcm):g}, "
          f"over the +1 mV cycle from {deck.start * 1e9:g} to {deck.stop * 1e9:g} ns")
    print()
    print("| Block | Devices on vdd | Energy (fJ) |")
    print("| --- | --- | --- |")
    for block, members in blocks.items():
        names = " ".join(device.name.upper() for device in members)
        print(f"| {BLOCKS[block]} | {len(members)}: {names} | {femto(meters[block]):.2f} |")
    print(f"| wiring to vdd | | {femto(rest):.2f} |")
    split = sum(meters.values()) + rest
    print(f"| sum | | {femto(split):.2f} |")
    print(f"| deck's energy_fj | | {total:.2f} |")
    print()
    print(f"The metered deck's own energy_fj is {metered_total:.2f} fJ. The sum differs from the deck's energy_fj "
          f"by {femto(split) - total:+.3f} fJ (at most {CHECK_FJ} fJ allowed).")
    print()
    print(f"Wiring by net, sorted by energy: vdd x C x the swing of the voltage across each capacitor over the cycle, "
          f"split half to each net where both switch (swing at least {SWITCHING_FRACTION * vdd:.2f} V). "
          f"Nets marked quiet swing less in this cycle. These figures estimate what the wiring costs the blocks "
          f"that drive it, so they overlap the block energies above, and clk's own share is paid by its driver "
          f"outside the core.")
    print()
    print("| Net | Wiring (fF) | To vss (fF) | To vdd (fF) | Swing (V) | Energy (fJ) | To other nets (fF) |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for entry in nets:
        others = sorted(((net, farads) for net, farads in entry["to"].items() if net not in RAILS),
                        key=lambda item: -item[1])
        coupling = ", ".join(f"{net} {femto(farads):.3f}" for net, farads in others)
        mark = "" if entry["switching"] else " (quiet)"
        print(f"| {entry['net']}{mark} | {femto(entry['farads']):.3f} | {femto(entry['to'].get(GROUND, 0.0)):.3f} | "
              f"{femto(entry['to'].get(SUPPLY, 0.0)):.3f} | {entry['swing']:.3f} | {femto(entry['joules']):.2f} | "
              f"{coupling} |")
    print()
    movers = {entry["net"] for entry in nets if entry["switching"]}
    switching = sum(capacitor.farads for capacitor in capacitors if {capacitor.first, capacitor.second} & movers)
    print(f"Wiring energy of every net: {femto(sum(entry['joules'] for entry in nets)):.2f} fJ")
    print(f"Wiring capacitance touching a switching net: {femto(switching):.2f} fF, "
          f"of {femto(sum(capacitor.farads for capacitor in capacitors)):.2f} fF in all")
    return split


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the comparator's energy by block and by net.")
    parser.add_argument("out", help="output folder of signoff sim comparator_speed at one corner and one dvcm")
    parser.add_argument("--work", help="folder for the metered run (default: 'metered' beside the output folder)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    work = Path(args.work) if args.work else out.parent / "metered"

    try:
        case = run_folder(out)
        ports, devices, capacitors = read_netlist(out / "netlists" / f"{CELL}.spice")
        cells = case / "cells.spice"
        if not cells.is_file():
            raise SplitError(f"no cells file {cells}")
        cells_text = cells.read_text(errors="replace")
        _, ran = subckt_body(cells_text)
        if ran != subckt_body((out / "netlists" / f"{CELL}.spice").read_text(errors="replace"))[1]:
            raise SplitError(f"the deck in {case} did not run the extracted netlist")
        total = read_energy(case / "run.log")
        deck = read_deck(case / "run.sp", ports)

        # Meter each block
        blocks = classify(devices)
        print(f"energy split: {sum(map(len, blocks.values()))} devices on vdd in {len(blocks)} blocks, "
              f"{len(capacitors)} wiring capacitors", flush=True)
        nets = sorted({net for capacitor in capacitors for net in (capacitor.first, capacitor.second)} - set(RAILS))
        text, vectors = metered_deck(deck, blocks, nets)
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        (work / "run.sp").write_text(text)
        (work / "cells.spice").write_text(replace_subckt(cells_text, metered_subckt(ports, devices, capacitors, blocks)))
        simulate(work, out)

        # Read the run back
        waves = read_raw(work / "split.raw")
        for name in vectors:
            lookup(waves, name)
        time = lookup(waves, "time")

        def vector(name):
            return lookup(waves, name)

        vdd = float(np.median(vector(f"v({deck.connections[SUPPLY]})")))
        meters = {block: vdd * integral(time, vector(f"i(v.{deck.instance}.vmeter_{block})"), deck.start, deck.stop)
                  for block in blocks}
        net_waves = {net: vector(f"v({saved_name(deck, net)})") if saved_name(deck, net) else np.zeros_like(time)
                     for net in nets}
        rest = supply_wiring_energy(capacitors, net_waves, time, vdd, deck.start, deck.stop)
        table = wiring(capacitors, net_waves, time, vdd, deck.start, deck.stop)
        metered_total = read_energy(work / "run.log")
    except SplitError as error:
        sys.stdout.flush()
        print(f"energy split: FAILED, {error}", file=sys.stderr)
        return 1

    split = report(deck, blocks, meters, rest, total, metered_total, table, capacitors, vdd)
    if abs(femto(split) - total) > CHECK_FJ:
        sys.stdout.flush()
        print(f"energy split: FAILED, the blocks and the wiring to vdd add up to {femto(split):.2f} fJ, "
              f"not the deck's {total:.2f} fJ", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
