"""Nephold datasheet plots

Generates doc/plot_spectrum_tt.png, doc/plot_sfdr_corners.png, doc/plot_trim_transfer.png
and doc/plot_offset_seeds.png from the folder of one `signoff run signoff/nephold.toml`.
"""

import csv
import os
import re
import sys
import tomllib

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from sfdr_post import FUNDAMENTAL_BIN, PERIOD  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "nephold.limits.toml")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
TRANSFER = re.compile(r"^transfer code (\d+) balance (\S+) mV$")


class PlotError(RuntimeError):
    """A run folder that lacks what a plot needs."""


def spec_limit(row, bound):
    """A bound (min or max) of one row of the locked limits."""
    with open(LIMITS, "rb") as handle:
        rows = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    if row not in rows or bound not in rows[row]:
        raise PlotError(f"no {bound} of row {row} in {LIMITS}")
    return rows[row][bound]


def read_values(run):
    """Rows of spec/values.csv as (row, corner, sample, value); sample is None for a nominal run."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        raise PlotError(f"missing {path}")
    values = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner, _, sample = record["where"].partition(" sample ")
            values.append((record["row"], corner, int(sample) if sample else None, float(record["value"])))
    if not values:
        raise PlotError(f"{path} holds no values")
    return values


def pick(values, row, corner):
    """Values of one row at one corner, in sample order."""
    found = sorted((sample or 0, value) for name, where, sample, value in values
                   if name == row and where == corner)
    if not found:
        raise PlotError(f"no value of {row} at {corner}")
    return [value for _, value in found]


def plot_spectrum(run, png):
    path = os.path.join(run, "spec", "sfdr", "tt", "held_differential.txt")
    if not os.path.exists(path):
        raise PlotError(f"missing {path}")
    samples = np.loadtxt(path)
    amplitude = measure.amplitudes(samples)
    level = 20 * np.log10(np.maximum(amplitude / amplitude[FUNDAMENTAL_BIN], 1e-12))
    frequency = np.arange(len(amplitude)) / (PERIOD * 1e6 * len(samples))
    limit = spec_limit("sfdr", "min")

    # draw each bin as a stem, the fundamental at 0 dBc
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.vlines(frequency[1:], -140, level[1:], colors="#2050a0")
    axes.axhline(-limit, color="#c03030", linestyle="--", linewidth=1, label=f"limit, -{limit} dBc")
    sfdr = measure.sfdr_db(samples, FUNDAMENTAL_BIN)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"Differential output, 64 held samples at tt: SFDR {sfdr:.1f} dB", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, png)


def plot_sfdr_corners(values, png):
    figures = [pick(values, "sfdr", corner)[0] for corner in CORNERS]
    limit = spec_limit("sfdr", "min")

    # bars against the limit
    figure, axes = plt.subplots(figsize=(5.0, 3.0))
    axes.bar(CORNERS, figures, color="#2050a0", width=0.6)
    for index, value in enumerate(figures):
        axes.text(index, value + 0.8, f"{value:.1f}", ha="center", fontsize=8)
    axes.axhline(limit, color="#c03030", linestyle="--", linewidth=1, label=f"limit, {limit} dB")
    axes.set_ylim(40, max(figures) + 8)
    axes.set_ylabel("SFDR (dB)")
    axes.set_title("SFDR at 121.09 MHz, ibias 50 uA, extracted core", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, png)


def read_transfer(run, corner):
    path = os.path.join(run, "spec", "trim", corner, "run.log")
    if not os.path.exists(path):
        raise PlotError(f"missing {path}")
    points = {}
    with open(path) as handle:
        for line in handle:
            match = TRANSFER.match(line.strip())
            if match:
                points[int(match.group(1))] = float(match.group(2))
    if sorted(points) != list(range(64)):
        raise PlotError(f"{path} gives {len(points)} of the 64 codes")
    return [points[code] for code in range(64)]


def plot_trim_transfer(run, png):
    reach = spec_limit("trim_range", "min")
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    for corner in CORNERS:
        axes.plot(range(64), read_transfer(run, corner), marker=".", markersize=3, linewidth=1, label=corner)
    axes.axhspan(-reach, reach, color="#d0d0d0", alpha=0.4, label=f"required reach, +-{reach} mV")
    axes.set_xlabel("trim code")
    axes.set_ylabel("input that balances the outputs (mV)")
    axes.set_title("Trim transfer, input-referred (trim bench)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, png)


def plot_offset_seeds(values, png):
    limit = spec_limit("offset_typical", "max")
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    position = 0
    ticks = []
    for corner in CORNERS:
        before = pick(values, "offset_before_typical" if corner == "tt" else "offset_before_corners", corner)
        after = pick(values, "offset_typical" if corner == "tt" else "offset_corners", corner)
        if len(before) != len(after):
            raise PlotError(f"{len(before)} offsets before trim and {len(after)} after at {corner}")
        seeds = np.arange(position, position + len(before))
        axes.scatter(seeds, before, s=10, color="#909090", label="before trim" if corner == "tt" else None)
        axes.scatter(seeds, after, s=10, color="#2050a0", label="after trim, magnitude" if corner == "tt" else None)
        ticks.append((position + (len(before) - 1) / 2, corner))
        position += len(before) + 2
    axes.axhline(limit, color="#c03030", linestyle="--", linewidth=1, label=f"limit after trim, {limit} mV")
    axes.set_xticks([tick for tick, _ in ticks], [name for _, name in ticks])
    axes.set_ylabel("offset at the decision (mV)")
    axes.set_title("Offset over the mismatch seeds (offset bench)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, png)


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)
    print(f"datasheet_plots: wrote {png}")


def row_table(values, path, source):
    """Every row's figure at each place of the run, the range over its samples where it has
    any, as a Markdown table."""
    places = {}
    for row, where, sample, value in values:
        places.setdefault(row, {}).setdefault(where, []).append(value)
    lines = [f"Generated by scripts/datasheet_plots.py (make datasheet-plots) from {source}.", "",
             "| Row | Where | Figure |", "|---|---|---|"]
    for row, wheres in places.items():
        for where, found in wheres.items():
            figure = (f"{found[0]:g}" if len(found) == 1
                      else f"{min(found):g} to {max(found):g} over {len(found)} samples")
            lines.append(f"| {row} | {where} | {figure} |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"datasheet_plots: wrote {path}")


def main(run, folder, table=None, source="the run"):
    print(f"datasheet_plots: reading {run}")
    values = read_values(run)
    if table:
        row_table(values, table, source)
    plot_spectrum(run, os.path.join(folder, "plot_spectrum_tt.png"))
    plot_sfdr_corners(values, os.path.join(folder, "plot_sfdr_corners.png"))
    plot_trim_transfer(run, os.path.join(folder, "plot_trim_transfer.png"))
    plot_offset_seeds(values, os.path.join(folder, "plot_offset_seeds.png"))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        raise SystemExit("usage: datasheet_plots.py RUN_FOLDER OUTPUT_FOLDER [TABLE SOURCE]")
    try:
        main(*sys.argv[1:])
    except (PlotError, measure.MeasureError, ValueError) as error:
        raise SystemExit(f"datasheet_plots: error: {error}")
