"""Tests of SNDR and SFDR on tones with known answers."""

import numpy as np
import pytest

from glosar import spectrum

POINTS = 4096
BIN = 2039
SAMPLES = np.arange(POINTS)


def tone(amplitude, tone_bin=BIN, phase=1.1):
    return amplitude * np.sin(2 * np.pi * tone_bin * SAMPLES / POINTS + phase)


def quantise(level, middle=512):
    """An ideal 10-bit quantiser, input in LSB about its middle."""
    return np.clip(np.floor(middle + level), 0, 1023)


def test_ideal_quantiser_at_half_a_db_below_full_scale():
    # 6.02 * 10 + 1.76 - 0.5 = 61.46 dB, and (A^2 / 2) / (1 / 12) with A = 512 * 10^(-0.5/20) is 61.467 dB.
    # This record gives 61.452 dB.
    textbook = 6.02 * 10 + 1.76 - 0.5
    sndr = spectrum.sndr_db(quantise(tone(512 * 10 ** (-0.5 / 20))), BIN)
    assert sndr == pytest.approx(textbook, abs=0.2)
    assert sndr == pytest.approx(61.452, abs=0.005)
    assert spectrum.enob(sndr) == pytest.approx(9.917, abs=0.002)


def test_one_known_harmonic():
    # The third harmonic aliases to bin 3 * 2039 - 4096 = 2021; the quantiser adds 1/12 LSB^2.
    amplitude, harmonic = 400.0, 4.0
    codes = quantise(tone(amplitude) + tone(harmonic, 3 * BIN, phase=0.4))
    expected = 10 * np.log10((amplitude ** 2 / 2) / (harmonic ** 2 / 2 + 1 / 12))
    assert expected == pytest.approx(39.955, abs=1e-3)
    assert spectrum.sndr_db(codes, BIN) == pytest.approx(expected, abs=0.05)
    assert spectrum.sfdr_db(codes, BIN) == pytest.approx(20 * np.log10(amplitude / harmonic), abs=0.05)


def test_nyquist_bin_counts_once():
    # A component at N/2 has power B^2, not B^2 / 2.
    amplitude, nyquist = 400.0, 4.0
    codes = quantise(tone(amplitude) + nyquist * (-1.0) ** SAMPLES + 0.5)
    expected = 10 * np.log10((amplitude ** 2 / 2) / (nyquist ** 2 + 1 / 12))
    assert spectrum.sndr_db(codes, BIN) == pytest.approx(expected, abs=0.05)


def test_offset_is_removed():
    low = quantise(tone(300.0), middle=350)
    high = quantise(tone(300.0), middle=650)
    assert spectrum.sndr_db(low, BIN) == pytest.approx(spectrum.sndr_db(high, BIN), abs=1e-9)


def test_largest_spur_in_either_place():
    # Two spurs of unequal size, swapped between the two records
    amplitude = 400.0
    first = quantise(tone(amplitude) + tone(8.0, 101) + tone(2.0, 1501))
    second = quantise(tone(amplitude) + tone(2.0, 101) + tone(8.0, 1501))
    for codes in (first, second):
        assert spectrum.sfdr_db(codes, BIN) == pytest.approx(20 * np.log10(amplitude / 8.0), abs=0.05)


def good_record():
    return quantise(tone(480.0))


@pytest.mark.parametrize("change, tone_bin", [
    (lambda codes: codes[:512], BIN // 4 | 1),
    (lambda codes: codes[:3072], BIN),
    (lambda codes: np.where(SAMPLES == 7, np.nan, codes), BIN),
    (lambda codes: np.where(SAMPLES == 7, np.inf, codes), BIN),
    (lambda codes: codes + 0.5, BIN),
    (lambda codes: np.where(SAMPLES == 7, 1024, codes), BIN),
    (lambda codes: np.where(SAMPLES == 7, -1, codes), BIN),
    (lambda codes: codes.reshape(2, -1), BIN),
    (lambda codes: codes, BIN - 1),
    (lambda codes: codes, BIN + 1),
    (lambda codes: codes, 0),
    (lambda codes: codes, POINTS // 2),
    (lambda codes: codes, 2039.5),
    (lambda codes: np.random.default_rng(5).integers(0, 1024, POINTS), BIN),
])
def test_bad_record_fails(change, tone_bin):
    with pytest.raises(ValueError):
        spectrum.sndr_db(change(good_record()), tone_bin)
    with pytest.raises(ValueError):
        spectrum.sfdr_db(change(good_record()), tone_bin)


def test_phases_must_not_repeat():
    # Bin 2040 shares the factor 8 with 4096, so only 512 phases of the tone are sampled.
    with pytest.raises(ValueError):
        spectrum.sndr_db(quantise(tone(480.0, 2040)), 2040)


def test_command_reads_a_record(tmp_path, capsys):
    record = tmp_path / "codes.txt"
    record.write_text("\n".join(str(int(code)) for code in good_record()) + "\n")
    assert spectrum.main([str(record), "--bin", str(BIN)]) == 0
    printed = capsys.readouterr().out
    assert "points = 4096" in printed
    assert "sndr_db = " in printed
