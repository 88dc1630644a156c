"""Model parameters from block-run figures, on records with known answers."""

import math

import numpy as np
import pytest

from glosar import model_params
from glosar.model_params import ParameterError


def test_switched_units_mid_scale_and_ends():
    print("checking the units each side switches for known codes")
    assert model_params.switched_units(512) == (-1, 0)
    assert model_params.switched_units(511) == (0, -1)
    assert model_params.switched_units(1023) == (-256, 255)
    assert model_params.switched_units(0) == (255, -256)
    with pytest.raises(ParameterError):
        model_params.switched_units(1024)


def side_gain_record(gain=(0.91, 0.915), step=(2.19e-3, 2.2e-3), vcm=(0.93, 0.932), codes=None):
    """Top plates of an ideal converter, one frame a level, with the residue of each code's bin centre."""
    levels = [1.05, -1.05, 1.19, -1.19]
    values = {}
    lsb = (step[0] + step[1]) / (gain[0] + gain[1])
    for frame, level in enumerate(levels, start=1):
        code = codes[frame - 1] if codes else int(np.floor(level / lsb) + 512)
        moved = model_params.switched_units(code)
        for index, (side, sign) in enumerate((("p", 1), ("n", -1))):
            vin = 0.6 + sign * level / 2
            first = vcm[index] + gain[index] * (vin - 0.6)
            values[f"vin{side}_{frame}"] = [vin]
            values[f"top{side}_first_{frame}"] = [first]
            values[f"top{side}_last_{frame}"] = [first + step[index] * moved[index]]
        values[f"code_{frame}"] = [float(code)]
    return values


def test_side_gain_recovers_each_side():
    print("checking each side's gain, common mode and step from an ideal record")
    result = model_params.side_gain(side_gain_record(), fixed=16, vref=1.2)
    assert result["gain_p"] == pytest.approx(0.91, rel=1e-9)
    assert result["gain_n"] == pytest.approx(0.915, rel=1e-9)
    assert result["vcm_p"] == pytest.approx(0.93, abs=1e-9)
    assert result["vcm_n"] == pytest.approx(0.932, abs=1e-9)
    # The step is scaled to the codes, which hold it to a fraction of an LSB over 440 codes
    assert result["step_p"] == pytest.approx(2.19e-3, rel=2e-3)
    assert result["step_n"] == pytest.approx(2.2e-3, rel=2e-3)
    assert result["step_p"] / result["step_n"] == pytest.approx(2.19 / 2.2, rel=1e-9)
    assert result["cpar_p"] == pytest.approx(1.2 / result["step_p"] - 511 - 16, rel=1e-12)


def test_side_gain_follows_codes_over_static_step():
    print("checking that codes two LSB wider than the static step scale the step down")
    record = side_gain_record()
    lsb = (2.19e-3 + 2.2e-3) / (0.91 + 0.915)
    wide = [int(np.floor(level / lsb * 1.005) + 512) for level in (1.05, -1.05, 1.19, -1.19)]
    scaled = model_params.side_gain(side_gain_record(codes=wide), fixed=16, vref=1.2)
    plain = model_params.side_gain(record, fixed=16, vref=1.2)
    assert scaled["step_scale"] < plain["step_scale"] - 0.003


def test_side_gain_refuses_missing_or_flat_records():
    print("checking that a missing figure, a moving code or a flat input fails")
    record = side_gain_record()
    del record["topn_last_3"]
    with pytest.raises(ParameterError):
        model_params.side_gain(record, fixed=16, vref=1.2)
    record = side_gain_record()
    record["code_2"] = [73.4]
    with pytest.raises(ParameterError):
        model_params.side_gain(record, fixed=16, vref=1.2)
    record = side_gain_record()
    for frame in range(1, 5):
        record[f"vinp_{frame}"] = [0.6]
    with pytest.raises(ParameterError):
        model_params.side_gain(record, fixed=16, vref=1.2)


def test_sigma_unit_from_known_spread():
    print("checking the unit sigma pooled from plates of unequal size")
    sigma = 0.004
    rng = np.random.default_rng(5)
    samples = []
    for _ in range(400):
        samples.append({f"weight_{plate}": units + sigma * math.sqrt(units) * rng.standard_normal()
                        for plate, units in model_params.PLATES.items()})
    assert model_params.sigma_unit(samples) == pytest.approx(sigma, rel=0.03)


def test_sigma_unit_sees_one_plate_off():
    print("checking that one plate half as heavy again shows as a large sigma")
    samples = [{f"weight_{plate}": float(units) for plate, units in model_params.PLATES.items()} for _ in range(2)]
    for sample in samples:
        sample["weight_h5"] = 24.0
    assert model_params.sigma_unit(samples) == pytest.approx(math.sqrt(2 * 4.0 / 34), rel=1e-9)


def test_sigma_unit_needs_two_whole_samples():
    print("checking that one sample or a missing weight fails")
    sample = {f"weight_{plate}": float(units) for plate, units in model_params.PLATES.items()}
    with pytest.raises(ParameterError):
        model_params.sigma_unit([sample])
    broken = dict(sample)
    del broken["weight_l8"]
    with pytest.raises(ParameterError):
        model_params.sigma_unit([sample, broken])


def test_comparator_delay_and_offset():
    print("checking offset, delay at 1 mV and the regeneration constant")
    found = model_params.comparator({"offset_mv": [0.05]}, {"decision_ns": [2.0, 2.2]},
                                    {"decision_ns": [2.4, 2.6]}, 0.25e-3)
    assert found["offset_v"] == pytest.approx(50e-6)
    assert found["delay_1mv_ns"] == pytest.approx(2.1)
    assert found["delay_tau_ns"] == pytest.approx(0.4 / math.log(4))
    with pytest.raises(ParameterError):
        model_params.comparator({"offset_mv": [0.05]}, {"decision_ns": [2.0, 2.2]}, {"decision_ns": [1.9, 2.0]}, 0.25e-3)
    with pytest.raises(ParameterError):
        model_params.comparator({"offset_mv": [0.05]}, {"decision_ns": [2.0]}, {"decision_ns": [2.4, 2.6]}, 0.25e-3)


def test_fixed_units_counted_in_the_dac():
    print("checking the dummy and padding units counted in a DAC netlist")
    units = "\n".join(f"xunit_{index} top b sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2" for index in range(511))
    padding = "\n".join(f"xpad_{index} top vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2" for index in range(16))
    text = f".subckt glosar_cdac top\n{units}\n{padding}\n.ends\n.subckt other a\nxc a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n"
    assert model_params.fixed_units(text) == 16
    with pytest.raises(ParameterError):
        model_params.fixed_units(".subckt glosar_cdac top\n.ends\n")


def test_write_refuses_non_numbers(tmp_path):
    print("checking that a parameter that is not a number is refused")
    model_params.write(tmp_path / "good.txt", {"gain_p": 0.91})
    assert (tmp_path / "good.txt").read_text() == "gain_p 0.91\n"
    with pytest.raises(ParameterError):
        model_params.write(tmp_path / "bad.txt", {"gain_p": float("nan")})
