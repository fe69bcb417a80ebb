#!/usr/bin/env python3
"""Record the law figures on a wide mismatch draw, from signoff's own simulations."""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lithe_gain.toml"

# the law rows with mismatch at the crossed corners, where the scale from VMID puts them at their worst
CROSSED_CONFIG = "signoff/extra/law_crossed_spread.toml"

# configuration, bench, corner where its figures are worst, rows judged on the bench. With the law's
# scale taken from VMID the span is shortest at ff_hot and the law error largest at ss_cold among
# the channel's corners, and at ss, 3.6 V, 85 C and ff, 3.0 V, -40 C over the specification's ranges.
DRAWS = [
    (CONFIG, "law", "ff_hot", ["gain_span", "law_error"]),
    (CONFIG, "law", "ss_cold", ["gain_span", "law_error"]),
    (CROSSED_CONFIG, "law", "ss_hot_3v6", ["gain_span"]),
    (CROSSED_CONFIG, "law", "ff_cold_3v0", ["law_error"]),
    (CONFIG, "law_low_power", "ff_hot", ["gain_span_low_power", "law_error_low_power"]),
    (CONFIG, "law_low_power", "ss_cold", ["gain_span_low_power", "law_error_low_power"]),
]

# benches whose rows are two-sided, recorded by signoff's own verdicts alone, each row at its own corners
VERDICT_DRAWS = ["trim"]

# the held-code gain, two-sided, from its own configuration at the corners where it is farthest
# from 8.0 dB on each side
HELD_CONFIG = "signoff/extra/trim_held.toml"
HELD_DRAWS = [("trim_law", "ff_cold"), ("trim_law", "ff_hot")]


class SpreadError(RuntimeError):
    pass


def drawn_cells(config):
    """The cells that the configuration simulates from their extracted layouts."""
    data = tomllib.loads((ROOT / config).read_text())
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def channel_label(drawn):
    """How a channel run with these cells extracted is named in plots and records."""
    if not drawn:
        return "channel, schematic"
    return f"channel, {' and '.join(drawn)} extracted"


def read_limits(config):
    """Return each row's limit as (kind, value), from the configuration and what it includes."""
    limits = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(ROOT / name)
        for row in data.get("spec", []):
            if "min" in row:
                limits[row["name"]] = ("min", float(row["min"]))
            elif "max" in row:
                limits[row["name"]] = ("max", float(row["max"]))
    return limits


def summarise(values, limit):
    """Mean, sigma, worst and misses of one row's samples against its limit."""
    if len(values) < 2:
        raise SpreadError(f"only {len(values)} samples")
    kind, bound = limit
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if kind == "min":
        worst = min(values)
        misses = sum(value < bound for value in values)
        edge = mean - 3 * sigma
    else:
        worst = max(values)
        misses = sum(value > bound for value in values)
        edge = mean + 3 * sigma
    return mean, sigma, worst, misses, edge


def simulate(bench, corner, samples, seed, config=CONFIG):
    """Run one bench at one corner, or at its rows' own corners, on a mismatch draw, and return its
    folder's values and log."""
    command = ["signoff", "sim", config, bench] + (["--corner", corner] if corner else [])
    command += ["--samples", str(samples), "--seed", str(seed)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SpreadError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    name = tomllib.loads((ROOT / config).read_text()).get("name", Path(config).stem)
    folder = Path(f"build/signoff/{name}.sim.{bench}/spec")
    rows = {}
    netlists = set()
    with open(folder / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            if "sample" not in entry["where"]:
                continue
            rows.setdefault(entry["row"], []).append(float(entry["value"]))
            netlists.add(entry["netlist"])
    verdicts = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    return rows, netlists, verdicts


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("record", help="the Markdown file to write")
    args = parser.parse_args(argv)

    lines = []
    verdict_lines = []
    netlists = set()
    for config, bench, corner, names in DRAWS:
        limits = read_limits(config)
        rows, kinds, verdicts = simulate(bench, corner, args.samples, args.seed, config)
        netlists |= kinds
        verdict_lines += [f"- {bench} at {corner}: {line[4:]}" for line in verdicts if "3sigma" in line]
        for name in names:
            if name not in rows:
                raise SpreadError(f"{bench} at {corner} gave no samples of row {name}")
            mean, sigma, worst, misses, edge = summarise(rows[name], limits[name])
            kind, bound = limits[name]
            words = "at least" if kind == "min" else "at most"
            statistic = "mean - 3 sigma" if kind == "min" else "mean + 3 sigma"
            lines.append(f"| {name} | {corner} | {words} {bound:g} | {len(rows[name])} | "
                         f"{mean:.3f} | {sigma:.3f} | {worst:.3f} | {misses} | {statistic} = {edge:.3f} |")

    trim_lines = []
    for bench in VERDICT_DRAWS:
        _, kinds, verdicts = simulate(bench, None, args.samples, args.seed)
        netlists |= kinds
        if not verdicts:
            raise SpreadError(f"{bench} printed no verdict")
        trim_lines += [f"- {bench}: {line[4:]}" for line in verdicts]

    held_lines = []
    for bench, corner in HELD_DRAWS:
        _, kinds, verdicts = simulate(bench, corner, args.samples, args.seed, HELD_CONFIG)
        netlists |= kinds
        if not verdicts:
            raise SpreadError(f"{bench} at {corner} printed no verdict")
        held_lines += [f"- {bench} at {corner}: {line[4:]}" for line in verdicts]

    drawn = drawn_cells(CONFIG)
    if drawn:
        netlist = (f"{' and '.join(drawn)} from their extracted layouts (capacitance only), the other blocks "
                   f"from their schematics; signoff labels such a mixed run {', '.join(sorted(netlists))}")
    else:
        netlist = "every block from its schematic"
    text = [
        "# Law figures on a wide mismatch draw",
        "",
        "This record is written by `make spread` (model/spread.py), which runs "
        f"`signoff sim {CONFIG} BENCH --corner CORNER --samples {args.samples} --seed {args.seed}` "
        "for the law testbenches in both modes at the corners where each figure is worst among the channel's "
        f"corners, and the same for the wide-mode law with {CROSSED_CONFIG} at the crossed corners "
        "ss_hot_3v6 (slow devices, 3.6 V, 85 C) and ff_cold_3v0 (fast devices, 3.0 V, -40 C), where the "
        "law's scale from VMID puts the span and the law error at their worst over the specification's ranges. "
        f"The seed differs from the fixed draw of CI. Netlist: {netlist}. "
        "Figures are in dB, sigma is the sample standard deviation, and a miss is a sample beyond the specification's limit.",
        "",
        "| row | corner | limit | samples | mean | sigma | worst | misses | spread |",
        "|---|---|---|---|---|---|---|---|---|",
        *lines,
        "",
        "signoff's own verdicts on the 3-sigma rows over the same draw:",
        "",
        *verdict_lines,
        "",
        "The trim rows are two-sided, and signoff's verdicts on the same draw stand for them, each row at its "
        "own corners. The sampled rows search at 27 C at the process and supply of ss_cold and ff_hot, as in CI, "
        "and the rows of every code run nominal at tt:",
        "",
        *trim_lines,
        "",
        f"The held-code gain is judged by the rows of {HELD_CONFIG} on the same draw, at the corners where "
        "it is farthest from 8.0 dB below and above: each sample searches at 27 C and holds its code at the "
        "corner's temperature.",
        "",
        *held_lines,
        "",
    ]
    Path(args.record).write_text("\n".join(text))
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SpreadError, OSError, KeyError, ValueError) as error:
        print(f"spread: {error}", file=sys.stderr)
        sys.exit(1)
