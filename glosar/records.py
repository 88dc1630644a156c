"""Records of converter codes."""

from pathlib import Path

import numpy as np

CODES = 1024


def checked_codes(codes, minimum=1):
    """The codes as a float array, once they are known to be whole numbers from 0 to 1023."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise ValueError(f"a record is one row of codes, not an array of shape {codes.shape}")
    if codes.size < minimum:
        raise ValueError(f"the record holds {codes.size} codes, fewer than the {minimum} needed")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a code is not a finite number")
    if np.any(codes != np.round(codes)):
        raise ValueError("a code is not a whole number")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError(f"a code lies outside 0 to {CODES - 1}: {codes.min():g} to {codes.max():g}")
    return codes


def read_record(path, minimum=1):
    """Codes from a text file of one whole number a line; blank lines and lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no record file {path}")
    codes = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            codes.append(int(text, 10))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a whole number: {text!r}") from None
    if not codes:
        raise ValueError(f"{path} holds no codes")
    return checked_codes(codes, minimum)


def write_record(path, codes, heading=None):
    """Write codes one a line, after an optional comment line."""
    codes = checked_codes(codes)
    lines = [f"# {heading}"] if heading else []
    lines += [str(int(code)) for code in codes]
    Path(path).write_text("\n".join(lines) + "\n")
