"""Spurious-free dynamic range of a coherent record of held samples."""

import math
from dataclasses import dataclass

import numpy as np


class RecordError(ValueError):
    """The record can't give a spectrum: empty, garbled or not coherent."""


@dataclass(frozen=True)
class Spectrum:
    sfdr_dbc: float
    fundamental_bin: int
    spur_bin: int
    amplitude: float
    spur_amplitude: float


# A coherent tone leaves nothing in the bins beside it. A non-harmonic bin there above
# this level means the record does not hold a whole number of cycles.
LEAKAGE_DBC = -40.0


def folded_bin(cycles, points):
    """The FFT bin, 0 to points/2, that a tone of this many cycles per record lands in."""
    remainder = cycles % points
    return min(remainder, points - remainder)


def sfdr(samples, cycles):
    """SFDR of samples that hold exactly `cycles` periods of the input tone.

    The record must be coherent: cycles a whole number, prime to the record length, so
    that every sample falls on a new phase. The largest bin other than DC and the
    fundamental is the spur, wherever its harmonic folded to.
    """
    record = _as_record(samples)
    points = len(record)
    if points < 8:
        raise RecordError(f"a record of {points} samples is too short for a spectrum")
    # The rate comes from measured clock edges, so allow a few ppm of rounding
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) <= 0:
        raise RecordError(f"{cycles} cycles in the record is not a whole number: the record is not coherent")
    cycles = int(round(cycles))
    if math.gcd(cycles, points) != 1:
        raise RecordError(f"{cycles} cycles in {points} samples repeat phases: choose cycles prime to the record length")

    amplitudes = np.abs(np.fft.rfft(record - record.mean())) * 2 / points
    amplitudes[points // 2] /= 2
    fundamental = folded_bin(cycles, points)
    if amplitudes[fundamental] <= 0 or amplitudes.argmax() != fundamental:
        raise RecordError(f"the largest tone is not at bin {fundamental}: the record is not the expected tone")

    neighbours = [fundamental - 1, fundamental + 1]
    harmonics = {folded_bin(order * cycles, points) for order in range(2, 10)}
    skirt = [amplitudes[k] for k in neighbours if 0 < k <= points // 2 and k not in harmonics]
    if skirt and 20 * math.log10(max(skirt) / amplitudes[fundamental]) > LEAKAGE_DBC:
        raise RecordError("energy leaks into the bins beside the fundamental: the record is not coherent")

    others = amplitudes.copy()
    others[0] = others[fundamental] = 0
    spur = int(others.argmax())
    if others[spur] == 0:
        return Spectrum(math.inf, fundamental, spur, float(amplitudes[fundamental]), 0.0)
    return Spectrum(20 * math.log10(amplitudes[fundamental] / others[spur]), fundamental, spur,
                    float(amplitudes[fundamental]), float(others[spur]))


def harmonic_dbc(samples, cycles, order):
    """Level of one harmonic against the fundamental, in dB, from the bin that it folds to.
    The record must be coherent, as for sfdr, and no other harmonic up to the ninth may
    fold to the same bin."""
    return harmonic_phasor(samples, cycles, order)[0]


def harmonic_phasor(samples, cycles, order):
    """Level in dB and phase in degrees of one harmonic against the fundamental raised to
    that order, so that the phase does not depend on where the record starts. A static
    compressive cubic reads 180 degrees at the third harmonic, an expansive one 0. The
    record must be coherent, and the harmonic must have a bin of its own, as for
    harmonic_dbc."""
    record = _as_record(samples)
    result = sfdr(record, cycles)
    points = len(record)
    cycles = int(round(cycles))
    if isinstance(order, bool) or not isinstance(order, int) or order < 2:
        raise RecordError(f"harmonic order {order} is not a whole number of at least 2")
    target = folded_bin(order * cycles, points)
    shared = [other for other in range(2, 10) if other != order and folded_bin(other * cycles, points) == target]
    if target in (0, result.fundamental_bin) or shared:
        raise RecordError(f"harmonic {order} of {cycles} cycles in {points} samples shares its bin with another tone")
    bins = np.fft.fft(record - record.mean()) * 2 / points
    fundamental, harmonic = _folded(bins, cycles), _folded(bins, order * cycles)
    if harmonic == 0:
        return -math.inf, 0.0
    relative = harmonic / fundamental ** order
    return 20 * math.log10(abs(harmonic) / abs(fundamental)), math.degrees(np.angle(relative))


def _folded(bins, cycles):
    """The complex bin of a tone of this many cycles, conjugated where it folds to a negative frequency."""
    points = len(bins)
    remainder = cycles % points
    if 2 * remainder == points:
        return bins[remainder] / 2
    return bins[remainder] if remainder < points / 2 else np.conj(bins[points - remainder])


def sndr(samples, cycles):
    """Signal to noise and distortion of a coherent record, in dB: the fundamental's power
    over that of every other bin but DC."""
    record = _as_record(samples)
    points = len(record)
    result = sfdr(record, cycles)
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1:(points + 1) // 2] *= 2
    fundamental = power[result.fundamental_bin]
    rest = power[1:].sum() - fundamental
    if rest <= 0:
        return math.inf
    return 10 * math.log10(fundamental / rest)


def _as_record(samples):
    try:
        record = np.asarray(samples, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise RecordError(f"the record holds something other than numbers: {error}") from None
    if record.size == 0:
        raise RecordError("the record is empty")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds NaN or infinite samples")
    return record
