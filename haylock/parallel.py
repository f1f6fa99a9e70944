"""Merge the parallel fingers of an extracted netlist: python3 -m haylock.parallel IN OUT"""

import re
import sys

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa]?)$", re.IGNORECASE)
JUNCTIONS = ("as", "ad", "ps", "pd")
FIXED = ("w", "l", "ng", "m") + JUNCTIONS


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """Nodes, model and parameters of one X line that instantiates a kit MOS."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"parameter without a value in: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in parameters:
            raise NetlistError(f"{name} has no {key}")
    return name, [drain, gate, source, bulk], model, parameters


def merge(lines, models=("sg13_lv_nmos", "sg13_lv_pmos")):
    """The netlist's lines with parallel fingers merged, in the order of their first finger."""
    # Magic writes each finger as a device, seven times the schematic's count, and the run
    # time follows. Equal fingers become one device with m, whose junction areas and
    # perimeters are the fingers' mean. The kit's model scales mismatch with m, and its
    # gate-edge terms with m too (a merged w with ng loses about 15% of the capacitance).
    merged = []
    groups = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or len(fields) < 6 or fields[5] not in models:
            merged.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = parse_device(line)
        if int(value(parameters.get("m", "1"))) != 1:
            raise NetlistError(f"{name} has a multiplier; only single devices are merged")
        width = value(parameters["w"])
        length = value(parameters["l"])
        fingers = int(value(parameters.get("ng", "1")))
        key = (model, gate, bulk, round(width * 1e12), round(length * 1e12), fingers,
               tuple(sorted((drain, source))))
        junctions = {k: value(parameters[k]) for k in JUNCTIONS}
        if key not in groups:
            device = {"name": name, "nodes": [drain, gate, source, bulk], "model": model,
                      "w": width, "l": length, "ng": fingers, "m": 0,
                      "extra": {k: v for k, v in parameters.items() if k not in FIXED},
                      **{k: 0.0 for k in JUNCTIONS}}
            groups[key] = device
            merged.append(device)
        device = groups[key]
        # a finger drawn the other way round brings its source side as drain
        if drain != device["nodes"][0]:
            junctions["as"], junctions["ad"] = junctions["ad"], junctions["as"]
            junctions["ps"], junctions["pd"] = junctions["pd"], junctions["ps"]
        device["m"] += 1
        for k in JUNCTIONS:
            device[k] += junctions[k]
    return [entry if isinstance(entry, str) else device_line(entry) for entry in merged]


def device_line(device):
    extra = " ".join(f"{k}={v}" for k, v in device["extra"].items())
    mean = {k: device[k] / device["m"] for k in JUNCTIONS}
    return (f"{device['name']} {' '.join(device['nodes'])} {device['model']} "
            f"w={device['w']:.6g} l={device['l']:.6g} ng={device['ng']} m={device['m']} "
            + " ".join(f"{k}={mean[k]:.6g}" for k in JUNCTIONS)
            + (f" {extra}" if extra else ""))


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m haylock.parallel EXTRACTED.spice MERGED.spice")
    source, target = arguments
    with open(source) as stream:
        lines = stream.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    try:
        result = merge(lines)
    except NetlistError as error:
        raise SystemExit(f"{source}: {error}")
    with open(target, "w") as stream:
        stream.write(f"* made by haylock.parallel from {source}: parallel fingers merged\n")
        stream.write("\n".join(result) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
