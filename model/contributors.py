#!/usr/bin/env python3
"""Split the law's mismatch spread by the blocks and device groups that cause it."""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lithe_gain.toml"
KIT_DEVICE = re.compile(r"sg13_hv_[np]mos|rppd|cap_cmim")

# GROUPS
# A group is a block, or a block and some of its devices; every other device loses its mismatch.
GROUPS = {
    "none": [],
    "all": ["vi_ctrl", "pexp_core", "vi_tail", "gain_cell", "out_buf"],
    "vi_ctrl": ["vi_ctrl"],
    "pexp_core": ["pexp_core"],
    "vi_tail": ["vi_tail"],
    "gain_cell": ["gain_cell"],
    "out_buf": ["out_buf"],
    "control_tails": ["vi_ctrl:XMT1A/XMT1B/XMT2A/XMT2B/XMBIASA/XMBIASB"],
    "triode_pair": ["pexp_core:XM1A/XM1B/XM2A/XM2B"],
    "saturated_pair": ["pexp_core:XM3A/XM3B/XM4A/XM4B/XM3C/XM4C"],
    "core_mirror": ["pexp_core:XM5A/XM5B/XM6A/XM6B"],
    "ota_input": ["vi_tail:XM1/XM2"],
    "ota_sinks": ["vi_tail:XMS1A/XMS1B/XMS1C/XMS2A/XMS2B/XMS2C/XMK1/XMK2"],
    "ota_mirror": ["vi_tail:XML1/XML2"],
    "ie_copies": ["vi_tail:XMPS/XMPC/XMN/XMPK/XMRD/XMRK/XMRS"],
}


def keeps(group, block, device):
    for entry in GROUPS[group]:
        name, _, devices = entry.partition(":")
        if name == block and (not devices or device.upper() in devices.upper().split("/")):
            return True
    return False


def without_mismatch(cells, group):
    """The cell netlist with the kit's mismatch switched off outside the group."""
    lines = []
    block = None
    for line in cells.splitlines():
        opening = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if opening:
            block = opening.group(1)
        elif re.match(r"\.ends", line, re.I):
            block = None
        elif block and line[:1] in "Xx" and KIT_DEVICE.search(line) and not keeps(group, block, line.split()[0]):
            code, semicolon, comment = line.partition(";")
            line = code.rstrip() + " mm_ok=0" + (" ;" + comment if semicolon else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_sample(template, group, seed, work):
    folder = work / f"{group}_{seed}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(without_mismatch((template / "cells.spice").read_text(), group))
    deck = re.sub(r"\.option seed=\d+", f".option seed={seed}", (template / "run.sp").read_text())
    (folder / "run.sp").write_text(deck)
    shutil.copy(template / ".spiceinit", folder / ".spiceinit")
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if simulation.returncode != 0 or not (folder / "law.txt").is_file():
        raise RuntimeError(f"ngspice failed in {folder}")
    fit = subprocess.run([sys.executable, str(ROOT / "model" / "lawfit.py"), "--post"], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    figures = dict(re.findall(r"(\w+)\s*=\s*(\S+)", fit.stdout))
    if fit.returncode != 0 or "span_db" not in figures:
        raise RuntimeError(f"the line fit failed in {folder}: {fit.stderr.strip()}")
    return float(figures["span_db"]), float(figures["error_db"])


def make_template(bench, corner, work):
    """Let signoff write the schematic deck of one mismatch sample at the corner."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "2", "--schematic"]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
    source = ROOT / f"build/signoff/lithe_gain.sim.{bench}/spec/{bench}/{corner}_sample_1"
    template = work / "template"
    shutil.rmtree(template, ignore_errors=True)
    shutil.copytree(source, template)
    shutil.copy(ROOT / f"build/signoff/lithe_gain.sim.{bench}/spice/.spiceinit", template / ".spiceinit")
    return template


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default="law")
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=101)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("groups", nargs="*", choices=sorted(GROUPS), default=["all", "vi_ctrl", "pexp_core", "vi_tail", "gain_cell"])
    args = parser.parse_args(argv)

    work = ROOT / "build" / "contributors"
    template = make_template(args.bench, args.corner, work)
    seeds = range(args.first_seed, args.first_seed + args.samples)
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {group: [pool.submit(run_sample, template, group, seed, work) for seed in seeds]
                   for group in args.groups}
        results = {group: [future.result() for future in runs] for group, runs in futures.items()}

    print(f"{args.bench} at {args.corner}, schematic, {args.samples} samples from seed {args.first_seed}")
    print(f"{'group':16s} {'span mean':>10s} {'sigma':>7s} {'error mean':>11s} {'sigma':>7s} {'worst':>7s}")
    for group, figures in results.items():
        spans = [span for span, _ in figures]
        errors = [error for _, error in figures]
        print(f"{group:16s} {statistics.mean(spans):10.3f} {statistics.stdev(spans):7.3f} "
              f"{statistics.mean(errors):11.3f} {statistics.stdev(errors):7.3f} {max(errors):7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
