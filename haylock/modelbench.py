"""The model bench: block simulations, the model fitted to them, and the channel at 242.1875 and 23.4375 MHz."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial

from haylock import fit, model, spectrum, waveform

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIN = 242.1875e6
FIN_LOW = 23.4375e6

# An ngspice line that voids a run
FAILURE = re.compile(r"^\s*(error\b|.*simulation interrupted|.*timestep too small|.*singular matrix)", re.IGNORECASE)


class BenchError(RuntimeError):
    """A block simulation failed or left no data."""


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "vdd", "temp")}
    except KeyError as error:
        raise BenchError(f"the bench must run under signoff: {error.args[0]} is not set") from None


def deck(name, folder, settings, values=None, template=None):
    """The bench's deck in the run folder, with the corner's header and cells filled in."""
    text = (DECKS / f"{template or name}.sp").read_text()
    fills = {"@HEADER@": settings["header"], "@NETLIST@": settings["netlist"], "@ROOT@": str(ROOT)}
    fills.update(values or {})
    for marker, value in fills.items():
        text = text.replace(marker, value)
    if "@" in text:
        raise BenchError(f"deck {name} keeps an unfilled marker")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def spiceinit(folder):
    """The kit's .spiceinit beside the decks, one thread a run."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    target = Path(folder) / ".spiceinit"
    shutil.copy(kit, target)
    with open(target, "a") as stream:
        stream.write("\nset num_threads=1\n")


def start(path):
    log = open(path.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    return process, log


def finish(path, running, outputs):
    """Wait for a run and check it: exit code, error lines and every file it must write."""
    process, log = running
    code = process.wait()
    log.close()
    text = path.with_suffix(".log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if FAILURE.match(line)]
    if code != 0 or failed:
        raise BenchError(f"{path.name} failed (exit {code}): {failed[0] if failed else 'see its log'}")
    for name in outputs:
        if not (path.parent / name).is_file() or (path.parent / name).stat().st_size == 0:
            raise BenchError(f"{path.name} wrote no {name}")


def run(settings):
    folder = Path(settings["dir"])
    vdd, temp_c = float(settings["vdd"]), float(settings["temp"])
    spiceinit(folder)

    # both channel runs beside the sampling deck, then the two short ones
    channels = {frequency: deck(name, folder, settings, {"@FIN@": f"{frequency:.7g}", "@DATA@": f"{name}.dat"}, "channel")
                for name, frequency in (("channel", FIN), ("channel_low", FIN_LOW))}
    sampling = deck("sampling", folder, settings)
    running = {path: start(path) for path in (*channels.values(), sampling)}
    try:
        finish(sampling, running.pop(sampling), ["sampling.dat"])
        sampling_data = waveform.read(folder / "sampling.dat")
        dc = fit.levels(sampling_data, vdd)
        vgs = fit.polyfit(dc["level"] - model.COMMON_MODE, dc["vgs"], 2)

        switch = deck("switch", folder, settings, {f"@VGS{k}@": f"{term:.6g}" for k, term in enumerate(vgs)})
        finish(switch, start(switch), ["switch.dat"])
        noise = deck("noise", folder, settings)
        finish(noise, start(noise), [])
        found = re.findall(r"^follower_noise_uvrms = ([-+0-9.eE]+)", (folder / "noise.log").read_text(), re.MULTILINE)
        if not found or not float(found[0]) > 0:
            raise BenchError("the noise deck printed no follower noise")

        # the differential noise of both followers, as the noise of one side
        follower_noise = float(found[0]) * 1e-6 / np.sqrt(2)
        parameters = fit.parameters(sampling_data, waveform.read(folder / "switch.dat"), follower_noise,
                                    settings["corner"], temp_c, vdd)
        model.save(parameters, folder / "parameters.json")

        for path in channels.values():
            finish(path, running.pop(path), [path.with_suffix(".dat").name])
    finally:
        for process, log in running.values():
            process.kill()
            log.close()
    records = {frequency: waveform.read(path.with_suffix(".dat")) for frequency, path in channels.items()}
    comparisons = {frequency: (model.figures(parameters, frequency)[0], fit.sfdr_of_channel(data, vdd, frequency))
                   for frequency, data in records.items()}
    report(parameters, comparisons[FIN], comparisons[FIN_LOW], model.budget(parameters, FIN),
           third_harmonics(parameters, records[FIN], vdd))


def third_harmonics(parameters, data, vdd):
    """HD3 at 242.1875 MHz of the differential held node and output, model and transistors,
    each as level and phase against the fundamental's cube."""
    cycles = round(FIN * 64 / model.RATE)
    found = {}
    for source, nodes in (("model", model.held_nodes(parameters, FIN)), ("transistor", fit.channel_nodes(data, vdd))):
        for node, record in zip(("held", "output"), nodes):
            found[f"{node}_{source}"] = spectrum.harmonic_phasor(record, cycles, 3)
    return found


def report(parameters, nyquist, low, budget, harmonics):
    top = 0.125
    for suffix, (model_dbc, transistor_dbc) in (("", nyquist), ("_low", low)):
        print(f"sfdr_delta{suffix}_db = {model.agreement(model_dbc, transistor_dbc):.3f}")
        print(f"sfdr_model{suffix}_dbc = {model_dbc:.3f}")
        print(f"sfdr_transistor{suffix}_dbc = {transistor_dbc:.3f}")

    # error budget at 242.1875 MHz, from the model
    print(f"aperture_curvature_ps_per_v2 = {parameters.aperture_s[2] * 1e12:.2f}")
    print(f"aperture_slope_ps_ns_per_v2 = {parameters.aperture_slope_s2_per_v2 * 1e21:.3f}")
    for term, dbc in budget.items():
        print(f"hd3_{term}_dbc = {dbc:.2f}")
    for name, (dbc, degrees) in harmonics.items():
        print(f"hd3_{name}_dbc = {dbc:.2f}")
        print(f"hd3_{name}_deg = {degrees:.1f}")
    print(f"ron_mid_ohm = {polynomial.polyval(0.0, parameters.ron_ohm):.3f}")
    print(f"ron_top_ohm = {polynomial.polyval(top, parameters.ron_ohm):.3f}")
    print(f"vgs_top_v = {polynomial.polyval(top, parameters.vgs_v):.4f}")
    print(f"vgs_fall_mv = {1e3 * (polynomial.polyval(-top, parameters.vgs_v) - polynomial.polyval(top, parameters.vgs_v)):.2f}")
    print(f"sample_cap_ff = {parameters.sample_f * 1e15:.1f}")
    print(f"input_cap_ff = {parameters.input_f * 1e15:.1f}")
    print(f"aperture_ps = {parameters.aperture_s[0] * 1e12:.2f}")
    print(f"pedestal_mid_mv = {parameters.pedestal_v[0] * 1e3:.3f}")
    print(f"follower_gain = {parameters.follower[1]:.5f}")
    print(f"follower_a3 = {parameters.follower[3]:.5f}")
    print(f"residue_ps = {parameters.residue[0] * 1e12:.4f}")
    print(f"memory_m0 = {parameters.memory[0]:.6f}")
    print(f"ktc_uvrms = {1e6 * np.sqrt(2 * model.BOLTZMANN * (parameters.temp_c + 273.15) / parameters.sample_f):.1f}")
    print(f"follower_noise_uvrms = {1e6 * np.sqrt(2) * parameters.follower_noise_v:.1f}")


def main():
    try:
        run(environment())
    except (BenchError, fit.FitError, model.ParameterError, spectrum.RecordError, waveform.WaveformError, OSError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
