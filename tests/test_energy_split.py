"""Tests of the comparator's energy split."""

from pathlib import Path

import numpy as np
import pytest

from glosar import energy_split
from glosar.energy_split import Capacitor, SplitError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
START, STOP = 10e-9, 20e-9


def core():
    return energy_split.read_netlist(CASES / "energy_split_core.spice")


def test_every_block_is_found():
    ports, devices, capacitors = core()
    assert ports[5:7] == ["trim1", "trim0"]
    blocks = energy_split.classify(devices)
    names = {block: sorted(device.name for device in members) for block, members in blocks.items()}
    assert names == {
        "trim": ["x12", "x13"],
        "clock": ["x0", "x2"],
        "precharge": ["x3", "x4"],
        "latch": ["x5", "x6"],
        "stop": ["x8", "x9"],
        "srlatch": ["x10"],
        "rails": ["x16"],
    }
    assert list(blocks) == [block for block in energy_split.BLOCKS if block in blocks]
    assert len(capacitors) == 4
    assert capacitors[2].first == "dip" and capacitors[2].farads == pytest.approx(0.25e-15)


@pytest.mark.parametrize("name, message", [
    ("energy_split_unknown.spice", "no block owns"),
    ("energy_split_ambiguous.spice", "nets of latch and precharge"),
])
def test_device_without_one_block_fails(name, message):
    _, devices, _ = energy_split.read_netlist(CASES / name)
    with pytest.raises(SplitError, match=message):
        energy_split.classify(devices)


@pytest.mark.parametrize("name", [
    "no_such_netlist.spice",
    "energy_split_garbled.spice",
    "energy_split_bad_value.spice",
    "energy_split_no_ends.spice",
    "energy_split_run.log",
])
def test_bad_netlist_fails(name):
    with pytest.raises(SplitError):
        energy_split.read_netlist(CASES / name)


def test_meters_take_each_block_off_the_supply():
    ports, devices, capacitors = core()
    blocks = energy_split.classify(devices)
    text = energy_split.metered_subckt(ports, devices, capacitors, blocks)
    lines = {line.split()[0].lower(): line.split() for line in text.splitlines() if not line.startswith(".")}
    assert lines["vmeter_latch"][1:] == ["vdd", "meter_latch", "0"]
    assert lines["x6"][1:5] == ["outp", "outn", "xlatch_np", "meter_latch"]
    assert lines["x3"][1:5] == ["meter_precharge", "clkc", "dip", "meter_precharge"]
    assert lines["x13"][1:5] == ["dip", "xtrim_t0b", "xtrim_c0", "meter_trim"]
    assert lines["x14"][1:5] == ["dip", "inp", "xpreamp_cs", "vss"]
    assert lines["cw1"][1:3] == ["dip", "vdd"]
    metered = [device.name for members in blocks.values() for device in members]
    assert not any("vdd" in lines[name][1:5] for name in metered)
    assert text.startswith(".subckt glosar_comparator inp inn cmp cmpb clk trim1 trim0 vdd vss\n")


def test_deck_is_read_and_metered():
    ports, devices, _ = core()
    deck = energy_split.read_deck(CASES / "energy_split_deck.sp", ports)
    assert (deck.instance, deck.source, deck.corner, deck.dvcm) == ("xdut", "vdd_cmp", "tt", 0.1)
    assert (deck.start, deck.stop) == pytest.approx((9.95e-9, 134.95e-9))
    assert energy_split.saved_name(deck, "trim1") == "vdd"
    assert energy_split.saved_name(deck, "trim0") is None
    assert energy_split.saved_name(deck, "dip") == "xdut.dip"

    blocks = energy_split.classify(devices)
    text, vectors = energy_split.metered_deck(deck, blocks, ["dip", "trim0", "cmp"])
    assert "i(v.xdut.vmeter_trim)" in vectors and "v(xdut.dip)" in vectors and "v(cmp)" in vectors
    assert not any("trim0" in vector for vector in vectors)
    lines = text.splitlines()
    assert lines[lines.index("run") + 1] == "write split.raw"
    assert lines.index(".control") > max(index for index, line in enumerate(lines) if line.startswith(".save"))


def test_deck_without_run_fails():
    ports, devices, _ = core()
    deck = energy_split.read_deck(CASES / "energy_split_deck_no_run.sp", ports)
    with pytest.raises(SplitError, match="no run"):
        energy_split.metered_deck(deck, energy_split.classify(devices), ["dip"])
    with pytest.raises(SplitError, match="connects"):
        energy_split.read_deck(CASES / "energy_split_deck.sp", ports[:-1])


def test_log_energy():
    assert energy_split.read_energy(CASES / "energy_split_run.log") == pytest.approx(272.744)
    for name in ("energy_split_no_energy.log", "energy_split_garbled.log", "no_such_run.log"):
        with pytest.raises(SplitError):
            energy_split.read_energy(CASES / name)


def ramp(time, first, last):
    return np.interp(time, [START, STOP], [first, last])


TIME = np.linspace(0, 30e-9, 301)
FEMTO = 1e-15


def test_ramp_across_a_capacitor_to_ground():
    table = energy_split.wiring([Capacitor("c0", "a", "vss", FEMTO, "")], {"a": ramp(TIME, 0, VDD)},
                                TIME, VDD, START, STOP)
    assert table[0]["swing"] == pytest.approx(VDD)
    assert table[0]["joules"] == pytest.approx(VDD * FEMTO * VDD)
    assert table[0]["to"] == {"vss": FEMTO}


def test_nets_moving_together_cost_nothing():
    waves = {"a": ramp(TIME, 0, VDD), "b": ramp(TIME, 0, VDD)}
    table = energy_split.wiring([Capacitor("c0", "a", "b", FEMTO, "")], waves, TIME, VDD, START, STOP)
    assert [entry["joules"] for entry in table] == pytest.approx([0, 0], abs=1e-24)


def test_nets_moving_opposite_cost_double_split_half_each():
    waves = {"a": ramp(TIME, 0, VDD), "b": ramp(TIME, VDD, 0)}
    table = energy_split.wiring([Capacitor("c0", "a", "b", FEMTO, "")], waves, TIME, VDD, START, STOP)
    assert [entry["joules"] for entry in table] == pytest.approx([VDD * FEMTO * VDD] * 2)
    assert sum(entry["joules"] for entry in table) == pytest.approx(2 * VDD * FEMTO * VDD)


def test_quiet_net_leaves_the_coupling_to_the_switching_one():
    waves = {"a": ramp(TIME, VDD, 0), "q": np.full_like(TIME, 0.9)}
    table = {entry["net"]: entry for entry in
             energy_split.wiring([Capacitor("c0", "a", "q", FEMTO, "")], waves, TIME, VDD, START, STOP)}
    assert table["a"]["joules"] == pytest.approx(VDD * FEMTO * VDD)
    assert table["q"]["joules"] == 0 and not table["q"]["switching"]


def test_supply_charges_its_wiring_when_a_net_falls():
    capacitors = [Capacitor("c0", "vdd", "a", FEMTO, ""), Capacitor("c1", "vdd", "vss", 10 * FEMTO, "")]
    falling = energy_split.supply_wiring_energy(capacitors, {"a": ramp(TIME, VDD, 0)}, TIME, VDD, START, STOP)
    rising = energy_split.supply_wiring_energy(capacitors, {"a": ramp(TIME, 0, VDD)}, TIME, VDD, START, STOP)
    assert falling == pytest.approx(VDD * FEMTO * VDD)
    assert rising == pytest.approx(-VDD * FEMTO * VDD)


def test_integral_over_the_window():
    current = np.where(TIME < 15e-9, 1e-6, 2e-6)
    assert energy_split.integral(TIME, current, 10.05e-9, 20.05e-9) == pytest.approx(15.05e-15, rel=1e-3)
    with pytest.raises(SplitError):
        energy_split.integral(TIME, current, 10e-9, 40e-9)


def write_raw(path, names, values, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points or len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, "<f8").tobytes())


def test_raw_file_reads_back(tmp_path):
    values = np.column_stack([TIME, ramp(TIME, 0, VDD)])
    write_raw(tmp_path / "good.raw", ["time", "v(xdut.dip)"], values)
    waves = energy_split.read_raw(tmp_path / "good.raw")
    assert energy_split.lookup(waves, "v(xdut.dip)")[-1] == pytest.approx(VDD)
    with pytest.raises(SplitError):
        energy_split.lookup(waves, "v(xdut.din)")


def test_short_or_missing_raw_file_fails(tmp_path):
    values = np.column_stack([TIME, TIME])
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], values, points=len(TIME) + 1)
    for name in ("short.raw", "none.raw"):
        with pytest.raises(SplitError):
            energy_split.read_raw(tmp_path / name)


def test_folder_without_one_run_fails(tmp_path):
    with pytest.raises(SplitError, match="0 comparator_speed runs"):
        energy_split.run_folder(tmp_path)
    assert energy_split.main([str(tmp_path)]) == 1
