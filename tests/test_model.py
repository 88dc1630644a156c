"""The real-number model in Icarus and the block-run plumbing, on inputs with known answers."""

import numpy as np
import pytest

from glosar import blockruns, model_sim

NOMINAL = {
    "vref": 1.2, "pad_units": 15, "gain_p": 0.9127, "gain_n": 0.9127, "vcm_p": 0.9326, "vcm_n": 0.9326,
    "cpar_p": 21.8, "cpar_n": 21.8, "offset_v": 0.0, "delay_1mv_ns": 1.2, "delay_tau_ns": 0.06,
    "droop_v": 0.0, "temperature_c": 27,
}


def lsb(parameters):
    total = 511 + parameters["pad_units"] + 1 + parameters["cpar_p"]
    return parameters["vref"] / total / parameters["gain_p"]


def test_ideal_model_is_a_floor_quantiser(tmp_path):
    print("checking that the model without mismatch or noise gives the ideal code of every level")
    levels = np.random.default_rng(3).uniform(-1.3, 1.3, 300)
    position = levels / lsb(NOMINAL)
    levels = levels[np.abs(position - np.round(position)) > 0.01]
    codes = model_sim.convert(tmp_path, "ideal", levels, NOMINAL)
    assert np.array_equal(codes, np.clip(np.floor(levels / lsb(NOMINAL)) + 512, 0, 1023))


def test_offset_and_gain_move_the_codes(tmp_path):
    print("checking that a comparator offset of 5 LSB and a 1% lower gain move the codes as they should")
    step = lsb(NOMINAL)
    levels = np.array([-1.0, -0.3, 0.2, 0.9]) + 0.5 * step
    shifted = model_sim.convert(tmp_path, "offset", levels, {**NOMINAL, "offset_v": 5 * step * NOMINAL["gain_p"]})
    plain = model_sim.convert(tmp_path, "plain", levels, NOMINAL)
    assert np.array_equal(plain - shifted, [5, 5, 5, 5])
    lower = model_sim.convert(tmp_path, "gain", levels, {**NOMINAL, "gain_p": 0.99 * 0.9127, "gain_n": 0.99 * 0.9127})
    expected = 0.01 * (plain - 511.5)
    assert np.all(np.abs(plain - lower - expected) <= 1)
    assert plain[0] - lower[0] <= -3 and plain[-1] - lower[-1] >= 3


def test_model_refuses_unknown_parameter(tmp_path):
    print("checking that a misspelt parameter stops the model")
    with pytest.raises(model_sim.ModelError):
        model_sim.convert(tmp_path, "bad", [0.1], {**NOMINAL, "gain_q": 1.0})


def test_parse_refuses_errors_and_failed_measures():
    print("checking that an ngspice error or a failed measure is never a figure")
    assert blockruns.parse("offset_mv = 1.5e-01\nnoise_uv = 235\n", "x") == {"offset_mv": [0.15], "noise_uv": [235.0]}
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse("Error: measure  code_4  find(AT) : out of interval\ncode_4 = failed\n", "x")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.parse("doAnalyses: TRAN:  Timestep too small\n", "x")


def test_compose_drops_the_cells_that_signoff_supplies(tmp_path):
    print("checking that a block run takes the cells from signoff and the rest of the deck as it is")
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "block.spice").write_text(".subckt block a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "benches" / "part.spice").write_text("* part\nr2 x 0 2k\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include ../cells/block.spice\n.include part.spice\nx1 x y block\n.param level=1\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* block, extracted by Magic\n.subckt block a b\nr9 a b 1k\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2"}
    signoff = blockruns.Signoff(environ)
    text = blockruns.compose(deck, signoff, {"level": 2})
    assert "r1 a b" not in text and "r2 x 0 2k" in text and "x1 x y block" in text
    assert text.index(".param level=1") < text.index(".param level=2")
    switched = blockruns.mismatch_header(signoff, 7, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in switched and ".option seed=7 " in switched
    with pytest.raises(blockruns.BlockRunError):
        blockruns.Signoff({**environ, "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})
