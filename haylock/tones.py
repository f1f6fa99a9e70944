"""Tone amplitudes and the frequency response read from a transient of coherent tones."""

import math

import numpy as np


class ToneError(ValueError):
    """The waveform can't give the tone asked for."""


def phasors(time, signal, frequencies):
    """Complex amplitude of each tone, by a least-squares fit of all tones at once.

    The fit also takes out an offset and a linear drift (a held node's droop), so the
    record need only be a whole number of cycles of each tone to within the fit.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = [float(f) for f in frequencies]
    if time.size < 4 or time.size != signal.size:
        raise ToneError("the waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ToneError("the waveform holds NaN or infinite values")
    if not frequencies or min(frequencies) <= 0:
        raise ToneError("no tone frequency to read")

    span = time[-1] - time[0]
    if span <= 0:
        raise ToneError("the waveform covers no time")
    resolution = 1 / span
    ordered = sorted(frequencies)
    if any(b - a < resolution for a, b in zip(ordered, ordered[1:])):
        raise ToneError("two tones lie closer than the record can resolve")

    # Trapezoid weights, since a simulator's time points are not evenly spaced
    weights = np.zeros_like(time)
    steps = np.diff(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    root = np.sqrt(weights)

    columns = [np.ones_like(time), time - time.mean()]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * time), np.sin(2 * math.pi * frequency * time)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
    return [complex(solution[2 + 2 * k], -solution[3 + 2 * k]) for k in range(len(frequencies))]


def response(time, source, output, frequencies, floor=1e-6):
    """Output over source at each tone, as complex gains. A tone missing from the source fails."""
    inputs = phasors(time, source, frequencies)
    outputs = phasors(time, output, frequencies)
    largest = max(abs(p) for p in inputs)
    for frequency, phasor in zip(frequencies, inputs):
        if abs(phasor) < max(floor, 1e-3 * largest):
            raise ToneError(f"the source holds no tone at {frequency:.6g} Hz")
    return [out / into for out, into in zip(outputs, inputs)]


def bandwidth(frequencies, gains):
    """The -3 dB frequency and the peaking above the lowest tone's gain, in dB.

    The -3 dB point is interpolated linearly in dB against log frequency between the
    two tones around it, and fails where the highest tone is still above it.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise ToneError("the response needs at least two tones")
    pairs = sorted(zip(map(float, frequencies), (abs(g) for g in gains)))
    if pairs[0][1] <= 0:
        raise ToneError("the lowest tone has no response")
    reference = pairs[0][1]
    levels = [(f, 20 * math.log10(g / reference) if g > 0 else -math.inf) for f, g in pairs]
    peaking = max(level for _, level in levels)

    for (f1, l1), (f2, l2) in zip(levels, levels[1:]):
        if l1 >= -3 > l2:
            share = (l1 + 3) / (l1 - l2) if math.isfinite(l2) else 0.0
            return f1 * (f2 / f1) ** share, peaking
    raise ToneError(f"the response stays above -3 dB up to the highest tone, {pairs[-1][0]:.6g} Hz")
