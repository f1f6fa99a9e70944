"""Behavioural model of the channel's errors and noise, with parameters from block simulations."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields, replace

import numpy as np
from numpy.polynomial import polynomial

from haylock import post, spectrum

BOLTZMANN = 1.380649e-23
COMMON_MODE = 0.2
FULL_SCALE_VPP = 0.5
RATE = 500e6

# The sub-ADC instant and mid-hold, after the falling clock edge, as the channel benches read them
SUBADC_S = post.SUBADC_S
MID_HOLD_S = post.MID_HOLD_S

# Track is integrated over this lead before each sampling instant, in fixed steps of at
# most 2 ps and under half the input node's own time constant, where RK4 stays stable
TRACK_LEAD_S = 1.0e-9
TRACK_STEP_S = 2e-12


class ParameterError(ValueError):
    """A parameter file is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Parameters:
    """Model parameters at one corner. Polynomials are in x = v - 0.2 V, lowest order first.
    ron_ohm is the switch's Ron at the boosted Vgs that vgs_v gives at each input level.
    aperture_slope_s2_per_v2 moves the sampling instant by that much times x s, where s is
    the sampling node's slope. memory holds m0 to m5 of the part of the previous sample
    that is left on the held node, (u - x)(m0 + m1 u + m2 x + m3 u^2 + m4 u x + m5 x^2)
    with u the previous sample's level."""

    corner: str
    temp_c: float
    source_ohm: float
    input_f: float
    sample_f: float
    vgs_v: tuple
    ron_ohm: tuple
    aperture_s: tuple
    aperture_slope_s2_per_v2: float
    pedestal_v: tuple
    droop_v_per_s: tuple
    memory: tuple
    follower: tuple
    residue: tuple
    follower_noise_v: float

    def as_dict(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


POLYNOMIALS = ("vgs_v", "ron_ohm", "aperture_s", "pedestal_v", "droop_v_per_s", "memory", "follower", "residue")
POSITIVE = ("source_ohm", "input_f", "sample_f")


def load(path):
    """Parameters from a JSON file, checked for every field and a sane value in each."""
    try:
        with open(path) as stream:
            values = json.load(stream)
    except OSError as error:
        raise ParameterError(f"can't read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return from_dict(values, str(path))


def from_dict(values, origin="parameters"):
    if not isinstance(values, dict):
        raise ParameterError(f"{origin} holds no table of parameters")
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError(f"{origin} lacks {', '.join(missing)}")
    unknown = [name for name in values if name not in names]
    if unknown:
        raise ParameterError(f"{origin} holds unknown parameters {', '.join(unknown)}")
    checked = {"corner": str(values["corner"])}
    for name in names[1:]:
        value = values[name]
        try:
            if name in POLYNOMIALS:
                number = tuple(float(term) for term in value)
                if not number:
                    raise ValueError
            else:
                number = float(value)
        except (TypeError, ValueError):
            raise ParameterError(f"{origin}: {name} is not a number or a list of numbers") from None
        if not np.all(np.isfinite(number)):
            raise ParameterError(f"{origin}: {name} is not finite")
        checked[name] = number
    for name in POSITIVE:
        if checked[name] <= 0:
            raise ParameterError(f"{origin}: {name} must be positive")
    if len(checked["follower"]) < 2 or checked["follower"][1] <= 0:
        raise ParameterError(f"{origin}: the follower needs a positive gain term")
    if len(checked["residue"]) != 2:
        raise ParameterError(f"{origin}: residue takes two terms")
    if len(checked["memory"]) != 6:
        raise ParameterError(f"{origin}: memory takes six terms")
    return Parameters(**checked)


def save(parameters, path):
    with open(path, "w") as stream:
        json.dump(parameters.as_dict(), stream, indent=1)
        stream.write("\n")


# Sources

def sine(frequency, amplitude_vpp, phase=0.0):
    """Both sides of a differential sine at 0.2 V common mode, each as a function of time."""
    peak = amplitude_vpp / 4
    omega = 2 * math.pi * frequency

    def side(sign):
        return lambda time: COMMON_MODE + sign * peak * np.sin(omega * time + phase)
    return side(1), side(-1)


# Track mode

def ron(parameters, vin):
    """Switch on-resistance at its boosted Vgs, against the input voltage."""
    return polynomial.polyval(vin - COMMON_MODE, parameters.ron_ohm)


def track_derivatives(parameters, source, time, vin, vs):
    """Rates of the input node and the sampling node:
    Cin dvin/dt = (vsrc - vin)/Rs - (vin - vs)/Ron(vin) and Cs dvs/dt = (vin - vs)/Ron(vin)."""
    switch_current = (vin - vs) / ron(parameters, vin)
    source_current = (source(time) - vin) / parameters.source_ohm
    return (source_current - switch_current) / parameters.input_f, switch_current / parameters.sample_f


def track(parameters, source, instants):
    """Sampling node and its slope at each instant, integrated through the lead before it (RK4).
    The lead is many time constants, so the start from the source's own value is forgotten."""
    fastest = parameters.input_f / (1 / parameters.source_ohm + 1 / max(ron(parameters, COMMON_MODE), 1e-3))
    steps = int(math.ceil(TRACK_LEAD_S / min(TRACK_STEP_S, fastest / 2)))
    h = TRACK_LEAD_S / steps
    time = np.asarray(instants, dtype=float) - TRACK_LEAD_S
    vin = source(time)
    vs = vin.copy()
    for _ in range(steps):
        k1 = track_derivatives(parameters, source, time, vin, vs)
        k2 = track_derivatives(parameters, source, time + h / 2, vin + h / 2 * k1[0], vs + h / 2 * k1[1])
        k3 = track_derivatives(parameters, source, time + h / 2, vin + h / 2 * k2[0], vs + h / 2 * k2[1])
        k4 = track_derivatives(parameters, source, time + h, vin + h * k3[0], vs + h * k3[1])
        vin = vin + h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        vs = vs + h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        time = time + h
    return vs, track_derivatives(parameters, source, time, vin, vs)[1]


# Sampling, hold and the follower

def sample(parameters, source, edges):
    """Held node at the switch's opening and its slope there. The opening follows the
    falling clock edge by t(x) + k x s, which depends on the held level x and the slope s,
    so it is found by two passes."""
    level = source(edges)
    slope = np.zeros_like(level)
    for _ in range(2):
        x = level - COMMON_MODE
        opening = (edges + polynomial.polyval(x, parameters.aperture_s)
                   + parameters.aperture_slope_s2_per_v2 * x * slope)
        level, slope = track(parameters, source, opening)
    return level, slope


def memory(parameters, previous, level):
    """What is left of the previous sample on the held node, because track does not
    settle completely: (u - x)(m0 + m1 u + m2 x + m3 u^2 + m4 u x + m5 x^2) of the previous
    level u and this one x. It vanishes for a steady input."""
    u, x = previous - COMMON_MODE, level - COMMON_MODE
    m0, m1, m2, m3, m4, m5 = parameters.memory
    return (u - x) * (m0 + m1 * u + m2 * x + m3 * u * u + m4 * u * x + m5 * x * x)


def hold(parameters, level, previous):
    """Held node at the sub-ADC instant: the level, its pedestal at mid-hold, then droop,
    and what is left of the previous sample."""
    x = level - COMMON_MODE
    return (level + polynomial.polyval(x, parameters.pedestal_v)
            + polynomial.polyval(x, parameters.droop_v_per_s) * (SUBADC_S - MID_HOLD_S)
            + memory(parameters, previous, level))


def follower(parameters, held, slope):
    """Output at the sub-ADC instant: a0 + a1 x + a2 x^2 + a3 x^3 of the held node, plus the
    residue (r1 + r2 x^2) s of the slope s at the sampling instant. The residue's even
    terms cancel between the sides, so the model has none."""
    x = held - COMMON_MODE
    r1, r2 = parameters.residue
    return polynomial.polyval(x, parameters.follower) + (r1 + r2 * x * x) * slope


def noise_rms(parameters):
    """Noise of one side at the output: kT/Cs through the follower's gain, and the follower's own."""
    kt = BOLTZMANN * (parameters.temp_c + 273.15)
    return math.sqrt(kt / parameters.sample_f * parameters.follower[1] ** 2 + parameters.follower_noise_v ** 2)


def sides(parameters, frequency, amplitude_vpp=FULL_SCALE_VPP, points=64, rate=RATE):
    """Held node and output of each side at the sub-ADC instant for points falling clock
    edges, without noise."""
    edges = np.arange(points) / rate
    for source in sine(frequency, amplitude_vpp):
        level, slope = sample(parameters, source, edges)
        previous, _ = sample(parameters, source, edges - 1 / rate)
        held = hold(parameters, level, previous)
        yield held, follower(parameters, held, slope)


def held_samples(parameters, frequency, amplitude_vpp=FULL_SCALE_VPP, points=64, rate=RATE, noise=False, seed=1):
    """Differential output at the sub-ADC instant for points falling clock edges."""
    outputs = []
    generator = np.random.default_rng(seed)
    for _, output in sides(parameters, frequency, amplitude_vpp, points, rate):
        if noise:
            output = output + generator.normal(0.0, noise_rms(parameters), points)
        outputs.append(output)
    return outputs[0] - outputs[1]


def held_nodes(parameters, frequency, points=64, rate=RATE):
    """Differential held node and output at the sub-ADC instant, full scale and without noise."""
    (held_p, output_p), (held_n, output_n) = sides(parameters, frequency, FULL_SCALE_VPP, points, rate)
    return held_p - held_n, output_p - output_n


def figures(parameters, frequency, amplitude_vpp=FULL_SCALE_VPP, points=64, rate=RATE, noise=False, seed=1):
    """SFDR and SNDR of a coherent record, in dB."""
    cycles = frequency * points / rate
    samples = held_samples(parameters, frequency, amplitude_vpp, points, rate, noise, seed)
    return spectrum.sfdr(samples, cycles).sfdr_dbc, spectrum.sndr(samples, cycles)


# Error budget

# Each error term and the parameters that carry it
TERMS = {
    "ron": ("ron_ohm",),
    "aperture": ("aperture_s", "aperture_slope_s2_per_v2"),
    "pedestal": ("pedestal_v",),
    "droop": ("droop_v_per_s",),
    "memory": ("memory",),
    "follower": ("follower", "residue"),
}


def linear(parameters):
    """The same channel with every error term cut to its linear part: Ron and the sampling
    instant constant, pedestal and droop linear in the level, memory's m0 alone, the
    follower a gain and offset, and the residue's r1 s alone."""
    return replace(parameters, ron_ohm=parameters.ron_ohm[:1], aperture_s=parameters.aperture_s[:1],
                   aperture_slope_s2_per_v2=0.0, pedestal_v=parameters.pedestal_v[:2],
                   droop_v_per_s=parameters.droop_v_per_s[:2], memory=(parameters.memory[0],) + (0.0,) * 5,
                   follower=parameters.follower[:2],
                   residue=(parameters.residue[0], 0.0))


def alone(parameters, *terms):
    """The channel with only the named error terms as fitted, and the others made linear."""
    kept = {name: getattr(parameters, name) for term in terms for name in TERMS[term]}
    return replace(linear(parameters), **kept)


def hd3_dbc(parameters, frequency, points=64, rate=RATE):
    """Third harmonic against the fundamental of a coherent noiseless record, in dB."""
    samples = held_samples(parameters, frequency, FULL_SCALE_VPP, points, rate)
    return spectrum.harmonic_dbc(samples, frequency * points / rate, 3)


def budget(parameters, frequency, points=64):
    """HD3 of each error term alone, of the switch and Cs (every term but the follower's)
    and of the whole model, in dBc."""
    shares = {term: hd3_dbc(alone(parameters, term), frequency, points) for term in TERMS}
    shares["switch"] = hd3_dbc(alone(parameters, *(term for term in TERMS if term != "follower")), frequency, points)
    shares["model"] = hd3_dbc(parameters, frequency, points)
    return shares


def agreement(model_dbc, transistor_dbc):
    """Size of the SFDR difference, model less transistors."""
    return abs(model_dbc - transistor_dbc)


# Sweeps

def coherent_frequency(target, points=4096, rate=RATE):
    """The frequency nearest the target with an odd number of cycles in the record."""
    cycles = int(round(target * points / rate))
    if cycles % 2 == 0:
        cycles += 1 if target * points / rate > cycles else -1
    return cycles * rate / points


def sweeps(parameters, frequencies, amplitudes_dbfs, amplitude_frequencies, points=4096, seed=1):
    """Rows of (sweep, frequency, amplitude in dBFS, SFDR, SNDR), noise included."""
    rows = []
    for target in frequencies:
        frequency = coherent_frequency(target, points)
        sfdr, sndr = figures(parameters, frequency, FULL_SCALE_VPP, points, noise=True, seed=seed)
        rows.append(("frequency", frequency, 0.0, sfdr, sndr))
    for target in amplitude_frequencies:
        frequency = coherent_frequency(target, points)
        for dbfs in amplitudes_dbfs:
            amplitude = FULL_SCALE_VPP * 10 ** (dbfs / 20)
            sfdr, sndr = figures(parameters, frequency, amplitude, points, noise=True, seed=seed)
            rows.append(("amplitude", frequency, dbfs, sfdr, sndr))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haylock.model")
    parser.add_argument("parameters", help="parameter file that the model bench wrote")
    parser.add_argument("--csv", required=True, help="sweep results to write")
    parser.add_argument("--command", default="", help="the command that made the file, for its first line")
    parser.add_argument("--points", type=int, default=4096)
    arguments = parser.parse_args(argv)
    try:
        parameters = load(arguments.parameters)
        frequencies = [10e6, 23.4375e6, 50e6, 100e6, 150e6, 200e6, 242.1875e6, 250e6]
        amplitudes = [-30, -20, -12, -6, -3, -1, 0, 1]
        rows = sweeps(parameters, frequencies, amplitudes, [23.4375e6, 242.1875e6], arguments.points)
    except (ParameterError, spectrum.RecordError) as error:
        sys.exit(f"error: {error}")
    with open(arguments.csv, "w") as stream:
        stream.write(f"# made by: {arguments.command or 'python3 -m haylock.model'} (model, {parameters.corner}, "
                     f"{arguments.points} points, noise on)\n")
        stream.write("sweep,frequency_mhz,amplitude_dbfs,sfdr_dbc,sndr_db\n")
        for sweep, frequency, dbfs, sfdr, sndr in rows:
            stream.write(f"{sweep},{frequency / 1e6:.6f},{dbfs:.1f},{sfdr:.2f},{sndr:.2f}\n")


if __name__ == "__main__":
    main()
