"""Block runs whose figures set the real-number model's parameters at one corner."""

from . import blockruns, model_params

SMALL_INPUT_V = 0.25e-3


def deterministic(signoff):
    """The parameters without mismatch or noise: each side's gain and parasitic, comparator offset and delay, droop."""
    fixed = model_params.fixed_units(signoff.cells_text)
    gain = model_params.side_gain(blockruns.run("benches/side_gain.sp", "side_gain", signoff), fixed, signoff.vref)
    offset = blockruns.run("benches/comparator_offset.sp", "comparator_offset", signoff)
    fast = blockruns.run("benches/comparator_speed.sp", "comparator_speed_1mv", signoff)
    slow = blockruns.run("benches/comparator_speed.sp", "comparator_speed_small", signoff, {"vstep": f"{SMALL_INPUT_V:g}"})
    startup = blockruns.run("benches/sampler_startup.sp", "sampler_startup", signoff)
    parameters = {
        "vref": signoff.vref,
        "pad_units": fixed - 1,
        **{name: gain[name] for name in ("gain_p", "gain_n", "vcm_p", "vcm_n", "cpar_p", "cpar_n")},
        **model_params.comparator(offset, fast, slow, SMALL_INPUT_V),
        **model_params.droop(startup),
        "temperature_c": signoff.temp,
    }
    print(f"step_p_mv = {gain['step_p'] * 1e3:.6g}")
    print(f"step_n_mv = {gain['step_n'] * 1e3:.6g}")
    print(f"step_scale = {gain['step_scale']:.6g}")
    return parameters


def random(signoff, seeds):
    """The parameters of noise and mismatch: the comparator's .noise estimate, the unit's sigma and capacitance."""
    noise = blockruns.run("benches/comparator_noise.sp", "comparator_noise", signoff)
    samples = []
    for seed in seeds:
        values = blockruns.run("benches/dac_weights.sp", f"dac_weights_seed{seed}", signoff, seed=seed)
        samples.append({key: blockruns.one(values, key, "dac_weights") for key in
                        (*(f"weight_{plate}" for plate in model_params.PLATES), "unit_ff")})
    sigma = model_params.sigma_unit(samples)
    print(f"noise_uv = {blockruns.one(noise, 'noise_uv', 'comparator_noise'):.6g}")
    print(f"sigma_unit_pct = {sigma * 100:.4g}")
    return {
        "noise_v": blockruns.one(noise, "noise_uv", "comparator_noise") * 1e-6,
        "sigma_unit": sigma,
        "unit_f": float(sum(sample["unit_ff"] for sample in samples) / len(samples)) * 1e-15,
    }
