"""Static linearity of converter codes."""

import numpy as np
from scipy import linalg

CODES = 1024


def _checked(levels, codes):
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.ndim != 1 or levels.shape != codes.shape:
        raise ValueError(f"levels and codes differ in shape: {levels.shape} against {codes.shape}")
    if levels.size < 3:
        raise ValueError(f"a fit of offset and gain needs at least 3 levels, not {levels.size}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(codes))):
        raise ValueError("a level or a code is not a finite number")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError(f"codes must be whole numbers from 0 to {CODES - 1}")
    if np.unique(levels).size != levels.size:
        raise ValueError("two levels are equal, so their order is undefined")
    return levels, codes


def fit_line(levels, codes):
    """Offset (codes) and gain (codes per volt) of the least-squares line through the codes."""
    levels, codes = _checked(levels, codes)
    matrix = np.column_stack([np.ones_like(levels), levels])
    (offset, gain), *_ = linalg.lstsq(matrix, codes)
    return offset, gain


def residuals_lsb(levels, codes):
    """Each code's distance from the fitted line, in LSB, once offset and gain are removed."""
    offset, gain = fit_line(levels, codes)
    return np.asarray(codes, dtype=float) - (offset + gain * np.asarray(levels, dtype=float))


def max_error_lsb(levels, codes):
    return float(np.max(np.abs(residuals_lsb(levels, codes))))


def nonmonotonic_steps(levels, codes):
    """Steps between neighbouring levels, in rising order of level, at which the code falls."""
    levels, codes = _checked(levels, codes)
    order = np.argsort(levels)
    return int(np.sum(np.diff(codes[order]) < 0))


def clipped(codes):
    """How many of the codes sit on a rail, 0 or the full code."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or not np.all(np.isfinite(codes)):
        raise ValueError("no codes, or a code that is not a number")
    return int(np.sum((codes <= 0) | (codes >= CODES - 1)))
