"""Track-mode response from source to loaded output, from recorded track_bw runs.

    python3 plots/track_response.py RUNS CSV PNG

RUNS holds one folder a corner, each with the response.dat that benches/track_bw.sp writes.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from haylock import tones, waveform

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TONES = (0.1e9, 0.5e9, 1.0e9, 1.3e9, 1.6e9, 2.0e9, 3.0e9, 4.0e9, 6.0e9)
RECORD_S = 10e-9


def corner_response(folder):
    data = waveform.read(folder / "response.dat")
    time = data["time"]
    span = time >= time[-1] - RECORD_S
    source = data["v(srcp)"] - data["v(srcn)"]
    output = data["v(outp)"] - data["v(outn)"]
    gains = tones.response(time[span], source[span], output[span], TONES)
    return [20 * np.log10(abs(gain)) for gain in gains]


def main(runs, csv, png):
    responses = {corner: corner_response(Path(runs) / corner) for corner in CORNERS}

    with open(csv, "w") as stream:
        stream.write("# made by make track-response (plots/track_response.py) from the track_bw runs of a signoff run; gain in dB\n")
        stream.write("tone_ghz," + ",".join(CORNERS) + "\n")
        for i, tone in enumerate(TONES):
            stream.write(f"{tone / 1e9:.2f}," + ",".join(f"{responses[c][i]:.3f}" for c in CORNERS) + "\n")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner in CORNERS:
        axes.semilogx(np.array(TONES) / 1e9, responses[corner], marker="o", markersize=3, label=corner)
    axes.axvline(1.2, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency, GHz")
    axes.set_ylabel("differential gain, dB")
    axes.set_title("Track mode, 50 ohm source to 170 fF load, extracted core")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
