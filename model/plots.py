#!/usr/bin/env python3
"""Plot the datasheet's curves at the five corners from one nominal signoff run."""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

from gainlaw import ModelError, read_vectors  # noqa: E402
from lawfit import LawError, fit_law  # noqa: E402
from spread import channel_label  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lithe_gain.toml"
RUN = "build/plots/run"
DOC = "doc"
BENCHES = ["law", "bandwidth", "noise"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COMMAND = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
           "--samples", "0", "--out", RUN, "-j", "4"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PARASITICS = {"c": "C only"}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}

# FIGURES
SIZE_IN = (6, 4)
DPI = 100
NOTE_FONT = 6
NOISE_BAND_HZ = (1e3, 1e6)


class PlotError(RuntimeError):
    pass


# READING

def read_columns(path):
    """Read a two-column wrdata file (scale, value) of finite numbers."""
    try:
        scale, value = read_vectors(path, 1)
    except ModelError as error:
        raise PlotError(str(error))
    return np.column_stack([scale, value])


def read_values(path):
    """Return signoff's figures as {(row, corner): value} and the netlist labels it gives."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != VALUES_HEADER:
                raise PlotError(f"{path}: expected the columns {','.join(VALUES_HEADER)}, got {header}")
            values = {}
            netlists = set()
            for number, fields in enumerate(reader, 2):
                if len(fields) != len(VALUES_HEADER):
                    raise PlotError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {len(fields)}")
                row, where, value, _, netlist = fields
                try:
                    values[row, where] = float(value)
                except ValueError:
                    raise PlotError(f"{path}:{number}: not a number: {value!r}")
                netlists.add(netlist)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    return values, netlists


def lookup(values, row, corner, path):
    if (row, corner) not in values:
        raise PlotError(f"{path}: no {row} at {corner}")
    return values[row, corner]


def corner_folders(run, bench):
    """Each corner's folder of one bench, all of which must exist."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise PlotError(f"no run folder {spec}")
    folders = {}
    for corner in CORNERS:
        folder = spec / bench / corner
        if not folder.is_dir():
            raise PlotError(f"no folder {folder} for {bench} at {corner}")
        folders[corner] = folder
    return folders


def read_bench(run, bench, name):
    """Read one two-column file from every corner's folder of one bench."""
    return {corner: read_columns(folder / name)
            for corner, folder in corner_folders(run, bench).items()}


def describe_netlist(netlists):
    """A legend label for the channel's curves, and the note's longer words for the same netlist.
    signoff labels a run with some blocks extracted "schematic", so the drawn cells come from the
    configuration."""
    data = tomllib.loads((ROOT / CONFIG).read_text())
    drawn = [cell for cell in data.get("cell", []) if cell.get("layout")]
    label = channel_label([cell["name"] for cell in drawn])
    signoff_label = ", ".join(sorted(netlists))
    if not drawn:
        return label, f"{label} (signoff labels the run {signoff_label})"
    kinds = sorted({cell.get("parasitics", "") for cell in drawn})
    extraction = ", ".join(PARASITICS.get(kind, kind) for kind in kinds)
    return label, (f"{label} ({extraction}), the other blocks schematic "
                   f"(signoff labels the run {signoff_label})")


# PLOTTING

def start():
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return fig, ax


def finish(fig, ax, name, note, source, label):
    ax.legend(fontsize=7, loc="best", title=label, title_fontsize=7)
    fig.text(0.01, 0.01, note, fontsize=NOTE_FONT, color="dimgray", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(DOC) / name
    fig.savefig(ROOT / path, dpi=DPI, metadata={"Software": "model/plots.py", "Description": note})
    plt.close(fig)
    print(f"wrote {path} from {source}")


def plot_gain_law(laws, fits, note, source, label):
    fig, ax = start()
    for corner, data in laws.items():
        span = fits[corner][0]
        ax.plot(data[:, 0], data[:, 1], marker=".", color=COLOURS[corner],
                label=f"{corner}, span {span:.1f} dB")
    ax.set_xlabel("VCTL - VMID (V)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("Gain against control, wide mode, incremental small-signal", fontsize=9)
    finish(fig, ax, "gain_law.png", note, source, label)


def plot_law_error(laws, fits, note, source, label):
    fig, ax = start()
    for corner, data in laws.items():
        _, worst, slope, intercept = fits[corner]
        error = data[:, 1] - (slope * data[:, 0] + intercept)
        ax.plot(data[:, 0], error, marker=".", color=COLOURS[corner],
                label=f"{corner}, worst {worst:.2f} dB")
    ax.axhline(0, color="gray", linewidth=0.6)
    ax.set_xlabel("VCTL - VMID (V)")
    ax.set_ylabel("distance from best straight line (dB)")
    ax.set_title("Law error, each corner against its own line, wide mode", fontsize=9)
    finish(fig, ax, "law_error.png", note, source, label)


def plot_response(wide, low_power, values, values_path, note, source, label):
    fig, ax = start()
    for corner in CORNERS:
        colour = COLOURS[corner]
        wide_hz = lookup(values, "bandwidth_wide", corner, values_path) * 1e6
        low_hz = lookup(values, "bandwidth_low_power", corner, values_path) * 1e3
        for data, edge_hz, style, label in (
                (wide[corner], wide_hz, "-", f"{corner}, {wide_hz / 1e6:.2f} MHz, {low_hz / 1e3:.0f} kHz"),
                (low_power[corner], low_hz, "--", None)):
            ax.semilogx(data[:, 0], data[:, 1], linestyle=style, color=colour, label=label)
            edge_db = np.interp(math.log10(edge_hz), np.log10(data[:, 0]), data[:, 1])
            ax.plot(edge_hz, edge_db, marker="o", markersize=4, color=colour)

    # Trim the deep roll-off so the -3 dB points stay readable.
    top = max(data[:, 1].max() for data in [*wide.values(), *low_power.values()])
    ax.set_ylim(top - 30, top + 2)
    ax.set_xlim(wide["tt"][0, 0], wide["tt"][-1, 0])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_title("Maximum gain into 1 pF, solid wide mode, dashed low-power, dots at -3 dB", fontsize=9)
    finish(fig, ax, "frequency_response.png", note, source, label)


def plot_noise(densities, values, values_path, note, source, label):
    fig, ax = start()
    for corner, data in densities.items():
        total = lookup(values, "noise", corner, values_path)
        ax.loglog(data[:, 0], data[:, 1] * 1e9, color=COLOURS[corner],
                  label=f"{corner}, {total:.1f} uVrms")
    ax.set_xlim(*NOISE_BAND_HZ)
    nanovolts = np.concatenate([data[:, 1] for data in densities.values()]) * 1e9
    ax.set_ylim(10 ** math.floor(math.log10(nanovolts.min())), 10 ** math.ceil(math.log10(nanovolts.max())))
    ax.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    ax.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(NullFormatter())
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    ax.set_title("Input-referred differential noise, maximum gain, wide mode, totals over the band", fontsize=9)
    finish(fig, ax, "noise_density.png", note, source, label)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help=f"plot from the existing {RUN} without simulating")
    args = parser.parse_args(argv)

    if not args.reuse:
        print(" ".join(COMMAND), flush=True)
        try:
            result = subprocess.run(COMMAND, cwd=ROOT)
        except OSError as error:
            raise PlotError(f"cannot start {COMMAND[0]}: {error.strerror}")
        if result.returncode != 0:
            raise PlotError(f"{' '.join(COMMAND)} failed with exit code {result.returncode}")

    run = ROOT / RUN
    values_path = run / "spec" / "values.csv"
    values, netlists = read_values(values_path)
    label, netlist = describe_netlist(netlists)

    laws = read_bench(run, "law", "law.txt")
    fits = {}
    for corner, data in laws.items():
        try:
            fits[corner] = fit_law(data[:, 0], data[:, 1])
        except LawError as error:
            raise PlotError(f"{run / 'spec' / 'law' / corner / 'law.txt'}: {error}")
    wide = read_bench(run, "bandwidth", "response_wide.txt")
    low_power = read_bench(run, "bandwidth", "response_low_power.txt")
    densities = read_bench(run, "noise", "noise_density.txt")

    def note(bench):
        return f"Generated by model/plots.py from signoff sim {bench} --samples 0, {netlist}"

    def source(bench):
        return Path(RUN) / "spec" / bench

    plot_gain_law(laws, fits, note("law"), source("law"), label)
    plot_law_error(laws, fits, note("law"), source("law"), label)
    plot_response(wide, low_power, values, values_path, note("bandwidth"), source("bandwidth"), label)
    plot_noise(densities, values, values_path, note("noise"), source("noise"), label)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
