"""Block runs inside a command bench: the project's decks on the cells and models that signoff hands over."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^\s*(\w+)\s*=\s*failed\s*$", re.I)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit")


class BlockRunError(RuntimeError):
    pass


class Signoff:
    """What signoff gives a command bench: the header of models and corner, and the cells."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vref = float(environ.get("SIGNOFF_VREF", "1.2"))
        except KeyError as missing:
            raise BlockRunError(f"signoff did not set {missing.args[0]}; run this through a command bench") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockRunError(f"{path} is missing")
        self.cells_text = self.netlist.read_text(errors="replace")
        self.defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", self.cells_text)}
        self.extracted = {name.lower() for name in re.findall(r"(?im)^\*\s*(\S+), extracted", self.cells_text)}


def _inlined(path, defined, seen=()):
    """The deck's lines with the project's includes read in, less those that define cells signoff supplies."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text(errors="replace"))
    lines = []
    for line in text.split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        included = (path.parent / match[1]).resolve()
        if not included.is_file():
            raise BlockRunError(f"{path}: the include {match[1]} is missing")
        names = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", included.read_text(errors="replace"))}
        if names & defined or included in seen:
            continue
        lines += _inlined(included, defined, (*seen, path))
    return lines


def _flat_nodes(text, instances):
    """Inner nets of an extracted cell are flat: xdut.xpreamp.tail becomes xdut.xpreamp_tail."""
    for instance in instances:
        text = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                      lambda match: match[1] + match[2].replace(".", "_"), text)
    return text


def compose(deck, signoff, params=None, header=None):
    """The text of one run: header, cells, the deck's body, and the parameters that override its own."""
    lines = _inlined(Path(deck), signoff.defined)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = "\n".join(body)
    instances = [name for name, cell in re.findall(r"(?im)^(x\S*)\s.*\s(\w+)\s*$", text) if cell.lower() in signoff.extracted]
    text = _flat_nodes(text, instances)
    overrides = "\n".join(f".param {name}={value}" for name, value in (params or {}).items())
    return (f"* {Path(deck).stem} block run at {signoff.corner}\n"
            f".include \"{header or signoff.header}\"\n"
            f".include \"{signoff.netlist}\"\n"
            f"{text}\n{overrides}\n.end\n")


def mismatch_header(signoff, seed, folder):
    """A copy of the header with the kit's mismatch on and the given seed."""
    text = signoff.header.read_text(errors="replace")
    switched, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise BlockRunError(f"the header holds {count} lines that set MC_MM_SWITCH, not one")
    switched, count = re.subn(r"(?im)^\.option\s+seed=\d+", f".option seed={seed}", switched)
    if count != 1:
        raise BlockRunError(f"the header holds {count} seed options, not one")
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(switched)
    return path


def link_cosim(text, folder):
    """ngspice lowers the case of a path in sim_args, so link each co-simulation image into the run's folder."""

    def link(match):
        place = Path(folder) / f"cosim{match.start()}"
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"

    return re.sub(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


def parse(text, name):
    """Every 'name = number' of a log, refusing a log with an error or a failed measure."""
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise BlockRunError(f"{name}: ngspice printed {errors[0][:160]}")
    failed = [next(group for group in match.groups() if group) for match in map(FAILED.match, text.split("\n")) if match]
    if failed:
        raise BlockRunError(f"{name}: the measure {failed[0]} failed")
    values = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                values.setdefault(match[1].lower(), []).append(float(match[2]))
            except ValueError:
                continue
    return values


def run(deck, name, signoff, params=None, seed=None, minutes=20):
    """Run one deck in its own folder under the bench's, and return its values ({name: [numbers]})."""
    folder = signoff.folder / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    header = mismatch_header(signoff, seed, folder) if seed else None
    text = link_cosim(compose(ROOT / deck, signoff, params, header), folder)
    (folder / "run.sp").write_text(text)
    print(f"block run {name}: {deck} at {signoff.corner}" + (f", mismatch seed {seed}" if seed else ""), flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BlockRunError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return parse(log, name)


def one(values, key, name):
    """The single finite value printed under a key."""
    found = values.get(key.lower())
    if not found:
        raise BlockRunError(f"{name} printed no {key}")
    if len(found) != 1 or not math.isfinite(found[0]):
        raise BlockRunError(f"{name} printed {key} as {found}, not one number")
    return found[0]
