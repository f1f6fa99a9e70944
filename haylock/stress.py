"""Device stress: the largest gate-source, gate-drain and drain-source voltage over a run."""

import re
from dataclasses import dataclass

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    """The netlist can't be flattened."""


@dataclass(frozen=True)
class Device:
    path: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    terminals: str
    time: float


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt; the first definition of a name wins."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(words)
    return found


def top_instances(text):
    """Instance lines outside every .subckt."""
    depth, found = 0, []
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        depth += keyword == ".subckt"
        depth -= keyword == ".ends"
        if depth == 0 and keyword.startswith("x"):
            found.append(words)
    return found


def devices(text, instance):
    """Every MOS device below the top-level instance, with its terminals' flat node names."""
    library = subcircuits(text)
    tops = [words for words in top_instances(text) if words[0].lower() == instance.lower()]
    if not tops:
        raise NetlistError(f"no top-level instance {instance}")
    found = []
    _expand(library, tops[0], "", {"0": "0"}, found, 0)
    if not found:
        raise NetlistError(f"no MOS device below {instance}")
    return found


def _expand(library, words, prefix, nets, found, depth):
    if depth > 20:
        raise NetlistError("the hierarchy is deeper than 20 levels")
    name = words[0].lower()
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    model = nodes.pop()
    path = prefix + name
    outer = [nets.get(node, node) for node in nodes]
    if model in MOS_MODELS:
        if len(outer) != 4:
            raise NetlistError(f"{path} has {len(outer)} terminals, not 4")
        found.append(Device(path, outer[0], outer[1], outer[2]))
        return
    if model not in library:
        return
    ports, body = library[model]
    if len(ports) != len(outer):
        raise NetlistError(f"{path} has {len(outer)} nodes and {model} {len(ports)} ports")
    inner = dict(zip(ports, outer))
    for element in body:
        if element[0].lower().startswith("x"):
            terminals = [node.lower() for node in element[1:] if "=" not in node][:-1]
            local = {node: inner.get(node, f"{path}.{node}") for node in terminals}
            local["0"] = "0"
            _expand(library, element, path + ".", local, found, depth + 1)


def worst(devices, voltages, time):
    """The largest |Vgs|, |Vgd| or |Vds| of any device at any time point."""
    def volts(node):
        if node in ("0", "gnd"):
            return np.zeros_like(time)
        if node not in voltages:
            raise NetlistError(f"the run saved no voltage of node {node}")
        return voltages[node]

    best = None
    for device in devices:
        drain, gate, source = volts(device.drain), volts(device.gate), volts(device.source)
        for terminals, difference in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source)):
            k = int(np.argmax(np.abs(difference)))
            if best is None or abs(difference[k]) > best.volts:
                best = Stress(float(abs(difference[k])), device.path, terminals, float(time[k]))
    return best
