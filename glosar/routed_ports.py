"""Check that a bench connects the routed glosar_sar in the port order of its netlist."""

import re
import sys
from pathlib import Path

SUBCKT = "glosar_sar"
INSTANCE = "xsar"
GROUND = {"vss": "0"}


def logical_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subckt_ports(text, name=SUBCKT):
    found = [line.split()[2:] for line in logical_lines(text)
             if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name]
    if len(found) != 1:
        raise ValueError(f"the netlist defines {name} {len(found)} times")
    return found[0]


def instance_nodes(text, instance=INSTANCE, name=SUBCKT):
    found = [line.split()[1:] for line in logical_lines(text) if line.split()[0].lower() == instance]
    if len(found) != 1:
        raise ValueError(f"the bench has {len(found)} instances {instance}")
    words = found[0]
    if not words or words[-1].lower() != name:
        raise ValueError(f"{instance} is not an instance of {name}")
    return words[:-1]


def bench_node(port):
    """The bench's node for a port of the netlist: dn[3] is dn3, VSS is ground."""
    node = re.sub(r"\[(\d+)\]$", r"\1", port).lower()
    return GROUND.get(node, node)


def mismatches(netlist_text, bench_text):
    ports = subckt_ports(netlist_text)
    nodes = instance_nodes(bench_text)
    if len(ports) != len(nodes):
        return [f"{SUBCKT} has {len(ports)} ports, {INSTANCE} connects {len(nodes)} nodes"]
    return [f"port {index + 1} is {port}, the bench connects {node}"
            for index, (port, node) in enumerate(zip(ports, nodes)) if bench_node(port) != node.lower()]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m glosar.routed_ports NETLIST BENCH")
    netlist, bench = map(Path, argv)
    problems = mismatches(netlist.read_text(), bench.read_text())
    for problem in problems:
        print(f"routed_ports: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"routed_ports: {bench} connects every port of {netlist} in order")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
