"""Datasheet plots of the model's sweeps, from the CSV that `python3 -m haylock.model` writes."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    """Rows of the sweep CSV, the first line being the command that made it."""
    with open(path) as stream:
        first = stream.readline()
        if not first.startswith("# made by:"):
            sys.exit(f"error: {path} does not start with the command that made it")
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"error: {path} holds no rows")
    return rows


def point(text):
    frequency, sfdr = text.split(":")
    return float(frequency), float(sfdr)


def save(figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haylock.plots")
    parser.add_argument("csv")
    parser.add_argument("--frequency-png", required=True)
    parser.add_argument("--amplitude-png", required=True)
    parser.add_argument("--transistor", type=point, nargs="*", default=[], metavar="MHZ:DBC",
                        help="transistor SFDR points from recorded channel runs")
    parser.add_argument("--transistor-label", default="transistors")
    arguments = parser.parse_args(argv)
    rows = read(arguments.csv)

    # against frequency, full scale
    sweep = [row for row in rows if row["sweep"] == "frequency"]
    frequency = [float(row["frequency_mhz"]) for row in sweep]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency, [float(row["sfdr_dbc"]) for row in sweep], "o-", label="SFDR, model")
    axes.plot(frequency, [float(row["sndr_db"]) for row in sweep], "s-", label="SNDR, model")
    if arguments.transistor:
        axes.plot([f for f, _ in arguments.transistor], [s for _, s in arguments.transistor], "k^", markersize=8,
                  label=f"SFDR, {arguments.transistor_label}")
    save(figure, axes, "input frequency, MHz", "dB", "0 dBFS (0.5 Vpp differential), tt",
         arguments.frequency_png)

    # against amplitude, one line per frequency
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    sweep = [row for row in rows if row["sweep"] == "amplitude"]
    for frequency in sorted({row["frequency_mhz"] for row in sweep}, key=float):
        chosen = [row for row in sweep if row["frequency_mhz"] == frequency]
        axes.plot([float(row["amplitude_dbfs"]) for row in chosen], [float(row["sndr_db"]) for row in chosen], "o-",
                  label=f"SNDR, {float(frequency):.1f} MHz")
    save(figure, axes, "input amplitude, dBFS of 0.5 Vpp differential", "SNDR, dB", "model, tt",
         arguments.amplitude_png)


if __name__ == "__main__":
    main()
