#!/usr/bin/env python3
"""Untrimmed mismatch spread of the gain law, from the model with sigmas of block mismatch runs."""

import argparse
import json
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gainlaw  # noqa: E402
import lawfit  # noqa: E402
from spread import channel_label, drawn_cells  # noqa: E402

CONFIG = "signoff/extra/model_spread.toml"
RUN = Path("build/signoff/lithe_gain_model_spread")
CORNERS = ("ff_hot", "ss_cold")
SPAN_MIN = 14.0    # dB, the specification's gain span
ERROR_MAX = 1.0    # dB, the specification's law error
SWEEP = np.linspace(-0.5, 0.5, 21)


class SpreadError(RuntimeError):
    pass


# BLOCK MISMATCH RUNS

def sample_folders(run, corner):
    folders = sorted((Path(run) / "spec" / "model").glob(f"{corner}_sample_*"))
    if len(folders) < 2:
        raise SpreadError(f"{run}: {len(folders)} mismatch samples at {corner}")
    return folders


def block_parameters(nominal, folders):
    """Each block's parameters in every sample, refitted on the nominal law's departure."""
    names, values = {}, {}
    for block in gainlaw.BLOCKS:
        rows = []
        for folder in folders:
            law = gainlaw.law_from_folder(block, folder, getattr(nominal, block))
            parameters = law.parameters()
            names[block] = list(parameters)
            rows.append([parameters[name] for name in names[block]])
        values[block] = np.array(rows)
    return names, values


def model_law(channel):
    span, error, _, _ = lawfit.fit_law(SWEEP, channel.gain_db(SWEEP))
    return span, error


def draw_laws(nominal, names, values, draws, seed):
    """Span and law error of `draws` channels, each block's parameters drawn with its sample covariance."""
    generator = np.random.default_rng(seed)
    drawn = {block: generator.multivariate_normal(values[block].mean(axis=0),
                                                  np.atleast_2d(np.cov(values[block], rowvar=False)),
                                                  size=draws)
             for block in gainlaw.BLOCKS}
    spans, errors = np.empty(draws), np.empty(draws)
    for index in range(draws):
        laws = {block: replace(getattr(nominal, block), **dict(zip(names[block], drawn[block][index])))
                for block in gainlaw.BLOCKS}
        spans[index], errors[index] = model_law(gainlaw.Channel(**laws))
    return spans, errors


# THE CHANNEL'S OWN SPREAD

def channel_spread(record):
    """Mean, sigma, worst and sample count of the wide-mode law rows in the mismatch record,
    and what the record's channel was simulated from."""
    rows = {}
    pattern = re.compile(r"^\| (gain_span|law_error) \| (\w+) \| [^|]+ \| (\d+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|")
    try:
        text = Path(record).read_text()
    except OSError as error:
        raise SpreadError(f"cannot read {record}: {error.strerror}")
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            row, corner, samples, mean, sigma, worst = match.groups()
            rows[(row, corner)] = (int(samples), float(mean), float(sigma), float(worst))
    for corner in CORNERS:
        for row in ("gain_span", "law_error"):
            if (row, corner) not in rows:
                raise SpreadError(f"{record}: no {row} row at {corner}")

    extracted = re.search(r"Netlist: (\w+(?: and \w+)*) from their extracted layouts", text)
    if extracted:
        label = channel_label(extracted.group(1).split(" and "))
    elif "Netlist: every block from its schematic" in text:
        label = channel_label([])
    else:
        raise SpreadError(f"{record}: no netlist named")
    return rows, label


# RECORD

def summary(values, bound, kind):
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    if kind == "min":
        return mean, sigma, mean - 3 * sigma, float(np.min(values)), int(np.sum(values < bound))
    return mean, sigma, mean + 3 * sigma, float(np.max(values)), int(np.sum(values > bound))


def verdicts(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SpreadError(f"cannot read {path}: {error}")
    return report.get("verdict", "no verdict")


def plot(results, channel, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows, channel_name = channel
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), dpi=100)
    for column, corner in enumerate(CORNERS):
        spans, errors, samples = results[corner]
        for row, (label, values, direct, limit, key) in enumerate((
                ("gain span (dB)", spans, samples[:, 0], SPAN_MIN, "gain_span"),
                ("law error (dB)", errors, samples[:, 1], ERROR_MAX, "law_error"))):
            axis = axes[row][column]
            axis.hist(values, bins=60, color="tab:blue", alpha=0.6, density=True,
                      label=f"model, {len(values):,} draws")
            axis.hist(direct, bins=12, histtype="step", color="tab:green", density=True,
                      label=f"model, {len(direct)} block samples")
            count, mean, sigma, _ = rows[(key, corner)]
            edge = mean - 3 * sigma if key == "gain_span" else mean + 3 * sigma
            axis.axvline(mean, color="black", linewidth=1, label=f"{channel_name}, mean of {count}")
            axis.axvline(edge, color="black", linestyle="--", linewidth=1, label=f"{channel_name}, 3 sigma")
            axis.axvline(limit, color="tab:red", linewidth=1.5, label="limit")
            axis.set_xlabel(label)
            axis.set_yticks([])
            if row == 0:
                axis.set_title(corner)
    axes[0][0].legend(fontsize=6, loc="upper left")
    figure.text(0.01, 0.01, f"Generated by model/modelspread.py. Model from block runs ({netlist_words(CONFIG)}), "
                "channel from the law testbench (make spread).", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def netlist_words(config):
    drawn = drawn_cells(config)
    if not drawn:
        return "every block schematic"
    return f"{' and '.join(drawn)} extracted, the other blocks schematic"


def write_record(path, results, channel, parameters, draws, seed, verdict):
    rows, label = channel
    drawn = drawn_cells(CONFIG)
    if drawn:
        netlist = (f"{' and '.join(drawn)} are simulated from their extracted layouts (capacitance only), "
                   "the other blocks from their schematics.")
    else:
        netlist = "Every block is simulated from its schematic."
    lines = [
        "# Untrimmed mismatch spread of the gain law, from the model",
        "",
        f"This record is written by `make model-spread` (model/modelspread.py). It runs `signoff run {CONFIG}`,",
        "which makes the model testbench's block runs at ff_hot and ss_cold, once without mismatch and on "
        f"{len(next(iter(results.values()))[2])} mismatch samples of signoff's fixed draw. Each block run of a "
        f"sample has its own seed, so the blocks of one sample are independent draws. {netlist} "
        "Each sample's block runs are refitted on the nominal run's departures, and the spread of those "
        f"parameters, with their covariance within each block, gives {draws} drawn channels (seed {seed}). "
        "Nothing is trimmed. The law of each channel is fitted by model/lawfit.py over 21 control points.",
        "",
        "Beside it stand the channel's own figures from the mismatch record (`make spread`, the law "
        f"testbench), in the rows labelled {label}.",
        "",
        f"signoff's verdict on the configuration's own rows: {verdict}.",
        "",
        "| figure | corner | source | samples | mean | sigma | spread | worst | misses |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        spans, errors, samples = results[corner]
        for key, name, values, direct, bound, kind in (
                ("gain_span", "gain span", spans, samples[:, 0], SPAN_MIN, "min"),
                ("law_error", "law error", errors, samples[:, 1], ERROR_MAX, "max")):
            sign = "-" if kind == "min" else "+"
            for source, figures, count in (("model, drawn", values, len(values)),
                                           ("model, block samples", direct, len(direct))):
                mean, sigma, edge, worst, misses = summary(figures, bound, kind)
                lines.append(f"| {name} | {corner} | {source} | {count} | {mean:.3f} | {sigma:.3f} | "
                             f"mean {sign} 3 sigma = {edge:.3f} | {worst:.3f} | {misses} |")
            count, mean, sigma, worst = rows[(key, corner)]
            edge = mean - 3 * sigma if kind == "min" else mean + 3 * sigma
            lines.append(f"| {name} | {corner} | {label} | {count} | {mean:.3f} | {sigma:.3f} | "
                         f"mean {sign} 3 sigma = {edge:.3f} | {worst:.3f} | see the mismatch record |")
    lines += ["", "A miss is a draw or sample beyond the specification's limit (span at least 14 dB, "
              "law error at most 1.0 dB).", "", "## Parameter spread", "",
              "Sample mean and sigma of each block's refitted parameters.", "",
              "| corner | block | parameter | mean | sigma |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        names, values = parameters[corner]
        for block in gainlaw.BLOCKS:
            for index, name in enumerate(names[block]):
                column = values[block][:, index]
                lines.append(f"| {corner} | {block} | {name} | {np.mean(column):.5g} | {np.std(column, ddof=1):.3g} |")
    lines += ["", "![model spread](model_spread.png)", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="markdown record to write, e.g. doc/model_spread.md")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the last run in place of running it")
    parser.add_argument("--channel", default="doc/mismatch.md", help="the channel's mismatch record")
    parser.add_argument("--out", type=Path, default=RUN, help="signoff's run folder")
    parser.add_argument("-j", "--jobs", type=int, help="cores for signoff")
    args = parser.parse_args(argv)
    if args.draws < 10000:
        parser.error("the record needs at least 10,000 draws")

    command = ["signoff", "run", CONFIG, "--out", str(args.out)]
    if args.jobs:
        command += ["-j", str(args.jobs)]
    try:
        if not args.reuse:
            result = subprocess.run(command, capture_output=True, text=True)
            print(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "signoff printed nothing")
            if result.returncode != 0:
                raise SpreadError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
        channel = channel_spread(args.channel)
        results, parameters = {}, {}
        for corner in CORNERS:
            nominal = gainlaw.channel_from_folder(args.out / "spec" / "model" / corner)
            folders = sample_folders(args.out, corner)
            names, values = block_parameters(nominal, folders)
            parameters[corner] = (names, values)
            spans, errors = draw_laws(nominal, names, values, args.draws, args.seed)
            samples = np.array([model_law(gainlaw.channel_from_folder(folder)) for folder in folders])
            results[corner] = (spans, errors, samples)
            print(f"{corner}: law error mean {errors.mean():.3f} dB, sigma {errors.std(ddof=1):.3f} dB, "
                  f"span mean {spans.mean():.2f} dB, sigma {spans.std(ddof=1):.2f} dB over {args.draws} draws")
        write_record(args.record, results, channel, parameters, args.draws, args.seed, verdicts(args.out))
        plot(results, channel, Path(args.record).with_suffix(".png"))
    except (SpreadError, gainlaw.ModelError, lawfit.LawError) as error:
        print(f"modelspread: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.record} and {Path(args.record).with_suffix('.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
