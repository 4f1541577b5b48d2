#!/usr/bin/env python3
"""Draws the datasheet's plots from the folders of recorded runs."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from digra.channel import FULL_SCALE_PEAK  # noqa: E402
from digra.measure import MeasureError, series, spectrum, values  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5.6, 3.2)
DPI = 110
AMMETERS = ("integrator", "chopper_bootstraps", "bank_bootstraps", "dump_bootstraps", "clocking", "bias", "dac",
            "comparator", "core", "input_drivers")
REFERENCE_W = 10e-6  # IREF, drawn from the supply outside every block


def rows(path):
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise MeasureError(f"{path} is not a values table")
    return table


def figure(table, row, where):
    found = [float(entry["value"]) for entry in table if entry["row"] == row and entry["where"] == where]
    if len(found) != 1:
        raise MeasureError(f"{row} at {where}: {len(found)} values")
    return found[0]


def block_power(found, supply):
    """Power of each block in mW from its ammeter, and the remainder against the supply's own reading."""
    power = {name: 1e3 * found[f"current_{name}"] * supply for name in AMMETERS}
    total = -1e3 * found["supply_current"] * supply
    remainder = total - sum(power.values()) - 1e3 * REFERENCE_W * supply
    if abs(remainder) > 0.02 * total:
        raise MeasureError(f"the blocks draw {sum(power.values()):.3f} mW of {total:.3f} mW")
    return power, total


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


# PLOTS
def plot_spectrum(log, out):
    held = series(values(Path(log).read_text()), "held")
    magnitude, _ = spectrum(held)
    level = 20 * np.log10(np.maximum(magnitude, 1e-12) / FULL_SCALE_PEAK)
    fig, axis = plt.subplots(figsize=SIZE)
    bins = np.arange(1, len(level))
    axis.vlines(bins, -120, level[1:], color="tab:blue")
    axis.plot(bins, level[1:], "o", color="tab:blue", markersize=3)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("bin (31.25 MHz / 32)")
    axis.set_ylabel("dBFS")
    axis.set_title("Held output, 245.1 MHz at -1 dBFS, tt")
    axis.grid(alpha=0.3)
    save(fig, out)


def plot_corners(channel, core, out):
    channel, core = rows(channel), rows(core)
    fig, axis = plt.subplots(figsize=SIZE)
    places = np.arange(len(CORNERS))
    for shift, table, label in ((-0.18, channel, "channel sign-off"), (0.18, core, "core sign-off")):
        axis.bar(places + shift, [figure(table, "sfdr", corner) for corner in CORNERS], 0.36, label=label)
    axis.axhline(48, color="black", linewidth=1, linestyle="--", label="limit")
    axis.set_xticks(places, CORNERS)
    axis.set_ylim(40, 75)
    axis.set_ylabel("SFDR (dB)")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(axis="y", alpha=0.3)
    save(fig, out)


def plot_offsets(channel, out):
    table = rows(channel)
    fig, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        samples = range(1, 9)
        before = [figure(table, "offset_untrimmed", f"{corner} sample {sample}") for sample in samples]
        after = [figure(table, "offset", f"{corner} sample {sample}") for sample in samples]
        places = index * 9 + np.arange(8)
        axis.bar(places, before, 0.8, color="tab:gray", label="before trim" if index == 0 else None)
        axis.bar(places, after, 0.5, color="tab:red", label="after trim" if index == 0 else None)
    axis.axhline(5, color="black", linewidth=1, linestyle="--", label="limit after trim")
    axis.set_xticks([index * 9 + 3.5 for index in range(len(CORNERS))], CORNERS)
    axis.set_ylabel("held offset (mV)")
    axis.legend(fontsize=8)
    axis.grid(axis="y", alpha=0.3)
    save(fig, out)


def plot_power(log, out):
    found = values(Path(log).read_text())
    power, total = block_power(found, found["supply_voltage"])
    names = sorted(power, key=power.get)
    fig, axis = plt.subplots(figsize=SIZE)
    axis.barh([name.replace("_", " ") for name in names], [power[name] for name in names], color="tab:green")
    axis.set_xlabel("mW")
    axis.set_title(f"Power by block at tt, {total:.2f} mW in all")
    axis.grid(axis="x", alpha=0.3)
    save(fig, out)


def sweep_table(text):
    """Carrier counts and single-tone frequencies with their SNDR, from the model sweep's table."""
    carriers, tones = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["carriers"] and len(words) == 3:
            carriers.append((int(words[1]), float(words[2])))
        elif words[:1] == ["tone"] and len(words) == 4 and words[2] == "MHz":
            tones.append((float(words[1]), float(words[3])))
    if not carriers or not tones:
        raise MeasureError("the model sweep's table has no carrier or no tone rows")
    if not all(math.isfinite(value) for _, value in carriers + tones):
        raise MeasureError("the model sweep has a figure that is not finite")
    return sorted(carriers), sorted(tones)


def plot_carriers(sweep, out):
    carriers, tones = sweep_table(Path(sweep).read_text())
    fig, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    left.plot(*zip(*carriers), "o-")
    left.axhline(32, color="black", linewidth=1, linestyle="--", label="limit, four carriers")
    left.set_xlabel("carriers")
    left.set_ylabel("reconstructed SNDR (dB)")
    left.legend(fontsize=8)
    right.plot(*zip(*tones), "o-", color="tab:orange")
    right.set_xlabel("single carrier (MHz)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(fig, out)


PLOTS = {
    "spectrum": (plot_spectrum, ("log", "out")),
    "corners": (plot_corners, ("channel", "core", "out")),
    "offsets": (plot_offsets, ("channel", "out")),
    "power": (plot_power, ("log", "out")),
    "carriers": (plot_carriers, ("sweep", "out")),
}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    for name, (_, inputs) in PLOTS.items():
        command = commands.add_parser(name)
        for argument in inputs:
            command.add_argument(argument)
    arguments = parser.parse_args(argv)
    plot, inputs = PLOTS[arguments.plot]
    try:
        plot(*(getattr(arguments, argument) for argument in inputs))
    except (ValueError, OSError, KeyError) as error:
        raise SystemExit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
