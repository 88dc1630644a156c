"""Converter bench: block runs, the transistor converter on its ten levels, and the model on the same levels."""

import sys

import numpy as np

from . import blockruns, converter_figures, model_blocks, model_sim


def main():
    signoff = blockruns.Signoff()
    parameters = model_blocks.deterministic(signoff)
    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")

    # Transistor converter
    values = blockruns.run("benches/converter.sp", "converter", signoff, minutes=30)
    text = (signoff.folder / "blocks" / "converter" / "run.log").read_text(errors="replace")
    levels, codes, end_levels, end_codes = converter_figures.read_log(text)
    for name, value in converter_figures.figures(levels, codes, end_levels, end_codes).items():
        print(f"{name} = {round(value, 4):g}")
    print(f"vcm_cmp_v = {blockruns.one(values, 'vcm_cmp_v', 'converter'):.6g}")

    # Model on the same levels, no mismatch and no noise
    all_levels = np.concatenate([levels, end_levels])
    transistor = np.concatenate([codes, end_codes]).astype(int)
    model = model_sim.convert(signoff.folder / "model", "levels", all_levels, parameters)
    print("level (V)   transistor   model")
    for level, ours, theirs in zip(all_levels, transistor, model):
        print(f"{level:+9.4f} {ours:8d} {theirs:8d}")
    print(f"model_difference_lsb = {int(np.max(np.abs(model - transistor)))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, blockruns.BlockRunError, model_sim.ModelError) as error:
        print(f"converter bench: {error}", file=sys.stderr)
        sys.exit(1)
