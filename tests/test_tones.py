import math

import numpy as np
import pytest

from haylock.tones import ToneError, bandwidth, phasors, response

RECORD = 10e-9
TONES = [0.1e9, 0.5e9, 1.0e9, 1.3e9, 1.6e9, 2.0e9, 3.0e9, 4.0e9]


def waveforms(gain, tones=TONES, source_tones=None, amplitude=5e-3):
    """Source and output of a linear system with complex gain gain(f), on uneven time points."""
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, RECORD], rng.uniform(0, RECORD, 6000)]))
    source = np.full_like(time, 0.2)
    output = np.full_like(time, 0.75)
    for k, frequency in enumerate(source_tones if source_tones is not None else tones):
        phase = 0.3 * k
        h = gain(frequency)
        source += amplitude * np.cos(2 * math.pi * frequency * time + phase)
        output += amplitude * abs(h) * np.cos(2 * math.pi * frequency * time + phase + np.angle(h))
    return time, source, output


def single_pole(corner):
    return lambda f: 0.9 / (1 + 1j * f / corner)


def two_pole(natural, damping):
    return lambda f: 0.9 / (1 - (f / natural) ** 2 + 2j * damping * f / natural)


def test_single_pole_bandwidth_within_two_percent():
    time, source, output = waveforms(single_pole(1.5e9))
    gains = response(time, source, output, TONES)
    corner, peaking = bandwidth(TONES, gains)
    assert corner == pytest.approx(1.5e9, rel=0.02)
    assert peaking == pytest.approx(0, abs=0.05)


def test_gain_and_phase_of_one_tone():
    time, source, output = waveforms(single_pole(1.5e9))
    gain = response(time, source, output, TONES)[2]
    assert gain == pytest.approx(single_pole(1.5e9)(1.0e9), rel=1e-3)


@pytest.mark.parametrize("order", [TONES, TONES[::-1]])
def test_peaking_in_either_tone_order(order):
    system = two_pole(2.2e9, 0.3)
    time, source, output = waveforms(system)
    gains = response(time, source, output, order)
    corner, peaking = bandwidth(order, gains)
    expected = max(20 * math.log10(abs(system(f)) / abs(system(TONES[0]))) for f in TONES)
    assert expected > 1.5
    assert peaking == pytest.approx(expected, abs=0.05)
    assert 2.2e9 < corner < 4.0e9


def test_missing_tone_fails():
    time, source, output = waveforms(single_pole(1.5e9), source_tones=TONES[:3] + TONES[4:])
    with pytest.raises(ToneError, match="no tone"):
        response(time, source, output, TONES)


def test_response_above_minus_3_db_to_the_last_tone_fails():
    time, source, output = waveforms(single_pole(20e9))
    with pytest.raises(ToneError, match="stays above"):
        bandwidth(TONES, response(time, source, output, TONES))


@pytest.mark.parametrize("signal", [[], [math.nan] * 10])
def test_empty_or_garbled_waveform_fails(signal):
    with pytest.raises(ToneError):
        phasors(np.linspace(0, 1e-9, len(signal)), signal, [1e9])
