import numpy as np
import pytest

from haylock.stress import NetlistError, devices, worst

NETLIST = """* two levels
.subckt leaf a b g vss
xm1 a g mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm2 mid g b vss sg13_lv_pmos w=1u l=0.13u
+ ng=1 m=1
c1 mid vss 1f
.ends
.subckt pair in out clk vdd vss
xa in out clk vss leaf
xb out vdd clk 0 leaf
.ends
xdut n1 n2 ck vd 0 pair
xother n1 0 ck 0 leaf
"""


def test_devices_are_flattened_with_parent_nodes():
    found = {device.path: device for device in devices(NETLIST, "xdut")}
    assert sorted(found) == ["xdut.xa.xm1", "xdut.xa.xm2", "xdut.xb.xm1", "xdut.xb.xm2"]
    assert found["xdut.xa.xm1"].drain == "n1"
    assert found["xdut.xa.xm1"].gate == "ck"
    assert found["xdut.xa.xm1"].source == "xdut.xa.mid"
    assert found["xdut.xb.xm2"].source == "vd"


def test_missing_instance_fails():
    with pytest.raises(NetlistError):
        devices(NETLIST, "xnone")


def voltages(time, **peaks):
    base = {name: np.zeros_like(time) for name in ["n1", "n2", "ck", "vd", "xdut.xa.mid", "xdut.xb.mid"]}
    for name, (value, at) in peaks.items():
        base[name.replace("__", ".")][at] = value
    return base


@pytest.mark.parametrize("first, second", [(1.3, 1.1), (1.1, 1.3)])
def test_worst_takes_the_larger_of_two_in_either_order(first, second):
    time = np.linspace(0, 1e-9, 11)
    found = devices(NETLIST, "xdut")
    result = worst(found, voltages(time, n1=(first, 3), vd=(second, 7)), time)
    assert result.volts == pytest.approx(max(first, second))
    assert result.time == pytest.approx(time[3] if first > second else time[7])


def test_gate_drain_stress_is_seen():
    time = np.linspace(0, 1e-9, 11)
    values = voltages(time, ck=(1.0, 2), n1=(-0.4, 2))
    result = worst(devices(NETLIST, "xdut"), values, time)
    assert result.volts == pytest.approx(1.4)
    assert result.terminals == "gd"
    assert result.device == "xdut.xa.xm1"


def test_unsaved_node_fails():
    time = np.linspace(0, 1e-9, 11)
    values = voltages(time)
    del values["xdut.xb.mid"]
    with pytest.raises(NetlistError, match="saved no voltage"):
        worst(devices(NETLIST, "xdut"), values, time)
