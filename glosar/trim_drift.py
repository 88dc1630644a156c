"""Residual offset of a trim code found at 27 C and held at -40 C and 125 C."""

import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/glosar.toml"
HELD_TEMPERATURES = (-40, 125)
VALUE = re.compile(r"^(trim_code|held_code|residual_mv) = (\S+)\s*$", re.MULTILINE)


def read_run(log):
    """The figures of one trim_drift run log: trim_code (search only), held_code and residual_mv."""
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"no run log {log}")
    values = {}
    for name, text in VALUE.findall(log.read_text(errors="replace")):
        values[name] = float(text)
    for name in ("held_code", "residual_mv"):
        if name not in values:
            raise ValueError(f"{log} prints no {name}")
    if values["held_code"] != round(values["held_code"]) or abs(values["held_code"]) > 127:
        raise ValueError(f"{log} holds code {values['held_code']:g}, not a trim code")
    return values


def run(command):
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    if done.returncode:
        raise ValueError(f"signoff sim exited with status {done.returncode}")


def one_log(folder, pattern):
    logs = sorted(Path(folder).glob(f"spec/trim_drift/{pattern}/run.log"))
    if len(logs) != 1:
        raise ValueError(f"expected one run log for {pattern} under {folder}, found {len(logs)}")
    return logs[0]


def main(argv):
    output = Path(argv[0]) if argv else Path("build/trim_drift")
    try:
        # Find the code at 27 C
        found = output / "found"
        run(["signoff", "sim", CONFIG, "trim_drift", "--corner", "tt", "--schematic", "--out", str(found)])
        search = read_run(one_log(found, "tt*"))
        code = int(search["held_code"])
        rows = [(27, code, search["residual_mv"])]

        # Hold it at the other temperatures
        held = output / "held"
        temperatures = ",".join(str(temperature) for temperature in HELD_TEMPERATURES)
        run(["signoff", "sim", CONFIG, "trim_drift", "--corner", "tt", "--schematic", "--at", "search=0",
             "--at", f"code={code}", "--at", f"temp={temperatures}", "-j", "2", "--out", str(held)])
        for temperature in HELD_TEMPERATURES:
            values = read_run(one_log(held, f"*temp_{temperature}*"))
            if int(values["held_code"]) != code:
                raise ValueError(f"the run at {temperature} C held code {values['held_code']:g}, not {code}")
            rows.append((temperature, code, values["residual_mv"]))
    except ValueError as error:
        print(f"trim_drift: {error}", file=sys.stderr)
        return 1

    print("| Temperature (C) | Code | Residual offset (mV) |")
    print("| --- | --- | --- |")
    for temperature, held_code, residual in rows:
        print(f"| {temperature} | {held_code:+d} | {residual:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
