"""The real-number model's parameters from the figures of its block runs."""

import math
import re

import numpy as np

SWITCHED_UNITS = 511
FRAMES = 4
DROOP_TIME_NS = 1500.0
DROOP_ACROSS_V = 1.2

# Nominal units of the switched plates of one side, as dac_weights prints them
PLATES = {"lsb": 1, **{f"h{k}": 2 ** (k - 1) for k in range(1, 9)}, **{f"l{k}": 2 ** (k - 1) for k in range(1, 9)}}


class ParameterError(ValueError):
    pass


def _one(values, key):
    found = values.get(key)
    if not found or len(found) != 1 or not math.isfinite(found[0]):
        raise ParameterError(f"the block run gave {key} as {found}, not one number")
    return found[0]


def fixed_units(cells_text):
    """Units of one side that never switch (dummy and padding), counted in the DAC's netlist."""
    match = re.search(r"(?ims)^\.subckt\s+glosar_cdac\b(.*?)^\.ends", cells_text)
    if not match:
        raise ParameterError("the cells hold no glosar_cdac")
    units = len(re.findall(r"(?im)^x\S*\s.*\bsky130_fd_pr__cap_mim_m3_1\b", match[1]))
    if units <= SWITCHED_UNITS:
        raise ParameterError(f"glosar_cdac holds {units} units, not more than the {SWITCHED_UNITS} switched ones")
    return units - SWITCHED_UNITS


def switched_units(code):
    """Units that each side has switched between the first and the tenth evaluation, raised counting +1.

    Pair k (k = 1 to 8) follows bit k+1: a 1 drops H_k on the P side and raises L_k on the N side,
    a 0 the reverse. Bit 1 then drops the LSB unit of the higher side.
    """
    code = int(code)
    if not 0 <= code <= 1023:
        raise ParameterError(f"code {code} is outside 0 to 1023")
    bit = lambda index: (code >> index) & 1
    pairs = sum((-1 if bit(k + 1) else 1) * 2 ** (k - 1) for k in range(1, 9))
    return pairs - bit(1), -pairs - (1 - bit(1))


def side_gain(values, fixed, vref, vcm_in=0.6):
    """Each side's gain, common mode and parasitic from its top plate and the codes at the end levels.

    The first evaluation gives the top plate against the sampled input, so each side's gain and
    common mode. By the tenth evaluation the logic has switched the units that bring both plates back
    to the comparator's common mode, and the top plates' change over that way gives each side's step
    per unit. The comparator's evaluations move the plates as well (kickback), so the step that the
    codes imply differs from this static one by a few tenths of a percent. The two steps are therefore
    scaled together until the residue before the tenth comparison sits in the middle of each code's
    bin, which leaves the ratio of the sides' steps as the static run measured it.
    """
    codes = [_one(values, f"code_{frame}") for frame in range(1, FRAMES + 1)]
    if any(abs(code - round(code)) > 0.05 for code in codes):
        raise ParameterError(f"a code was read while it moved: {codes}")
    codes = [round(code) for code in codes]
    moved = np.array([switched_units(code) for code in codes], dtype=float)
    first, static = {}, {}
    result = {}
    for index, side in enumerate("pn"):
        inputs = np.array([_one(values, f"vin{side}_{frame}") for frame in range(1, FRAMES + 1)])
        first[side] = np.array([_one(values, f"top{side}_first_{frame}") for frame in range(1, FRAMES + 1)])
        last = np.array([_one(values, f"top{side}_last_{frame}") for frame in range(1, FRAMES + 1)])
        units = moved[:, index]
        if np.ptp(inputs) < 0.5 or np.min(np.abs(units)) < 64:
            raise ParameterError(f"the {side} side's inputs span {np.ptp(inputs):.3f} V and its DAC moved {units.tolist()} units, too little for a gain")
        gain, intercept = np.polyfit(inputs - vcm_in, first[side], 1)
        static[side] = float(np.mean((last - first[side]) / units))
        if not 0.5 < gain < 1.0 or static[side] <= 0.0:
            raise ParameterError(f"the {side} side gives a gain of {gain:.4f} and a step of {static[side] * 1e3:.4f} mV, not a DAC's")
        result[f"gain_{side}"] = float(gain)
        result[f"vcm_{side}"] = float(intercept)

    # Scale the steps so that each residue before the tenth comparison is half an LSB from zero, on the side that b0 gives
    lsb = (static["p"] + static["n"]) / 2
    target = np.array([((code & 1) - 0.5) * lsb for code in codes])
    dac = static["p"] * moved[:, 0] - static["n"] * moved[:, 1]
    scale = float(np.mean((first["p"] - first["n"]) / (target - dac)))
    if not 0.95 < scale < 1.05:
        raise ParameterError(f"the codes imply steps {scale:.4f} times the static ones, beyond what kickback explains")
    result["step_scale"] = scale
    for side in "pn":
        step = scale * static[side]
        result[f"step_{side}"] = step
        result[f"cpar_{side}"] = vref / step - SWITCHED_UNITS - fixed
    return result


def comparator(offset, fast, slow, slow_input_v):
    """Offset, decision time at 1 mV, and the regeneration time constant from a run at a smaller input."""
    offset_v = _one(offset, "offset_mv") * 1e-3
    at_1mv = fast.get("decision_ns", [])
    at_small = slow.get("decision_ns", [])
    if len(at_1mv) != 2 or len(at_small) != 2 or not all(map(math.isfinite, at_1mv + at_small)):
        raise ParameterError(f"comparator_speed gave decision times {at_1mv} and {at_small}, not two each")
    delay_1mv = float(np.mean(at_1mv))
    tau = (float(np.mean(at_small)) - delay_1mv) / math.log(1e-3 / slow_input_v)
    if tau <= 0.0:
        raise ParameterError(f"the decision is no slower at {slow_input_v * 1e6:g} uV than at 1 mV")
    return {"offset_v": offset_v, "delay_1mv_ns": delay_1mv, "delay_tau_ns": tau}


def droop(startup):
    """Hold droop with 1.2 V across the open switch, as sampler_startup holds it."""
    return {"droop_v": _one(startup, "droop_mv") * 1e-3, "droop_time_ns": DROOP_TIME_NS, "droop_across_v": DROOP_ACROSS_V}


def sigma_unit(samples):
    """Relative unit mismatch from the spread of each plate's weight over mismatch samples.

    Each sample's weights are in units of its own mean unit. A plate of n units scatters by
    sqrt(n) times the unit's sigma, so each deviation is scaled by 1/sqrt(n) before pooling.
    """
    deviations = []
    for weights in samples:
        for plate, units in PLATES.items():
            key = f"weight_{plate}"
            if key not in weights:
                raise ParameterError(f"a dac_weights sample has no {key}")
            deviations.append((weights[key] - units) / math.sqrt(units))
    if len(deviations) < 2 * len(PLATES):
        raise ParameterError(f"{len(deviations)} weights are too few for a sigma; give at least two samples")
    return float(np.sqrt(np.mean(np.square(deviations))))


def write(path, parameters):
    """One 'name value' line for each parameter, as the model reads them."""
    with open(path, "w") as file:
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise ParameterError(f"the model parameter {name} is {value}")
            file.write(f"{name} {value:.12g}\n")
