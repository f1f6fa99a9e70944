import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
FIN = 242.1875e6
PERIOD = 2e-9


def write_channel(folder, gain=0.85, third=1e-3, cycles_of_clock=80):
    """A held output that a perfect channel would give, with a third-order term."""
    time = np.arange(0, cycles_of_clock * PERIOD, 5e-12)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    source = 0.25 * np.sin(2 * math.pi * FIN * time)
    # hold from each falling edge (mid-period) to the next rising edge
    edge = np.floor((time - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2
    held_time = np.where((time % PERIOD) >= PERIOD / 2, edge, time)
    x = 0.25 * np.sin(2 * math.pi * FIN * held_time)
    output = gain * (x + third * (x / 0.25) ** 3 * 0.25)
    columns = [time, clock, 0.7 + output / 2, 0.7 - output / 2, 0.2 + source / 2, 0.2 - source / 2]
    path = folder / "channel.dat"
    with open(path, "w") as stream:
        stream.write("time v(clk) v(outp) v(outn) v(srcp) v(srcn)\n")
        np.savetxt(stream, np.column_stack(columns))
    return path


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "haylock.post", *arguments], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_channel_figures_of_a_known_record(tmp_path):
    write_channel(tmp_path)
    done = run_post(tmp_path, "channel", "--fin", str(FIN))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # x^3 of a full-scale sine puts 1/4 of the term at 3 f
    assert values["sfdr_dbc"] == pytest.approx(-20 * math.log10(1e-3 / 4 / (1 + 3e-3 / 4)), abs=0.5)
    assert values["gain"] == pytest.approx(0.85 * (1 + 3e-3 / 4), rel=2e-3)
    assert values["hold_settle_mv"] < 1e-6


@pytest.mark.parametrize("case", ["garbled_channel.dat", "empty_channel.dat"])
def test_channel_post_fails_on_a_bad_record(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "channel.dat")
    done = run_post(tmp_path, "channel", "--fin", str(FIN))
    assert done.returncode != 0
    assert "error:" in done.stderr


def test_channel_post_fails_on_a_short_record(tmp_path):
    write_channel(tmp_path, cycles_of_clock=40)
    done = run_post(tmp_path, "channel", "--fin", str(FIN))
    assert done.returncode != 0
    assert "held samples" in done.stderr


def test_channel_post_fails_on_a_missing_file(tmp_path):
    done = run_post(tmp_path, "channel", "--fin", str(FIN))
    assert done.returncode != 0
    assert "can't read" in done.stderr


def test_channel_post_fails_on_a_missing_vector(tmp_path):
    path = write_channel(tmp_path)
    text = path.read_text().replace("v(srcp)", "v(other)", 1)
    path.write_text(text)
    done = run_post(tmp_path, "channel", "--fin", str(FIN))
    assert done.returncode != 0
    assert "no vector" in done.stderr


def write_raw(path, columns):
    """A binary raw file as ngspice writes it, time first."""
    names = list(columns)
    points = len(columns["time"])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    body = np.column_stack([columns[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


STRESS_NETLIST = """.subckt cell d g s
xm d g s 0 sg13_lv_nmos w=1u l=0.13u
xcore d g s inner
.ends
.subckt inner d g s
xn s g d 0 sg13_lv_nmos w=1u l=0.13u
.ends
xa na ga 0 cell
xb nb gb 0 cell
"""


def stress_case(folder, a_peak, b_peak):
    time = np.linspace(0, 1e-9, 11)
    ramp = np.linspace(0, 1, 11)
    write_raw(folder / "stress.raw", {"time": time, "na": a_peak * ramp, "ga": 0.2 * ramp,
                                      "nb": b_peak * ramp, "gb": 0.2 * ramp})
    (folder / "cells.spice").write_text("")
    (folder / "run.sp").write_text(STRESS_NETLIST)


@pytest.mark.parametrize("a_peak, b_peak", [(1.1, 1.0), (1.0, 1.1)])
def test_stress_takes_the_worst_of_every_instance(tmp_path, a_peak, b_peak):
    stress_case(tmp_path, a_peak, b_peak)
    done = run_post(tmp_path, "stress", "--instance", "xa", "xb")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # 1.2 V supply: 1.25 V less the larger drain-source voltage of the two
    assert values["stress_margin_mv"] == pytest.approx(150.0, abs=1e-6)
    assert "stress_margin_core_mv" not in values


def test_stress_core_reads_the_first_instance_core_alone(tmp_path):
    stress_case(tmp_path, 1.0, 1.1)
    done = run_post(tmp_path, "stress", "--instance", "xa", "xb", "--core", "xcore")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["stress_margin_mv"] == pytest.approx(150.0, abs=1e-6)
    assert values["stress_margin_core_mv"] == pytest.approx(250.0, abs=1e-6)


def test_stress_core_that_holds_no_device_fails(tmp_path):
    stress_case(tmp_path, 1.0, 1.1)
    done = run_post(tmp_path, "stress", "--instance", "xa", "--core", "xnone")
    assert done.returncode != 0
