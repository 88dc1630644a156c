"""Run the real-number model in Icarus on a list of levels."""

import re
import subprocess
from pathlib import Path

import numpy as np

from . import model_params

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/model_run.sv", "benches/frame_clocks.sv", "rtl/glosar_model.sv", "rtl/glosar_sar.sv"]


class ModelError(RuntimeError):
    pass


def compile_model(folder):
    image = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    return image


def convert(folder, name, levels, parameters, minutes=20):
    """Codes of the model for each differential level, one frame a level."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_model(folder)
    levels_path, codes_path, params_path = (folder / f"{name}_{part}.txt" for part in ("levels", "codes", "params"))
    np.savetxt(levels_path, np.asarray(levels, dtype=float), fmt="%.12g")
    model_params.write(params_path, parameters)
    codes_path.unlink(missing_ok=True)
    print(f"model {name}: {len(levels)} levels", flush=True)
    try:
        done = subprocess.run(["vvp", "-n", str(image), f"+levels={levels_path}", f"+codes={codes_path}",
                               f"+model_params={params_path}"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {minutes} minutes on {name}") from None
    (folder / f"{name}_model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"FATAL|ERROR|error", done.stdout + done.stderr):
        raise ModelError(f"the model failed on {name}: {(done.stdout + done.stderr).strip()[-300:]}")
    if not codes_path.is_file():
        raise ModelError(f"the model wrote no codes for {name}")
    codes = np.loadtxt(codes_path, dtype=float, ndmin=1)
    if codes.size != len(levels):
        raise ModelError(f"the model wrote {codes.size} codes for {len(levels)} levels")
    return codes.astype(int)
