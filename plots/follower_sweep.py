"""HD3 of the three followers against input frequency, from the runs of make sweeps-follower.

    python3 plots/follower_sweep.py RUNS CSV PNG
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FOLLOWERS = {"e": "enhanced", "p": "plain", "c": "cascoded"}
COLOURS = {"e": "tab:red", "p": "tab:blue", "c": "tab:grey"}
PRINTED = re.compile(r"^(tone_mhz|hd3_[epc])_(\d+) = (\S+)$")


def read_run(log):
    """Tones in MHz and HD3 in dBc of each follower, from one corner's ngspice log."""
    values = {}
    for line in log.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values.setdefault(match.group(1), {})[int(match.group(2))] = float(match.group(3))
    if "tone_mhz" not in values:
        raise SystemExit(f"{log}: no tones printed")
    count = len(values["tone_mhz"])
    table = {"tone_mhz": [values["tone_mhz"][i] for i in range(count)]}
    for key in FOLLOWERS:
        column = values.get(f"hd3_{key}", {})
        if len(column) != count:
            raise SystemExit(f"{log}: HD3 of the {FOLLOWERS[key]} follower missing at some tone")
        table[key] = [column[i] for i in range(count)]
    return table


def main(runs, csv, png):
    tables = {corner: read_run(Path(runs) / corner / "run.log") for corner in CORNERS}

    with open(csv, "w") as stream:
        stream.write("# made by make sweeps-follower (plots/follower_sweep.py), schematic followers, HD3 in dBc\n")
        stream.write("corner,tone_mhz,enhanced,plain,cascoded\n")
        for corner, table in tables.items():
            for i, tone in enumerate(table["tone_mhz"]):
                stream.write(f"{corner},{tone:.4f},{table['e'][i]:.2f},{table['p'][i]:.2f},{table['c'][i]:.2f}\n")

    figure, grid = plt.subplots(2, 2, figsize=(7.0, 5.0), dpi=100, sharex=True, sharey=True)
    for axes, (corner, table) in zip(grid.flat, tables.items()):
        for key, name in FOLLOWERS.items():
            axes.plot(table["tone_mhz"], table[key], color=COLOURS[key], marker="o", markersize=3, label=name)
        axes.set_title(corner, fontsize=9)
        axes.grid(True, alpha=0.3)
    for axes in grid[1]:
        axes.set_xlabel("input frequency, MHz")
    for axes in grid[:, 0]:
        axes.set_ylabel("HD3, dBc")
    grid[0, 0].legend(fontsize=7)
    figure.suptitle("Follower HD3, 0.5 Vpp differential, 50 ohm source, 170 fF load", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
