"""Tests of DNL and INL on ramps and sines through known transitions."""

import numpy as np
import pytest

from glosar import histogram

IDEAL = np.arange(1, 1024, dtype=float)

# A ramp of 100 samples an LSB, each sample in the middle of its hundredth
RAMP = np.arange(-2, 1026, 0.01) + 0.005


def through(transitions, levels):
    """Codes of a quantiser whose transition k lies at transitions[k - 1]."""
    return np.searchsorted(transitions, levels, side="right")


def widened(widths):
    """Ideal transitions with some codes given other widths, {code: width in LSB}."""
    steps = np.ones(1022)
    for code, width in widths.items():
        steps[code - 1] = width
    return np.concatenate([[1.0], 1.0 + np.cumsum(steps)])


def sine_codes(transitions, points=2 ** 18, cycles=12345):
    level = 512.3 + 530 * np.sin(2 * np.pi * cycles * np.arange(points) / points + 0.2)
    return through(transitions, level)


@pytest.mark.parametrize("order", [1, -1])
def test_ideal_ramp(order):
    found = histogram.dnl_inl(through(IDEAL, RAMP)[::order])
    assert found.dnl.shape == (1022,)
    assert found.inl.shape == (1023,)
    assert found.max_dnl == pytest.approx(0, abs=1e-12)
    assert found.max_inl == pytest.approx(0, abs=1e-9)
    assert found.missing == []


@pytest.mark.parametrize("order", [1, -1])
def test_missing_code_on_a_ramp(order):
    # Code 300 gets no width and code 301 takes it.
    found = histogram.dnl_inl(through(widened({300: 0.0, 301: 2.0}), RAMP)[::order])
    assert found.missing == [300]
    assert found.dnl[300 - 1] == pytest.approx(-1, abs=1e-12)
    assert found.dnl[301 - 1] == pytest.approx(1, abs=1e-12)
    assert found.max_dnl == pytest.approx(1, abs=1e-12)
    # The transition into code 301 is one LSB early, and the one after it is back on the line.
    assert found.inl[301 - 1] == pytest.approx(-1, abs=1e-9)
    assert found.inl[302 - 1] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors(sign, order):
    # DNL +0.25 at code 200, -0.6 at 700, +0.35 at 701, or each of opposite sign
    widths = {200: 1 + sign * 0.25, 700: 1 - sign * 0.6, 701: 1 + sign * 0.35}
    found = histogram.dnl_inl(through(widened(widths), RAMP)[::order])
    assert found.dnl[200 - 1] == pytest.approx(sign * 0.25, abs=1e-9)
    assert found.dnl[700 - 1] == pytest.approx(-sign * 0.6, abs=1e-9)
    assert found.max_dnl == pytest.approx(0.6, abs=1e-9)
    # INL is +0.25 from code 201 to 700 and -0.35 at the transition into 701.
    assert found.inl[700 - 1] == pytest.approx(sign * 0.25, abs=1e-9)
    assert found.inl[701 - 1] == pytest.approx(-sign * 0.35, abs=1e-9)
    assert found.max_inl == pytest.approx(0.35, abs=1e-9)
    assert found.missing == []


def test_end_point_inl_of_a_gain_error():
    # Transitions 1% apart too wide are still on the end-point line.
    found = histogram.dnl_inl(through(1 + 1.01 * (IDEAL - 1), RAMP * 1.01))
    assert found.max_dnl == pytest.approx(0, abs=0.02)
    assert found.max_inl == pytest.approx(0, abs=0.02)


def test_ideal_sine():
    found = histogram.dnl_inl(sine_codes(IDEAL), source="sine")
    assert found.max_dnl < 0.02
    assert found.max_inl < 0.02
    assert found.missing == []


def test_missing_code_on_a_sine():
    found = histogram.dnl_inl(sine_codes(widened({300: 0.0, 301: 2.0})), source="sine")
    assert found.missing == [300]
    assert found.dnl[300 - 1] == pytest.approx(-1, abs=1e-12)
    assert found.dnl[301 - 1] == pytest.approx(1, abs=0.02)
    assert found.inl[301 - 1] == pytest.approx(-1, abs=0.02)


def test_sine_read_as_a_ramp_would_bend():
    # The mid code gets 1022 / (530 * (asin(510.7 / 530) + asin(511.3 / 530))) = 0.740 of the mean hits.
    found = histogram.dnl_inl(sine_codes(IDEAL), source="sine")
    assert found.dnl[512 - 1] == pytest.approx(0, abs=0.02)
    counts = np.bincount(sine_codes(IDEAL), minlength=1024)[1:1023]
    assert counts[512 - 1] / counts.mean() == pytest.approx(0.740, abs=0.01)


@pytest.mark.parametrize("codes", [
    through(IDEAL, RAMP)[::10],
    through(IDEAL, RAMP[300:]),
    through(IDEAL, RAMP[:-300]),
    np.where(np.arange(RAMP.size) == 9, 1024, through(IDEAL, RAMP)),
    np.where(np.arange(RAMP.size) == 9, np.nan, through(IDEAL, RAMP)),
    through(IDEAL, RAMP) + 0.5,
    np.random.default_rng(3).integers(0, 1024, RAMP.size),
    sine_codes(IDEAL),
])
def test_bad_ramp_fails(codes):
    with pytest.raises(ValueError):
        histogram.dnl_inl(codes)


def test_sine_short_of_the_ends_fails():
    level = 512 + 400 * np.sin(2 * np.pi * 12345 * np.arange(2 ** 18) / 2 ** 18)
    with pytest.raises(ValueError):
        histogram.dnl_inl(through(IDEAL, level), source="sine")


def test_unknown_source_fails():
    with pytest.raises(ValueError):
        histogram.dnl_inl(through(IDEAL, RAMP), source="triangle")
