import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import polynomial

from haylock import fit, model, modelbench, spectrum

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def ideal(**changes):
    """A channel with a linear follower of unity gain and nothing else but what is changed."""
    values = {
        "corner": "tt", "temp_c": 27.0, "source_ohm": 50.0, "input_f": 0.3e-12, "sample_f": 1e-12,
        "vgs_v": (1.0,), "ron_ohm": (10.0,), "aperture_s": (0.0,), "aperture_slope_s2_per_v2": 0.0, "pedestal_v": (0.0,),
        "droop_v_per_s": (0.0,), "memory": (0.0,) * 6, "follower": (0.0, 1.0), "residue": (0.0, 0.0),
        "follower_noise_v": 0.0,
    }
    values.update(changes)
    return model.from_dict(values)


def record(parameters, cycles, points, amplitude=model.FULL_SCALE_VPP, noise=False):
    frequency = cycles * model.RATE / points
    return model.held_samples(parameters, frequency, amplitude, points, noise=noise), cycles


# Noise

def test_ktc_alone_gives_its_formula():
    parameters = ideal(sample_f=1e-12)
    samples, cycles = record(parameters, 17, 4096, noise=True)
    signal = 0.25 ** 2 / 2
    noise = 2 * model.BOLTZMANN * 300.15 / 1e-12
    assert spectrum.sndr(samples, cycles) == pytest.approx(10 * math.log10(signal / noise), abs=0.3)


def test_follower_noise_adds_to_ktc():
    parameters = ideal(sample_f=1e-12, follower_noise_v=100e-6)
    samples, cycles = record(parameters, 17, 4096, noise=True)
    noise = 2 * (model.BOLTZMANN * 300.15 / 1e-12 + 1e-8)
    assert spectrum.sndr(samples, cycles) == pytest.approx(10 * math.log10(0.25 ** 2 / 2 / noise), abs=0.3)


def test_noise_is_left_out_unless_asked():
    samples, cycles = record(ideal(follower_noise_v=1e-3), 17, 256)
    assert spectrum.sfdr(samples, cycles).sfdr_dbc > 120


# Follower

def test_cubic_follower_term_gives_its_hd3():
    third = -0.5
    samples, cycles = record(ideal(follower=(0.0, 1.0, 0.0, third)), 7, 64)
    peak = 0.125
    hd3 = abs(third) * peak ** 2 / 4 / (1 + 0.75 * third * peak ** 2)
    result = spectrum.sfdr(samples, cycles)
    assert result.sfdr_dbc == pytest.approx(-20 * math.log10(hd3), abs=0.05)
    assert result.spur_bin == spectrum.folded_bin(3 * cycles, 64)


def test_follower_terms_keep_their_signs():
    parameters = ideal(follower=(0.7, 0.9, 0.1, -0.2), residue=(2e-12, 3e-10))
    top, slope = 0.325, 1e8
    expected = 0.7 + 0.9 * 0.125 + 0.1 * 0.125 ** 2 - 0.2 * 0.125 ** 3 + (2e-12 + 3e-10 * 0.125 ** 2) * slope
    assert model.follower(parameters, np.array([top]), np.array([slope]))[0] == pytest.approx(expected, rel=1e-12)
    assert model.follower(parameters, np.array([top]), np.array([-slope]))[0] < expected


# Track and hold

def test_track_is_the_source_and_switch_rc():
    resistance, frequency = 40.0, 242.1875e6
    parameters = ideal(ron_ohm=(resistance,), input_f=0.3e-12, sample_f=0.7e-12)
    samples, cycles = record(parameters, 31, 64)
    s = 2j * math.pi * frequency
    response = 1 / ((1 + s * 50.0 * 0.3e-12) * (1 + s * resistance * 0.7e-12) + s * 50.0 * 0.7e-12)
    assert spectrum.sfdr(samples, cycles).amplitude == pytest.approx(0.25 * abs(response), rel=2e-4)


def test_ron_rising_with_input_makes_distortion():
    flat, cycles = record(ideal(ron_ohm=(20.0,), sample_f=0.7e-12), 31, 64)
    rising, _ = record(ideal(ron_ohm=(20.0, 0.0, 400.0), sample_f=0.7e-12), 31, 64)
    assert spectrum.sfdr(flat, cycles).sfdr_dbc > 100
    assert spectrum.sfdr(rising, cycles).sfdr_dbc < 80


def test_pedestal_and_droop_add_at_the_subadc_instant():
    parameters = ideal(pedestal_v=(-0.01, 0.02), droop_v_per_s=(1e6,))
    level = np.array([0.3])
    expected = 0.3 - 0.01 + 0.02 * 0.1 + 1e6 * (model.SUBADC_S - model.MID_HOLD_S)
    assert model.hold(parameters, level, level)[0] == pytest.approx(expected, rel=1e-12)


def test_memory_keeps_its_terms_and_signs():
    parameters = ideal(memory=(2e-3, 3e-3, -5e-3, -4e-3, 0.01, -0.02))
    previous, level = np.array([0.075, 0.3]), np.array([0.325, 0.3])
    u, x = -0.125, 0.125
    expected = (u - x) * (2e-3 + 3e-3 * u - 5e-3 * x - 4e-3 * u * u + 0.01 * u * x - 0.02 * x * x)
    held = model.hold(parameters, level, previous)
    assert held[0] == pytest.approx(0.325 + expected, rel=1e-12)
    assert held[1] == 0.3
    # a positive m0 pulls the held node towards the level before
    assert model.memory(ideal(memory=(2e-3,) + (0.0,) * 5), np.array([0.1]), np.array([0.3]))[0] < 0


def test_memory_cubic_gives_its_hd3_near_nyquist():
    # m5 x^2 (u - x) with u a tone step of phase back: (m5 A^2 / 4)(e^(-j step) - 1) of the fundamental
    m5 = 0.05
    parameters = ideal(memory=(0.0,) * 5 + (m5,))
    held, _ = model.held_nodes(parameters, NYQUIST)
    source, _ = model.sine(NYQUIST, model.FULL_SCALE_VPP)
    level, _ = model.sample(parameters, source, np.arange(64) / model.RATE)
    peak = spectrum.sfdr(level, 31).amplitude
    step = 2 * math.pi * 31 / 64
    expected = m5 * peak ** 2 / 4 * (np.exp(-1j * step) - 1)
    dbc, degrees = spectrum.harmonic_phasor(held, 31, 3)
    assert dbc == pytest.approx(20 * math.log10(abs(expected)), abs=0.02)
    assert degrees == pytest.approx(math.degrees(np.angle(expected)), abs=0.2)
    # at 23.4375 MHz the step back is small, and so is the term
    assert model.budget(parameters, 23.4375e6)["memory"] < dbc - 15


def test_later_opening_on_a_rising_input_holds_more():
    early = ideal(aperture_s=(0.0,))
    late = ideal(aperture_s=(50e-12,))
    source, _ = model.sine(10e6, 0.5)
    edges = np.array([0.0])
    assert model.sample(late, source, edges)[0][0] > model.sample(early, source, edges)[0][0]


# Error budget

NYQUIST = 242.1875e6
PEAK = 0.125


def cubic_hd3_dbc(third, gain=1.0):
    return 20 * math.log10(abs(third) * PEAK ** 2 / 4 / (gain + 0.75 * third * PEAK ** 2))


def test_linear_channel_keeps_only_linear_parts():
    parameters = ideal(ron_ohm=(20.0, 5.0, 3.0), aperture_s=(1e-10, 0.0, 1e-10), aperture_slope_s2_per_v2=1e-21,
                       pedestal_v=(-0.01, 0.02, 0.1, 0.3), droop_v_per_s=(1e6, 2e5, 3e5, 4e5),
                       memory=(2e-3, 1e-3, -1e-3, 0.01, 0.02, -0.03), follower=(0.7, 0.95, -0.3, 0.05),
                       residue=(1e-12, 2e-10))
    flat = model.linear(parameters)
    assert flat.ron_ohm == (20.0,) and flat.aperture_s == (1e-10,) and flat.aperture_slope_s2_per_v2 == 0.0
    assert flat.pedestal_v == (-0.01, 0.02) and flat.droop_v_per_s == (1e6, 2e5)
    assert flat.memory == (2e-3, 0.0, 0.0, 0.0, 0.0, 0.0)
    assert flat.follower == (0.7, 0.95) and flat.residue == (1e-12, 0.0)
    assert model.alone(parameters, "pedestal").pedestal_v == parameters.pedestal_v
    assert model.alone(parameters, "pedestal").follower == (0.7, 0.95)


def test_budget_gives_each_term_its_own_hd3():
    parameters = ideal(pedestal_v=(0.0, 0.0, 0.0, -0.1), follower=(0.0, 1.0, 0.0, -0.5))
    shares = model.budget(parameters, NYQUIST)
    assert set(shares) == {"ron", "aperture", "pedestal", "droop", "memory", "follower", "switch", "model"}
    assert shares["pedestal"] == pytest.approx(cubic_hd3_dbc(-0.1), abs=0.2)
    assert shares["follower"] == pytest.approx(cubic_hd3_dbc(-0.5), abs=0.2)
    assert shares["switch"] == pytest.approx(shares["pedestal"], abs=0.01)
    for term in ("ron", "aperture", "droop", "memory"):
        assert shares[term] < -150
    # both compress, so their harmonics add in phase
    both = 20 * math.log10(10 ** (shares["pedestal"] / 20) + 10 ** (shares["follower"] / 20))
    assert shares["model"] == pytest.approx(both, abs=0.3)


def test_budget_of_the_sampling_instant_follows_its_curvature():
    curvature = 100e-12
    shares = model.budget(ideal(aperture_s=(0.0, 0.0, curvature)), NYQUIST)
    expected = 20 * math.log10(PEAK ** 2 * 2 * math.pi * NYQUIST * curvature / 4)
    assert shares["aperture"] == pytest.approx(expected, abs=0.3)
    assert shares["follower"] < -150


def test_level_times_slope_term_grows_with_frequency():
    parameters = ideal(aperture_slope_s2_per_v2=-5e-20)
    high = model.budget(parameters, NYQUIST)["aperture"]
    low = model.budget(parameters, 23.4375e6)["aperture"]
    # its third harmonic goes as the slope squared: 31/3 in frequency, about 40 dB
    assert high - low == pytest.approx(40 * math.log10(31 / 3), abs=1.0)


def test_report_prints_every_budget_figure(capsys):
    parameters = ideal(pedestal_v=(0.0, 0.0, 0.0, -0.1), aperture_s=(1e-10, 0.0, 8e-11), follower=(0.7, 0.95, -0.2, -0.03))
    harmonics = {"held_model": (-80.0, 12.5), "output_model": (-70.0, -170.0),
                 "held_transistor": (-75.0, 5.0), "output_transistor": (-72.0, 179.0)}
    modelbench.report(parameters, (66.0, 66.5), (72.0, 71.0), model.budget(parameters, NYQUIST), harmonics)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("hd3_ron_dbc", "hd3_aperture_dbc", "hd3_pedestal_dbc", "hd3_droop_dbc", "hd3_follower_dbc",
                 "sfdr_delta_db", "sfdr_delta_low_db", "aperture_curvature_ps_per_v2"):
        assert float(printed[name]) == float(printed[name])
    assert float(printed["aperture_curvature_ps_per_v2"]) == pytest.approx(80.0)
    assert float(printed["sfdr_delta_db"]) == pytest.approx(0.5)
    assert float(printed["sfdr_delta_low_db"]) == pytest.approx(1.0)
    assert float(printed["hd3_held_transistor_dbc"]) == -75.0 and float(printed["hd3_held_transistor_deg"]) == 5.0
    assert float(printed["hd3_output_model_deg"]) == -170.0


def test_channel_and_model_third_harmonics_read_alike():
    # the model's own samples laid out as the channel deck writes them
    parameters = ideal(pedestal_v=(0.0, 0.0, 0.0, 0.05), follower=(0.7, 0.95, -0.2, -0.1))
    (held_p, output_p), (held_n, output_n) = model.sides(parameters, NYQUIST)
    edges = 23.515e-9 + 2e-9 * np.arange(64)
    times = np.arange(0.0, edges[-1] + 1.2e-9, 5e-12)
    slot = np.clip(np.searchsorted(edges + 0.45e-9, times) - 1, 0, 63)
    data = {"time": times, "v(clk)": np.where(((times - 0.515e-9) % 2e-9) < 1e-9, 1.2, 0.0)}
    for name, values in (("v(xdut.xcore.sp)", held_p), ("v(xdut.xcore.sn)", held_n), ("v(outp)", output_p),
                         ("v(outn)", output_n)):
        data[name] = values[slot]
    found = modelbench.third_harmonics(parameters, data, 1.2)
    for node in ("held", "output"):
        assert found[f"{node}_transistor"] == pytest.approx(found[f"{node}_model"], abs=1e-6)
    # the pedestal's expansive cubic alone in the held node, on the level that track leaves,
    # and at the output the follower's compressive one, which cancels about half of it
    source, _ = model.sine(NYQUIST, model.FULL_SCALE_VPP)
    level, _ = model.sample(parameters, source, np.arange(64) / model.RATE)
    peak = spectrum.sfdr(level, 31).amplitude
    expected = 20 * math.log10(0.05 * peak ** 2 / 4 / (1 + 0.75 * 0.05 * peak ** 2))
    assert found["held_model"][0] == pytest.approx(expected, abs=0.01)
    assert abs(found["held_model"][1]) < 1.0
    third = 0.95 * 0.05 - 0.1
    assert found["output_model"][0] == pytest.approx(20 * math.log10(abs(third) * peak ** 2 / 4 / 0.95), abs=0.1)
    assert abs(found["output_model"][1]) > 179.0


# Agreement and sweeps

@pytest.mark.parametrize("first, second", [(60.0, 63.5), (63.5, 60.0)])
def test_agreement_is_the_size_of_the_difference(first, second):
    assert model.agreement(first, second) == pytest.approx(3.5)


def test_coherent_frequency_has_odd_cycles():
    frequency = model.coherent_frequency(242.1875e6, 4096)
    cycles = frequency * 4096 / model.RATE
    assert cycles == round(cycles) and round(cycles) % 2 == 1
    assert abs(frequency - 242.1875e6) <= model.RATE / 4096


# Parameter files

def test_parameters_survive_a_file(tmp_path):
    parameters = ideal(follower=(0.7, 0.95, -0.2, 0.01))
    model.save(parameters, tmp_path / "parameters.json")
    assert model.load(tmp_path / "parameters.json") == parameters


@pytest.mark.parametrize("case", ["model_garbled.json", "model_missing_field.json", "model_not_a_number.json"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(model.ParameterError):
        model.load(CASES / case)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "none.json")


def test_sweep_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "haylock.model", str(tmp_path / "none.json"), "--csv",
                           str(tmp_path / "out.csv")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.csv").exists()


def test_negative_capacitance_fails():
    with pytest.raises(model.ParameterError):
        ideal(sample_f=-1e-12)


@pytest.mark.parametrize("memory", [(2e-3,) * 5, (2e-3,) * 7, ("a",) * 6, 2e-3])
def test_memory_of_the_wrong_length_or_kind_fails(memory):
    with pytest.raises(model.ParameterError):
        ideal(memory=memory)


# Fits

def test_follower_fit_ignores_a_common_drift():
    levels = np.linspace(-0.125, 0.125, 7)
    held = np.concatenate([levels, -levels]) + 0.2
    x = held - 0.2
    drift = np.concatenate([np.linspace(0, 5e-3, 7), np.linspace(0, 5e-3, 7)])
    output = 0.7 + 0.95 * x - 0.3 * x ** 2 + 0.04 * x ** 3 + drift
    a0, a1, a2, a3 = fit.follower_fit({"subadc": held, "output": output})
    assert a1 == pytest.approx(0.95, rel=1e-6)
    assert a3 == pytest.approx(0.04, rel=1e-3)


# Fit recovery: the sampling deck's record made from known parameters

VDD = 1.2
STEP_S = 2.5e-12
STAIR_LEVELS = (0.075, 0.116667, 0.158333, 0.241667, 0.283333, 0.325, 0.2)
KNOWN = dict(
    corner="tt", temp_c=27.0, source_ohm=50.0, input_f=0.4e-12, sample_f=0.6e-12,
    vgs_v=(1.05, -0.09, 0.05), ron_ohm=(21.0, 9.0, 1.0, -0.6), aperture_s=(0.17e-9, 0.0, 80e-12),
    aperture_slope_s2_per_v2=-2e-20, pedestal_v=(-0.006, -0.055, 0.022, -0.03),
    droop_v_per_s=(7e5, -3e5, 4e5, -2e6), memory=(2e-3, 1.7e-3, -5.7e-3, -4e-3, 0.011, -0.022),
    follower=(0.73, 0.965, -0.27, -0.04), residue=(-3e-12, -2e-11),
    follower_noise_v=150e-6)


def ramps(times, rises, falls, width):
    """A wave from 0 to VDD and back with linear edges of the given width, crossing VDD/2 at
    each rise and fall."""
    corners = sorted([(time - width / 2, 0.0) for time in rises] + [(time + width / 2, VDD) for time in rises]
                     + [(time - width / 2, VDD) for time in falls] + [(time + width / 2, 0.0) for time in falls])
    return np.interp(times, [0.0] + [corner for corner, _ in corners], [0.0] + [level for _, level in corners])


def deck_source(sign):
    """One side of the sampling deck's source: the stair of dc levels, the tones, then the
    level pairs."""
    def mirrored(levels):
        return [0.4 - level if sign < 0 else level for level in levels]

    stair, pairs = mirrored(STAIR_LEVELS), mirrored(fit.PAIR_LEVELS)
    corners, values = [0.0], [stair[0]]
    for k, level in enumerate(stair[1:]):
        corners += [26.52e-9 + 4e-9 * k, 26.57e-9 + 4e-9 * k]
        values += [stair[k], level]
    for k, level in enumerate(pairs[1:], start=1):
        corners += [fit.PAIR_START_S + 4e-9 * k, fit.PAIR_START_S + 0.05e-9 + 4e-9 * k]
        values += [pairs[k - 1], level]
    tones = fit.tone_source(sign)

    def source(time):
        stepped = np.interp(time, corners, values)
        return np.where((time < fit.TONE_START_S) | (time >= fit.PAIR_START_S), stepped, tones(time))
    return source


def synthetic_side(parameters, source, times, edges, track_starts):
    """Input node, sampling node, gate and output of one side, integrated through the record.
    The switch conducts from each track start until t - edge = t(x) + k x s, with x and s
    taken at that very instant, then the held node takes its pedestal by mid-hold and
    droops, with what the memory term leaves of the level before added at the opening, and
    the output follows the follower's polynomial and residue."""
    def rates(time, vin, vs, on):
        if not on:
            return (float(source(time)) - vin) / parameters.source_ohm / parameters.input_f, 0.0
        return tuple(float(rate) for rate in model.track_derivatives(parameters, source, time, vin, vs))

    def step(time, vin, vs, on, h):
        k1 = rates(time, vin, vs, on)
        k2 = rates(time + h / 2, vin + h / 2 * k1[0], vs + h / 2 * k1[1], on)
        k3 = rates(time + h / 2, vin + h / 2 * k2[0], vs + h / 2 * k2[1], on)
        k4 = rates(time + h, vin + h * k3[0], vs + h * k3[1], on)
        return (vin + h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0]),
                vs + h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]))

    def late(time, edge, vin, vs):
        x = vs - model.COMMON_MODE
        slope = rates(time, vin, vs, True)[1]
        return time - edge - polynomial.polyval(x, parameters.aperture_s) - parameters.aperture_slope_s2_per_v2 * x * slope

    columns = {name: np.zeros(len(times)) for name in ("input", "sample", "gate", "output")}
    vin = vs = float(source(0.0))
    on, held, before = True, None, None
    cycle = 0
    for i, time in enumerate(times):
        if held is not None:
            level, slope, opening, edge, kept = held
            x = level - model.COMMON_MODE
            mid = edge + model.MID_HOLD_S
            share = min(max((time - opening) / (mid - opening), 0.0), 1.0)
            vs = (level + share * polynomial.polyval(x, parameters.pedestal_v)
                  + max(time - mid, 0.0) * polynomial.polyval(x, parameters.droop_v_per_s) + kept)
            output = model.follower(parameters, np.array([vs]), np.array([slope]))[0]
        else:
            output = polynomial.polyval(vs - model.COMMON_MODE, parameters.follower)
        columns["input"][i], columns["sample"][i], columns["output"][i] = vin, vs, output
        columns["gate"][i] = vin + polynomial.polyval(vin - model.COMMON_MODE, parameters.vgs_v) if on else 0.0
        if i + 1 == len(times):
            break
        h = times[i + 1] - time
        if cycle < len(track_starts) and not on and times[i + 1] >= track_starts[cycle]:
            on, held = True, None
        if on and cycle < len(edges) and times[i + 1] > edges[cycle]:
            edge = edges[cycle]
            after = step(time, vin, vs, on, h)
            if late(times[i + 1], edge, *after) >= 0:
                # the opening falls in this step: bisect for it
                low, high = 0.0, h
                for _ in range(40):
                    middle = (low + high) / 2
                    if late(time + middle, edge, *step(time, vin, vs, on, middle)) >= 0:
                        high = middle
                    else:
                        low = middle
                vin_open, vs_open = step(time, vin, vs, on, high)
                slope = rates(time + high, vin_open, vs_open, True)[1]
                kept = 0.0 if before is None else float(model.memory(parameters, before, vs_open))
                held = (vs_open, slope, time + high, edge, kept)
                before = vs_open
                on = False
                cycle += 1
                vin, _ = step(time + high, vin_open, vs_open, False, h - high)
                vs = vs_open
                continue
        vin, vs = step(time, vin, vs, on, h)
    return columns


@pytest.fixture(scope="module")
def synthetic():
    """The sampling deck's nets and the switch deck's table, from the known parameters."""
    parameters = model.from_dict(KNOWN)
    times = np.arange(0.0, 202.6e-9, STEP_S)
    edges = 1.515e-9 + 2e-9 * np.arange(101)
    data = {"time": times,
            "v(clk)": ramps(times, edges - 1e-9, edges, 30e-12),
            "v(xdut.trk)": ramps(times, edges - 0.9e-9, edges + 0.035e-9, 20e-12)}
    for side, sign in (("p", 1), ("n", -1)):
        source = deck_source(sign)
        columns = synthetic_side(parameters, source, times, edges, edges - 0.9e-9)
        data[f"v(src{side})"] = source(times)
        data[f"v(vin{side})"] = columns["input"]
        data[f"v(xdut.xcore.s{side})"] = columns["sample"]
        data[f"v(xdut.xcore.xsw{side}_g)"] = columns["gate"]
        data[f"v(out{side})"] = columns["output"]
    level = np.arange(0.04, 0.3601, 0.01)
    switch = {"v(s)": level, "ron": polynomial.polyval(level - model.COMMON_MODE, KNOWN["ron_ohm"])}
    return data, switch


def test_fit_gives_back_the_known_parameters(synthetic):
    # pytest.approx allows 1e-12 absolute by default, more than these values, so abs=0
    data, switch = synthetic
    found = fit.parameters(data, switch, KNOWN["follower_noise_v"], "tt", 27.0, VDD)
    assert found.sample_f == pytest.approx(KNOWN["sample_f"], rel=0.01, abs=0)
    assert found.input_f == pytest.approx(KNOWN["input_f"], rel=0.01, abs=0)
    assert found.vgs_v == pytest.approx(KNOWN["vgs_v"], abs=1e-6)
    assert found.ron_ohm == pytest.approx(KNOWN["ron_ohm"], rel=1e-6)
    assert found.droop_v_per_s == pytest.approx(KNOWN["droop_v_per_s"], rel=1e-3, abs=1e2)
    assert found.memory == pytest.approx(KNOWN["memory"], rel=1e-3, abs=0)
    assert found.follower == pytest.approx(KNOWN["follower"], rel=1e-4, abs=1e-6)
    p0, p1, p2, p3 = found.pedestal_v
    known_p0, known_p1, known_p2, known_p3 = KNOWN["pedestal_v"]
    assert (p0, p2, p3) == pytest.approx((known_p0, known_p2, known_p3), abs=1e-5)
    assert p1 == pytest.approx(known_p1, abs=2e-5)
    t0, t1, t2 = found.aperture_s
    assert t0 == pytest.approx(KNOWN["aperture_s"][0], abs=0.1e-12)
    assert t1 == 0.0
    assert t2 == pytest.approx(KNOWN["aperture_s"][2], rel=0.01, abs=0)
    assert found.aperture_slope_s2_per_v2 == pytest.approx(KNOWN["aperture_slope_s2_per_v2"], rel=0.02, abs=0)
    assert found.residue[1] == pytest.approx(KNOWN["residue"][1], rel=0.05, abs=0)
    assert found.residue[0] == pytest.approx(KNOWN["residue"][0], abs=0.3e-12)


def test_projector_removes_each_tone_and_its_offset_only():
    edges = fit.TONE_EDGES_S
    phases = np.concatenate([2 * math.pi * frequency * (chosen - start)
                             for (frequency, start), chosen in zip(fit.TONES, np.split(edges, 2))])
    offsets = np.repeat([0.01, -0.02], 16)
    third = 1e-4 * np.sin(3 * phases + 0.4)
    project = fit.harmonic_projector(edges)
    assert np.abs(project @ (0.125 * np.sin(phases + 1.0) + offsets)).max() < 1e-12
    kept = project @ third
    assert np.sqrt(np.mean(kept ** 2)) == pytest.approx(np.sqrt(np.mean(third ** 2)), rel=0.25)


def test_missing_clock_edge_fails():
    with pytest.raises(fit.FitError):
        fit.pick_edges(np.array([1.515e-9, 3.515e-9]), [1.515e-9, 5.515e-9])


def test_memory_fit_without_steps_fails():
    # the pair record's clock with the source left at 0.2 V: no step to measure
    times = np.arange(fit.PAIR_START_S, fit.PAIR_EDGES_S[-1] + 3.5e-9, 5e-12)
    data = {"time": times, "v(clk)": np.where(((times - 0.515e-9) % 2e-9) < 1e-9, 1.2, 0.0)}
    for side in fit.SIDES:
        data[f"v(src{side})"] = data[f"v(xdut.xcore.s{side})"] = np.full(len(times), 0.2)
    with pytest.raises(fit.FitError, match="step"):
        fit.memory_fit(data, 1.2)


def test_switch_table_out_of_range_fails():
    with pytest.raises(fit.FitError):
        fit.ron_table({"v(s)": np.linspace(0.05, 0.35, 5), "ron": np.array([20, 21, -1, 22, 23.0])})


def test_bench_needs_signoff_settings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(modelbench.BenchError):
        modelbench.environment()


@pytest.mark.parametrize("line, fails", [("Error: no such vector sp", True), ("doAnalyses: TRAN:  Timestep too small", True),
                                          ("Warning: vdd: no DC value", False), ("Note: Dynamic gmin stepping completed", False)])
def test_ngspice_failure_lines(line, fails):
    assert bool(modelbench.FAILURE.match(line)) == fails
