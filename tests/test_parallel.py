import subprocess
import sys
from pathlib import Path

import pytest

from haylock.parallel import NetlistError, merge, value

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def fields(line):
    parts = line.split()
    return parts[:6], {k: value(v) for k, v in (p.split("=") for p in parts[6:])}


def test_two_fingers_sum():
    lines = ["X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.15u",
             "X1 d g s vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.15u"]
    (result,) = merge(lines)
    nodes, parameters = fields(result)
    assert nodes == ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"]
    assert parameters["w"] == pytest.approx(5e-6)
    assert parameters["ng"] == 1
    assert parameters["m"] == 2
    # each copy carries the mean, so the totals stay
    assert parameters["ad"] == pytest.approx(5.5e-12)
    assert parameters["as"] == pytest.approx(16.5e-12)
    assert parameters["pd"] == pytest.approx(11e-6)
    assert parameters["ps"] == pytest.approx(22e-6)


def test_finger_drawn_the_other_way_gives_its_areas_to_the_right_side():
    lines = ["X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.15u",
             "X1 s g d vss sg13_lv_nmos ad=100p pd=200u as=300p ps=400u w=5u l=0.15u"]
    (result,) = merge(lines)
    _, parameters = fields(result)
    assert parameters["ad"] == pytest.approx(150.5e-12)
    assert parameters["as"] == pytest.approx(51.5e-12)
    assert parameters["pd"] == pytest.approx(201e-6)
    assert parameters["ps"] == pytest.approx(102e-6)


@pytest.mark.parametrize("other", [
    "X1 d g2 s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.15u",
    "X1 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.3u",
    "X1 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=0.15u",
    "X1 d g s2 vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.15u",
    "X1 d g s vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=5u l=0.15u",
])
def test_devices_that_differ_stay_apart(other):
    first = "X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.15u"
    for lines in ([first, other], [other, first]):
        assert len(merge(lines)) == 2


def test_capacitors_and_other_lines_pass_through():
    lines = [".subckt core a b", "C0 a b 1.5f", "X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.15u",
             "X1 a b cap_cmim w=5u l=5u", ".ends core"]
    result = merge(lines)
    assert result[0] == lines[0] and result[1] == lines[1] and result[3] == lines[3] and result[4] == lines[4]


def test_device_with_a_multiplier_fails():
    with pytest.raises(NetlistError):
        merge(["X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.15u m=2"])


def test_device_without_junction_area_fails():
    with pytest.raises(NetlistError):
        merge(["X0 d g s vss sg13_lv_nmos ad=1p pd=2u ps=4u w=5u l=0.15u"])


def test_garbled_number_fails():
    with pytest.raises(NetlistError):
        merge(["X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=3q ps=4u w=5u l=0.15u"])


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "haylock.parallel", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    assert run(str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")).returncode != 0


def test_file_without_subcircuit_fails(tmp_path):
    result = run(str(CASES / "garbled_channel.dat"), str(tmp_path / "out.spice"))
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
