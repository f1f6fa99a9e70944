import math

import numpy as np
import pytest

from haylock.spectrum import RecordError, folded_bin, harmonic_dbc, harmonic_phasor, sfdr, sndr

POINTS = 64
CYCLES = 31


def tone(cycles, amplitude=1.0, phase=0.0, points=POINTS):
    n = np.arange(points)
    return amplitude * np.sin(2 * math.pi * cycles * n / points + phase)


def test_harmonic_at_minus_60_dbc_reads_within_half_a_db():
    record = tone(CYCLES, 0.25) + tone(3 * CYCLES, 0.25e-3, 0.7) + 0.2
    result = sfdr(record, CYCLES)
    assert abs(result.sfdr_dbc - 60) < 0.5
    assert result.amplitude == pytest.approx(0.25, rel=1e-6)


def test_third_harmonic_above_nyquist_folds_to_its_bin():
    # 3 x 31 = 93 cycles, which folds to 64 - 93 % 64 = ... bin 29
    result = sfdr(tone(CYCLES) + tone(3 * CYCLES, 1e-3), CYCLES)
    assert result.spur_bin == folded_bin(93, POINTS) == 29
    result = sfdr(tone(CYCLES) + tone(2 * CYCLES, 1e-3), CYCLES)
    assert result.spur_bin == 2


@pytest.mark.parametrize("low, high", [(5, 20), (20, 5)])
def test_larger_of_two_unequal_spurs_in_either_order(low, high):
    record = tone(CYCLES) + tone(low, 10 ** (-60 / 20)) + tone(high, 10 ** (-70 / 20))
    result = sfdr(record, CYCLES)
    assert result.spur_bin == low
    assert abs(result.sfdr_dbc - 60) < 0.1


def test_low_frequency_record():
    result = sfdr(tone(3) + tone(9, 10 ** (-65 / 20)), 3)
    assert result.spur_bin == 9
    assert abs(result.sfdr_dbc - 65) < 0.1


def test_record_of_a_fraction_of_cycles_fails():
    with pytest.raises(RecordError, match="not coherent"):
        sfdr(tone(31.4), CYCLES)


def test_cycles_not_whole_fails():
    with pytest.raises(RecordError, match="whole number"):
        sfdr(tone(CYCLES), 31.5)


def test_cycles_sharing_a_factor_with_the_record_fails():
    with pytest.raises(RecordError, match="prime"):
        sfdr(tone(16), 16)


def test_empty_record_fails():
    with pytest.raises(RecordError, match="empty"):
        sfdr([], CYCLES)


@pytest.mark.parametrize("record", [["0.1", "abc"] * 32, [0.1] * 63 + [math.nan]])
def test_garbled_record_fails(record):
    with pytest.raises(RecordError):
        sfdr(record, CYCLES)


def test_wrong_tone_fails():
    with pytest.raises(RecordError, match="largest tone"):
        sfdr(tone(5), CYCLES)


# SNDR

def test_sndr_of_one_harmonic_is_its_level():
    record = tone(CYCLES, 0.25) + tone(3 * CYCLES, 0.25e-3, 0.7) + 0.2
    assert sndr(record, CYCLES) == pytest.approx(60.0, abs=0.01)


def test_sndr_adds_every_spur():
    record = tone(CYCLES, 0.25) + tone(3 * CYCLES, 0.25e-3) + tone(2 * CYCLES, 0.25e-3)
    assert sndr(record, CYCLES) == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)


def test_sndr_of_white_noise_is_its_power():
    sigma = 1e-4
    record = tone(1983, 0.25, points=4096) + np.random.default_rng(1).normal(0.0, sigma, 4096)
    assert sndr(record, 1983) == pytest.approx(10 * math.log10(0.25 ** 2 / 2 / sigma ** 2), abs=0.3)


@pytest.mark.parametrize("record, cycles", [([], 31), (tone(31.5), 31.5)])
def test_sndr_of_an_empty_or_non_coherent_record_fails(record, cycles):
    with pytest.raises(RecordError):
        sndr(record, cycles)


# One harmonic's level

def test_third_harmonic_reads_its_own_level_beside_a_larger_second():
    record = tone(CYCLES, 0.25) + tone(2 * CYCLES, 0.25 * 10 ** (-50 / 20)) + tone(3 * CYCLES, 0.25e-3, 0.7) + 0.2
    assert harmonic_dbc(record, CYCLES, 3) == pytest.approx(-60, abs=0.05)
    assert harmonic_dbc(record, CYCLES, 2) == pytest.approx(-50, abs=0.05)


def test_third_harmonic_of_a_low_tone():
    record = tone(3) + tone(9, 2 * 10 ** (-70 / 20))
    assert harmonic_dbc(record, 3, 3) == pytest.approx(-70 + 20 * math.log10(2), abs=0.05)


def test_missing_harmonic_reads_far_down():
    assert harmonic_dbc(tone(CYCLES) + tone(2 * CYCLES, 1e-3), CYCLES, 3) < -200


def test_harmonic_sharing_its_bin_fails():
    # one cycle in eight points: the third and the fifth harmonic both fold to bin 3
    with pytest.raises(RecordError, match="shares its bin"):
        harmonic_dbc(tone(1, points=8), 1, 3)


@pytest.mark.parametrize("order", [1, 0, 2.5, True])
def test_harmonic_order_must_be_a_whole_number_of_two_or_more(order):
    with pytest.raises(RecordError, match="order"):
        harmonic_dbc(tone(CYCLES), CYCLES, order)


# One harmonic's phase

@pytest.mark.parametrize("start", [0.0, 1.3, -2.2])
@pytest.mark.parametrize("third, degrees", [(-0.02, 180.0), (0.02, 0.0)])
def test_cubic_reads_its_level_and_sign_wherever_the_record_starts(start, third, degrees):
    x = tone(CYCLES, 0.125, start)
    level, phase = harmonic_phasor(0.2 + x + third * x ** 3, CYCLES, 3)
    expected = 20 * math.log10(abs(third) * 0.125 ** 2 / 4 / (1 + 0.75 * third * 0.125 ** 2))
    assert level == pytest.approx(expected, abs=0.01)
    assert abs((phase - degrees + 180) % 360 - 180) < 0.01


def test_cubic_of_the_slope_reads_in_quadrature():
    # x^2 times the slope, as a sampling instant that moves with x^2 makes it: +90 degrees
    n = np.arange(POINTS)
    phase = 2 * math.pi * CYCLES * n / POINTS + 0.4
    x, slope = 0.125 * np.sin(phase), 0.125 * np.cos(phase)
    level, degrees = harmonic_phasor(x + 0.01 * x ** 2 * slope, CYCLES, 3)
    assert level == pytest.approx(20 * math.log10(0.01 * 0.125 ** 2 / 4), abs=0.01)
    assert degrees == pytest.approx(90.0, abs=0.01)


def test_cubic_of_the_sample_before_turns_with_the_tone():
    # x[n] x[n-1]^2 at 31 cycles in 64 samples: twice the tone's phase step back, folded
    x = tone(CYCLES, 0.125, 0.9)
    step = 2 * math.pi * CYCLES / POINTS
    level, degrees = harmonic_phasor(x + 0.04 * x * np.roll(x, 1) ** 2, CYCLES, 3)
    assert level == pytest.approx(20 * math.log10(0.04 * 0.125 ** 2 / 4), abs=0.01)
    assert abs((degrees - math.degrees(-2 * step) + 180) % 360 - 180) < 0.01


@pytest.mark.parametrize("record", [[], tone(31.4), [1.0, float("nan")] * 32])
def test_harmonic_phase_of_a_bad_record_fails(record):
    with pytest.raises(RecordError):
        harmonic_phasor(record, CYCLES, 3)


@pytest.mark.parametrize("record", [[], tone(31.4), [1.0, float("nan")] * 32])
def test_harmonic_of_a_bad_record_fails(record):
    with pytest.raises(RecordError):
        harmonic_dbc(record, CYCLES, 3)
