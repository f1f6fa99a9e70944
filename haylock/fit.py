"""Model parameters fitted to the block simulations of the model bench."""

import math

import numpy as np
from numpy.polynomial import polynomial

from haylock import model, post, spectrum, waveform

# The sampling deck's timing: seven dc levels sampled on edges 25.515 ns + k 4 ns, then
# tones of 0.125 V a side at 309 MHz from 50.52 ns and at 191 MHz from 84.52 ns, each
# sampled on sixteen edges from 3 ns after its start
LEVEL_EDGES_S = 25.515e-9 + 4e-9 * np.arange(7)
TONE_START_S = 50.52e-9
TONES = ((309e6, 50.52e-9), (191e6, 84.52e-9))
TONE_PEAK_V = 0.125
TONE_EDGES_S = np.concatenate([start + 2.995e-9 + 2e-9 * np.arange(16) for _, start in TONES])
EDGE_TOLERANCE_S = 50e-12

# Then the level pairs: from 118.52 ns the source holds each of these levels (p side, the n
# side mirrored about 0.2 V) for two track phases, so that the first sample after each
# step, on 119.515 ns + k 4 ns, follows the level before and the second does not
PAIR_START_S = 118.52e-9
PAIR_LEVELS = (0.2, 0.075, 0.1375, 0.075, 0.2, 0.1375, 0.2, 0.2625, 0.075, 0.2625, 0.1375, 0.2625, 0.2, 0.325, 0.075,
               0.325, 0.1375, 0.325, 0.2625, 0.325, 0.2)
PAIR_EDGES_S = PAIR_START_S + 0.995e-9 + 4e-9 * np.arange(len(PAIR_LEVELS))

# Track windows for the capacitance fit: from 0.5 ns after trk rises, once the boosted
# gate has reached its full Vgs at the slow corners, to 50 ps before trk falls
TRACK_SETTLED_S = 0.5e-9
TRACK_END_S = 50e-12

SIDES = ("p", "n")


class FitError(ValueError):
    """A block simulation's data can't give the parameters."""


def pick_edges(edges, wanted):
    """The measured falling clock edges nearest the wanted ones, which must all be there."""
    chosen = []
    for time in wanted:
        k = int(np.argmin(np.abs(edges - time))) if len(edges) else -1
        if k < 0 or abs(edges[k] - time) > EDGE_TOLERANCE_S:
            raise FitError(f"no falling clock edge near {time * 1e9:.3f} ns")
        chosen.append(edges[k])
    return np.array(chosen)


def at(data, name, times):
    return np.interp(times, data["time"], data[name])


def side_nets(side):
    return {"source": f"v(src{side})", "input": f"v(vin{side})", "sample": f"v(xdut.xcore.s{side})",
            "gate": f"v(xdut.xcore.xsw{side}_g)", "output": f"v(out{side})"}


def levels(data, vdd):
    """Per level and side: the dc level, the held node at mid-hold and at the sub-ADC instant,
    the output there and the switch's Vgs at the end of track."""
    time = data["time"]
    edges = pick_edges(waveform.falling_edges(time, data["v(clk)"], vdd / 2), LEVEL_EDGES_S)
    trk_falls = waveform.falling_edges(time, data["v(xdut.trk)"], vdd / 2)
    ends = np.array([trk_falls[np.argmin(np.abs(trk_falls - edge))] for edge in edges]) - post.VGS_LEAD_S
    rows = {name: [] for name in ("level", "mid_hold", "subadc", "output", "vgs")}
    for side in SIDES:
        net = side_nets(side)
        rows["level"].append(at(data, net["source"], edges))
        rows["mid_hold"].append(at(data, net["sample"], edges + model.MID_HOLD_S))
        rows["subadc"].append(at(data, net["sample"], edges + model.SUBADC_S))
        rows["output"].append(at(data, net["output"], edges + model.SUBADC_S))
        rows["vgs"].append(at(data, net["gate"], ends) - at(data, net["input"], ends))
    return {name: np.concatenate(columns) for name, columns in rows.items()}


def track_windows(data, vdd):
    """Samples of the tone's track phases, from 0.5 ns after trk rises to 50 ps before it falls."""
    time = data["time"]
    trk = data["v(xdut.trk)"]
    rises = waveform.falling_edges(time, -trk, -vdd / 2)
    falls = waveform.falling_edges(time, trk, vdd / 2)
    window = np.zeros(len(time), dtype=bool)
    for rise in rises[(rises > TONE_START_S) & (rises < PAIR_START_S)]:
        later = falls[falls > rise]
        if len(later):
            window |= (time > rise + TRACK_SETTLED_S) & (time < later[0] - TRACK_END_S)
    if window.sum() < 100:
        raise FitError("the tone's record holds too little of track for the capacitance fit")
    return window


def track_capacitances(data, vdd, source_ohm, ron_ohm):
    """Cs from the switch's drop, vin - vs = Ron(vin) Cs dvs/dt, then Cin from the source's
    current, (vsrc - vin)/Rs = Cin dvin/dt + Cs dvs/dt. The nodes move nearly together, so
    Cs is not taken from the second equation alone. Each is the median over the samples
    of the steeper half of the tone, where the drops are largest."""
    time = data["time"]
    window = track_windows(data, vdd)
    samples, inputs = [], []
    for side in SIDES:
        net = side_nets(side)
        vin, vs = data[net["input"]][window], data[net["sample"]][window]
        sample_rate = np.gradient(data[net["sample"]], time)[window]
        input_rate = np.gradient(data[net["input"]], time)[window]
        steep = np.abs(sample_rate) > 0.5 * np.abs(sample_rate).max()
        resistance = polynomial.polyval(vin - model.COMMON_MODE, ron_ohm)
        samples.append(((vin - vs) / (resistance * sample_rate))[steep])
        inputs.append((((data[net["source"]][window] - vin) / source_ohm)[steep], sample_rate[steep], input_rate[steep]))
    sample_f = float(np.median(np.concatenate(samples)))
    current, sample_rate, input_rate = (np.concatenate(column) for column in zip(*inputs))
    input_f = float(np.median((current - sample_f * sample_rate) / input_rate))
    if not (0 < input_f < 5e-12 and 0 < sample_f < 5e-12):
        raise FitError(f"track capacitances out of range: Cin {input_f * 1e15:.1f} fF, Cs {sample_f * 1e15:.1f} fF")
    return input_f, sample_f


def follower_fit(dc):
    """a1 and a3 from the differential output against both held nodes, so that the common
    drift of the bias lines over the record drops out. The sides hold opposite levels, so
    the differential output can't see a2, which comes from both sides' outputs with a0."""
    count = len(dc["subadc"]) // 2
    if count < 4:
        raise FitError(f"{count} dc levels can't fit the follower")
    x = dc["subadc"] - model.COMMON_MODE
    a0, _, a2, _ = polyfit(x, dc["output"], 3)
    xp, xn = x[:count], x[count:]
    difference = dc["output"][:count] - dc["output"][count:] - a2 * (xp ** 2 - xn ** 2)
    (a1, a3), *_ = np.linalg.lstsq(np.column_stack([xp - xn, xp ** 3 - xn ** 3]), difference, rcond=None)
    return (a0, float(a1), a2, float(a3))


def polyfit(x, y, order, weights=None):
    if len(x) <= order:
        raise FitError(f"{len(x)} points can't fit order {order}")
    return tuple(float(term) for term in polynomial.polyfit(x, y, order, w=weights))


def ron_table(data):
    """Ron polynomial from the switch deck's sweep at the measured Vgs."""
    level, resistance = data["v(s)"], data["ron"]
    if np.any(resistance <= 0) or np.any(resistance > 1e4):
        raise FitError("the switch deck's Ron is out of range")
    return polyfit(level - model.COMMON_MODE, resistance, 3)


def tone_samples(data, vdd):
    """Per tone sample and side: the edge, the held node at mid-hold and the sub-ADC instant,
    and the output there."""
    time = data["time"]
    edges = pick_edges(waveform.falling_edges(time, data["v(clk)"], vdd / 2), TONE_EDGES_S)
    rows = []
    for side in SIDES:
        net = side_nets(side)
        rows.append((edges, at(data, net["sample"], edges + model.MID_HOLD_S),
                     at(data, net["sample"], edges + model.SUBADC_S), at(data, net["output"], edges + model.SUBADC_S)))
    return rows


def centred(miss):
    return miss - miss.mean()


def gauss_newton(misses, start, steps, iterations=4):
    """Terms that minimise the sum of the squared misses, by Gauss-Newton with difference steps."""
    terms = np.array(start, dtype=float)
    for _ in range(iterations):
        miss = misses(terms)
        jacobian = np.column_stack([(misses(terms + step * unit) - miss) / step
                                    for step, unit in zip(steps, np.eye(len(terms)))])
        terms = terms - np.linalg.lstsq(jacobian, miss, rcond=None)[0]
    return terms


def harmonic_projector(edges):
    """Matrix that removes each tone's offset and fundamental from its samples."""
    blocks = []
    for (frequency, start), chosen in zip(TONES, np.split(np.asarray(edges), len(TONES))):
        phase = 2 * math.pi * frequency * (chosen - start)
        basis, _ = np.linalg.qr(np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)]))
        blocks.append(np.eye(len(chosen)) - basis @ basis.T)
    size = sum(len(block) for block in blocks)
    project = np.zeros((size, size))
    first = 0
    for block in blocks:
        project[first:first + len(block), first:first + len(block)] = block
        first += len(block)
    return project


def tone_source(sign):
    """One side of the deck's source after the dc levels: each tone from its start."""
    (first_hz, first_start), (second_hz, second_start) = TONES

    def source(time):
        first = np.sin(2 * math.pi * first_hz * (time - first_start))
        second = np.sin(2 * math.pi * second_hz * (time - second_start))
        return model.COMMON_MODE + sign * TONE_PEAK_V * np.where(time < second_start, first, second)
    return source


def memory_fit(data, vdd):
    """m0 to m5 of the memory term from the level pairs: on each side, the held node at the
    sub-ADC instant on the first sample after a step less that on the second, against the
    level before u and the level x, as (u - x)(m0 + m1 u + m2 x + m3 u^2 + m4 u x + m5 x^2)."""
    time = data["time"]
    every = waveform.falling_edges(time, data["v(clk)"], vdd / 2)
    first, second = pick_edges(every, PAIR_EDGES_S), pick_edges(every, PAIR_EDGES_S + 2e-9)
    columns, left = [], []
    for side in SIDES:
        net = side_nets(side)
        level = at(data, net["source"], second) - model.COMMON_MODE
        kept = at(data, net["sample"], first + model.SUBADC_S) - at(data, net["sample"], second + model.SUBADC_S)
        u, x = level[:-1], level[1:]
        if np.min(np.abs(u - x)) < 0.01:
            raise FitError("the level pairs hold a step of less than 10 mV")
        columns.append((u - x)[:, None] * np.column_stack([np.ones_like(u), u, x, u * u, u * x, x * x]))
        left.append(kept[1:])
    terms, *_ = np.linalg.lstsq(np.concatenate(columns), np.concatenate(left), rcond=None)
    return tuple(float(term) for term in terms)


def parameters(sampling, switch, noise_v, corner, temp_c, vdd, source_ohm=50.0):
    """Every model parameter from the three block simulations' data."""
    dc = levels(sampling, vdd)
    x = dc["level"] - model.COMMON_MODE
    ron_ohm = ron_table(switch)
    input_f, sample_f = track_capacitances(sampling, vdd, source_ohm, ron_ohm)
    values = {
        "corner": corner, "temp_c": temp_c, "source_ohm": source_ohm,
        "input_f": input_f, "sample_f": sample_f,
        "vgs_v": polyfit(x, dc["vgs"], 2),
        "ron_ohm": ron_ohm,
        "aperture_s": (0.0,),
        "aperture_slope_s2_per_v2": 0.0,
        "pedestal_v": polyfit(x, dc["mid_hold"] - dc["level"], 3),
        "droop_v_per_s": polyfit(x, (dc["subadc"] - dc["mid_hold"]) / (model.SUBADC_S - model.MID_HOLD_S), 3),
        "memory": memory_fit(sampling, vdd),
        "follower": follower_fit(dc),
        "residue": (0.0, 0.0),
        "follower_noise_v": noise_v,
    }
    first = model.from_dict(values)

    # Sampling instant against the held level, with the pedestal's linear term, because the
    # charge that the switch leaves under a moving input differs from the dc case.
    # Gauss-Newton on the model's own differential held node at the sub-ADC instant against
    # the tones', where the sides' even errors cancel as they do in the output. The
    # instant's linear term cancels between the sides, so it stays at zero. The pedestal's
    # cubic stays as the dc levels give it, because the tones' would hold at every frequency,
    # and so does the memory term from the level pairs. Near 250 MHz each sample follows one
    # of nearly the opposite level, so that term is as large there as the harmonics fitted here.
    tones = [(edges, subadc, tone_source(sign))
             for (edges, mid_hold, subadc, output), sign in zip(tone_samples(sampling, vdd), (1, -1))]

    def trial(terms):
        p0, _, p2, p3 = first.pedestal_v
        return model.from_dict(dict(values, aperture_s=(terms[0] * 1e-9, 0.0, terms[1] * 1e-9),
                                    aperture_slope_s2_per_v2=terms[3] * 1e-21, pedestal_v=(p0, terms[2], p2, p3)))

    def misses(terms):
        found = []
        channel = trial(terms)
        for edges, subadc, source in tones:
            level, _ = model.sample(channel, source, edges)
            previous, _ = model.sample(channel, source, edges - 1 / model.RATE)
            found.append(model.hold(channel, level, previous) - subadc)
        return found[0] - found[1]

    # t0, t2 and the linear term on the whole miss first
    terms = np.zeros(4)
    terms[:3] = gauss_newton(lambda three: centred(misses([*three, 0.0])), [0.15, 0.0, first.pedestal_v[1]],
                             [1e-3, 1e-1, 1e-3])
    if np.sqrt(np.mean(centred(misses(terms)) ** 2)) > 1e-3:
        raise FitError("the sampling instant's fit leaves more than 1 mV rms at the sub-ADC instant")

    # The model's gain and delay can't follow the channel's own linear response at both
    # tones, and that misfit is far larger than the harmonics. t2 is therefore fitted again
    # to what is left once each tone's fundamental is removed, together with the level
    # times slope term, whose error grows as the square of the frequency and so can only
    # come from the tones.
    project = harmonic_projector(tones[0][0])

    def harmonic_misses(nonlinear):
        return project @ misses([terms[0], nonlinear[0], terms[2], nonlinear[1]])

    terms[1], terms[3] = gauss_newton(harmonic_misses, terms[[1, 3]], [1e-1, 1.0])

    # t0 and the linear term again on the whole miss, with those two held
    terms[0], terms[2] = gauss_newton(lambda linear: centred(misses([linear[0], terms[1], linear[1], terms[3]])),
                                      terms[[0, 2]], [1e-3, 1e-3])
    second = trial(terms)
    aperture, aperture_slope, pedestal = second.aperture_s, second.aperture_slope_s2_per_v2, second.pedestal_v

    # The follower's static terms stay as the dc levels give them. Its residue is fitted to
    # the tones' differential output against both sides' held nodes at the sub-ADC
    # instant: r2 to the harmonics, as t2 was, then r1 to the whole miss. The residue's
    # even terms cancel between the sides.
    output_sides = []
    for (edges, mid_hold, subadc, output), sign in zip(tone_samples(sampling, vdd), (1, -1)):
        level, slope = model.sample(second, tone_source(sign), edges)
        x = subadc - model.COMMON_MODE
        output_sides.append((polynomial.polyval(x, second.follower) - output, slope * 1e-9, x * x * slope * 1e-9))
    (static_p, slope_p, curved_p), (static_n, slope_n, curved_n) = output_sides
    miss, slope, curved = static_p - static_n, slope_p - slope_n, curved_p - curved_n
    (r2,), *_ = np.linalg.lstsq((project @ curved)[:, None], -(project @ miss), rcond=None)
    (r1,), *_ = np.linalg.lstsq(centred(slope)[:, None], -centred(miss + r2 * curved), rcond=None)
    return model.from_dict(dict(values, aperture_s=aperture, aperture_slope_s2_per_v2=aperture_slope, pedestal_v=pedestal,
                                residue=(float(r1) * 1e-9, float(r2) * 1e-9)))


def sfdr_of_channel(data, vdd, frequency, samples=64):
    """Transistor SFDR from the channel deck, with the held-sample definition of the post script."""
    edges, held, _ = post.held_samples(data, samples, vdd)
    rate = 1 / np.mean(np.diff(edges))
    return spectrum.sfdr(held, frequency * samples / rate).sfdr_dbc


def channel_nodes(data, vdd, samples=64):
    """Transistor differential held node and output at the sub-ADC instant, on the same
    edges as sfdr_of_channel."""
    edges, output, _ = post.held_samples(data, samples, vdd)
    instants = edges + model.SUBADC_S
    return at(data, "v(xdut.xcore.sp)", instants) - at(data, "v(xdut.xcore.sn)", instants), output
