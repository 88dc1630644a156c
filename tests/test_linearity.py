"""Tests of the static linearity figures on signals with known answers."""

import numpy as np
import pytest

from glosar import linearity

LEVELS = np.array([(2 * k - 7) / 8 * 1.2 for k in range(8)])
LINE = 512 + 64 * np.array([2 * k - 7 for k in range(8)])


def test_ideal_quantiser_is_within_half_an_lsb():
    codes = np.round(512 + LEVELS / 2.34e-3)
    assert linearity.max_error_lsb(LEVELS, codes) <= 0.5
    offset, gain = linearity.fit_line(LEVELS, codes)
    assert gain == pytest.approx(1 / 2.34e-3, rel=2e-3)
    assert offset == pytest.approx(512, abs=0.5)


def test_known_bow_gives_its_own_size():
    # A bow that is even in level and sums to zero is left whole by the fit.
    bow = np.array([3, -1, -1, -1, -1, -1, -1, 3])
    assert linearity.max_error_lsb(LEVELS, LINE + bow) == pytest.approx(3, abs=1e-9)
    assert linearity.max_error_lsb(LEVELS, LINE - bow) == pytest.approx(3, abs=1e-9)


def test_worst_of_unequal_errors_in_both_orders():
    bow = np.array([-4, 2, 1, 1, 1, 1, 2, -4])
    assert bow.sum() == 0
    forward = linearity.max_error_lsb(LEVELS, LINE + bow)
    backward = linearity.max_error_lsb(LEVELS[::-1], (LINE + bow)[::-1])
    assert forward == pytest.approx(4, abs=1e-9)
    assert backward == pytest.approx(forward)


def test_gain_sign_and_size():
    _, rising = linearity.fit_line(LEVELS, LINE)
    _, falling = linearity.fit_line(LEVELS, LINE[::-1])
    assert rising == pytest.approx(64 / 0.15)
    assert falling == pytest.approx(-64 / 0.15)


def test_monotonic_count():
    assert linearity.nonmonotonic_steps(LEVELS, LINE) == 0
    bent = LINE.copy()
    bent[3], bent[4] = bent[4], bent[3]
    assert linearity.nonmonotonic_steps(LEVELS, bent) == 1
    # The same codes given in the other order of level
    assert linearity.nonmonotonic_steps(LEVELS[::-1], bent[::-1]) == 1
    assert linearity.nonmonotonic_steps(LEVELS, LINE[::-1]) == 7


def test_clipped_codes():
    assert linearity.clipped([1020, 3]) == 0
    assert linearity.clipped([1023, 3]) == 1
    assert linearity.clipped([0, 1023]) == 2


@pytest.mark.parametrize("levels, codes", [
    (LEVELS[:7], LINE),
    (LEVELS[:2], LINE[:2]),
    (np.where(np.arange(8) == 2, np.nan, LEVELS), LINE),
    (LEVELS, LINE + 0.5),
    (LEVELS, np.where(np.arange(8) == 7, 1024, LINE)),
    (np.where(np.arange(8) == 1, LEVELS[0], LEVELS), LINE),
])
def test_bad_input_fails(levels, codes):
    with pytest.raises(ValueError):
        linearity.max_error_lsb(levels, codes)


def test_no_codes_fails():
    with pytest.raises(ValueError):
        linearity.clipped([])
