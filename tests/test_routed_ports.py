"""Tests of the port check between the routed netlist and the current bench."""

from pathlib import Path

import pytest

from glosar import routed_ports

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "routed_glosar_sar.spice").read_text()
BENCH = (CASES / "routed_bench.sp").read_text()


def test_ports_in_order():
    assert routed_ports.subckt_ports(NETLIST)[-2:] == ["VSS", "VDD"]
    assert routed_ports.mismatches(NETLIST, BENCH) == []


def test_swapped_nodes_are_found():
    swapped = BENCH.replace("dn0 dn10", "dn10 dn0")
    assert routed_ports.mismatches(NETLIST, swapped) == [
        "port 5 is dn[0], the bench connects dn10", "port 6 is dn[10], the bench connects dn0"]


def test_swapped_supplies_are_found():
    assert len(routed_ports.mismatches(NETLIST, BENCH.replace("trk 0 vdd", "trk vdd 0"))) == 2


def test_missing_node_is_found():
    assert "has 54 ports, xsar connects 53 nodes" in routed_ports.mismatches(NETLIST, BENCH.replace(" cmpclk", ""))[0]


@pytest.mark.parametrize("netlist, bench", [("", BENCH), (NETLIST, ""), (NETLIST, BENCH.replace("glosar_sar", "other"))])
def test_missing_definition_or_instance_fails(netlist, bench):
    with pytest.raises(ValueError):
        routed_ports.mismatches(netlist, bench)


def test_command_exit_status(tmp_path):
    (tmp_path / "bench.sp").write_text(BENCH.replace("dn0 dn10", "dn10 dn0"))
    assert routed_ports.main([str(CASES / "routed_glosar_sar.spice"), str(CASES / "routed_bench.sp")]) == 0
    assert routed_ports.main([str(CASES / "routed_glosar_sar.spice"), str(tmp_path / "bench.sp")]) == 1
    with pytest.raises(OSError):
        routed_ports.main([str(tmp_path / "none.spice"), str(CASES / "routed_bench.sp")])
