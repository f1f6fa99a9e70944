import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from haylock import fit, model, modelbench, spectrum

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def ideal(**changes):
    """A channel with a linear follower of unity gain and nothing else but what is changed."""
    values = {
        "corner": "tt", "temp_c": 27.0, "source_ohm": 50.0, "input_f": 0.3e-12, "sample_f": 1e-12,
        "vgs_v": (1.0,), "ron_ohm": (10.0,), "aperture_s": (0.0,), "aperture_slope_s2_per_v2": 0.0, "pedestal_v": (0.0,),
        "droop_v_per_s": (0.0,), "follower": (0.0, 1.0), "residue": (0.0, 0.0), "follower_noise_v": 0.0,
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
    assert model.hold(parameters, level)[0] == pytest.approx(expected, rel=1e-12)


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
                       follower=(0.7, 0.95, -0.3, 0.05), residue=(1e-12, 2e-10))
    flat = model.linear(parameters)
    assert flat.ron_ohm == (20.0,) and flat.aperture_s == (1e-10,) and flat.aperture_slope_s2_per_v2 == 0.0
    assert flat.pedestal_v == (-0.01, 0.02) and flat.droop_v_per_s == (1e6, 2e5)
    assert flat.follower == (0.7, 0.95) and flat.residue == (1e-12, 0.0)
    assert model.alone(parameters, "pedestal").pedestal_v == parameters.pedestal_v
    assert model.alone(parameters, "pedestal").follower == (0.7, 0.95)


def test_budget_gives_each_term_its_own_hd3():
    parameters = ideal(pedestal_v=(0.0, 0.0, 0.0, -0.1), follower=(0.0, 1.0, 0.0, -0.5))
    shares = model.budget(parameters, NYQUIST)
    assert set(shares) == {"ron", "aperture", "pedestal", "droop", "follower", "switch", "model"}
    assert shares["pedestal"] == pytest.approx(cubic_hd3_dbc(-0.1), abs=0.2)
    assert shares["follower"] == pytest.approx(cubic_hd3_dbc(-0.5), abs=0.2)
    assert shares["switch"] == pytest.approx(shares["pedestal"], abs=0.01)
    for term in ("ron", "aperture", "droop"):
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
    modelbench.report(parameters, (66.0, 66.5), (72.0, 71.0), model.budget(parameters, NYQUIST))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("hd3_ron_dbc", "hd3_aperture_dbc", "hd3_pedestal_dbc", "hd3_droop_dbc", "hd3_follower_dbc",
                 "sfdr_delta_db", "sfdr_delta_low_db", "aperture_curvature_ps_per_v2"):
        assert float(printed[name]) == float(printed[name])
    assert float(printed["aperture_curvature_ps_per_v2"]) == pytest.approx(80.0)
    assert float(printed["sfdr_delta_db"]) == pytest.approx(0.5)
    assert float(printed["sfdr_delta_low_db"]) == pytest.approx(1.0)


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


def test_missing_clock_edge_fails():
    with pytest.raises(fit.FitError):
        fit.pick_edges(np.array([1.515e-9, 3.515e-9]), [1.515e-9, 5.515e-9])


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
