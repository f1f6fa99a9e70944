"""Figures that the benches' post scripts print, from the data files their decks write."""

import argparse
import os
import sys

import numpy as np

from haylock import raw, spectrum, stress, tones, waveform

# The sub-ADC samples this long after the falling clock edge, and hold settling is
# judged from mid-hold to that point.
SUBADC_S = 0.95e-9
MID_HOLD_S = 0.5e-9

# The switch's Vgs is read this long before trk falls, at the end of track
VGS_LEAD_S = 50e-12

SIDES = ("p", "n")


def held_samples(data, samples, vdd):
    """Differential output at the sub-ADC instant and at mid-hold, for the last whole samples."""
    time = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    edges = waveform.falling_edges(time, data["v(clk)"], vdd / 2)
    edges = edges[edges + SUBADC_S <= time[-1]]
    if len(edges) < samples:
        raise spectrum.RecordError(f"the run holds {len(edges)} held samples, not {samples}")
    edges = edges[-samples:]
    period = np.diff(edges)
    if period.max() - period.min() > 1e-12:
        raise spectrum.RecordError("the clock edges are not evenly spaced")
    return edges, np.interp(edges + SUBADC_S, time, output), np.interp(edges + MID_HOLD_S, time, output)


def channel(arguments, folder, vdd):
    data = waveform.read(os.path.join(folder, arguments.data))
    edges, held, mid_hold = held_samples(data, arguments.samples, vdd)
    rate = 1 / np.mean(np.diff(edges))
    cycles = arguments.fin * arguments.samples / rate
    result = spectrum.sfdr(held, cycles)

    span = (data["time"] >= edges[0]) & (data["time"] <= edges[-1] + 1 / rate)
    source = data["v(srcp)"] - data["v(srcn)"]
    drive = abs(tones.phasors(data["time"][span], source[span], [arguments.fin])[0])

    print(f"sfdr_dbc = {result.sfdr_dbc:.4f}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"gain = {result.amplitude / drive:.5f}")
    print(f"hold_settle_mv = {1e3 * np.max(np.abs(held - mid_hold)):.5f}")
    if arguments.stress:
        internals(folder, vdd, edges, arguments.stress)


def margins(folder, vdd, start, instances, core=None):
    """Stress margins from stress.raw after start: every device below the instances, then,
    with core, those below the first instance's core instance alone."""
    data = raw.read(os.path.join(folder, "stress.raw"))
    time = data["time"]
    record = time >= start
    netlist = "\n".join(open(os.path.join(folder, name)).read() for name in ("cells.spice", "run.sp"))
    voltages = {name: column[record] for name, column in data.items()}
    every = [device for instance in instances for device in stress.devices(netlist, instance)]
    groups = [("", every)]
    if core:
        prefix = f"{instances[0]}.{core}."
        groups.append(("_core", [device for device in every if device.path.startswith(prefix)]))
        if not groups[-1][1]:
            raise stress.NetlistError(f"no MOS device below {prefix.rstrip('.')}")
    for suffix, group in groups:
        found = stress.worst(group, voltages, time[record])
        print(f"stress_margin{suffix}_mv = {1e3 * (vdd + 0.05 - found.volts):.3f}")
        print(f"# worst device{suffix} {found.device}, {found.terminals}, {found.volts:.4f} V at {found.time * 1e9:.4f} ns",
              file=sys.stderr)
    return data, record


def node(data, instance, cell, net):
    """A net inside one of th_core's cells, by its schematic name or its name in the extracted core."""
    for name in (f"{instance}.xcore.{cell}.{net}", f"{instance}.xcore.{cell}_{net}"):
        if name in data:
            return data[name]
    raise raw.RawError(f"the run saved no net {net} of {instance}.xcore.{cell}")


def internals(folder, vdd, edges, instance):
    """Device stress, the follower's swing against its rails, the switch's Vgs and the held node over the record."""
    start = edges[0]
    data, record = margins(folder, vdd, start, [instance], "xcore")
    time = data["time"]

    # Mi's Vsd and Mk's Vds at their smallest; their Vdsat is the follower bench's
    outputs = [data[f"out{side}"][record] for side in SIDES]
    drains = [node(data, instance, f"xf{side}", "d")[record] for side in SIDES]
    print(f"mi_vsd_min_mv = {1e3 * (vdd - max(np.max(column) for column in outputs)):.3f}")
    print(f"mk_vds_min_mv = {1e3 * min(np.min(column) for column in drains):.3f}")

    trk = data[f"{instance}.trk"]
    falls = waveform.falling_edges(time, trk, vdd / 2)
    falls = falls[falls - VGS_LEAD_S >= start]
    vgs = [np.interp(falls - VGS_LEAD_S, time, node(data, instance, f"xsw{side}", "g") - data[f"vin{side}"]) for side in SIDES]
    print(f"switch_vgs_min = {np.min(vgs):.4f}")
    print(f"switch_vgs_max = {np.max(vgs):.4f}")

    # The floating sample itself, dragged by Mp's gate while the follower settles
    held = data[f"{instance}.xcore.sp"] - data[f"{instance}.xcore.sn"]
    drift = np.interp(edges + SUBADC_S, time, held) - np.interp(edges + MID_HOLD_S, time, held)
    print(f"sample_settle_mv = {1e3 * np.max(np.abs(drift)):.5f}")


def powerdown(arguments, folder, vdd):
    margins(folder, vdd, arguments.start, arguments.instance, arguments.core)


def response(arguments, folder, vdd):
    data = waveform.read(os.path.join(folder, arguments.data))
    time = data["time"]
    span = time >= time[-1] - arguments.record
    source = data["v(srcp)"] - data["v(srcn)"]
    output = data["v(outp)"] - data["v(outn)"]
    gains = tones.response(time[span], source[span], output[span], arguments.tones)
    if arguments.figure == "bandwidth":
        corner, peaking = tones.bandwidth(arguments.tones, gains)
        print(f"bw_ghz = {corner / 1e9:.5f}")
        print(f"peaking_db = {max(peaking, 0.0):.5f}")
        print(f"gain_low = {abs(gains[np.argmin(arguments.tones)]):.5f}")
    else:
        print(f"ft_db = {20 * np.log10(abs(gains[0])):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haylock.post")
    commands = parser.add_subparsers(dest="command", required=True)
    held = commands.add_parser("channel", help="SFDR, gain and hold settling of held samples")
    held.add_argument("--fin", type=float, required=True)
    held.add_argument("--samples", type=int, default=64)
    held.add_argument("--data", default="channel.dat")
    held.add_argument("--stress", metavar="INSTANCE", help="also read stress.raw for device stress and the nets below it")
    down = commands.add_parser("stress", help="device stress margins over a whole run from stress.raw")
    down.add_argument("--instance", required=True, nargs="+")
    down.add_argument("--core", help="also the margin of the devices below this instance of the first one")
    down.add_argument("--start", type=float, default=0.0, help="seconds of start-up to leave out")
    tone = commands.add_parser("response", help="bandwidth and peaking, or feedthrough, from coherent tones")
    tone.add_argument("figure", choices=["bandwidth", "feedthrough"])
    tone.add_argument("--tones", type=float, nargs="+", required=True)
    tone.add_argument("--record", type=float, required=True, help="seconds at the end of the run to read")
    tone.add_argument("--data", default="response.dat")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("error: SIGNOFF_VDD must give the corner's supply in volts")
    try:
        {"channel": channel, "stress": powerdown, "response": response}[arguments.command](arguments, folder, vdd)
    except (spectrum.RecordError, tones.ToneError, waveform.WaveformError, raw.RawError, stress.NetlistError, OSError) as error:
        sys.exit(f"error: {error}")
    except KeyError as error:
        sys.exit(f"error: the run's data holds no vector {error}")


if __name__ == "__main__":
    main()
