#!/usr/bin/env python3
"""Record the gain at mid control against the trim code at the five corners."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gainlaw  # noqa: E402

CONFIG = "signoff/extra/trim_codes.toml"
OUT = Path("build/signoff/lithe_gain_trim_codes")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES = np.arange(-32, 32)


class CodesError(RuntimeError):
    pass


def read_codes(path):
    """Gain against code from one run's wrdata file, every code from -32 to +31 in order."""
    try:
        codes, gains = gainlaw.read_vectors(path, 1)
    except gainlaw.ModelError as error:
        raise CodesError(str(error))
    if len(codes) != len(CODES) or np.any(codes != CODES):
        raise CodesError(f"{path}: the codes are not -32 to +31 in order")
    return gains


def code_table(gains):
    """Markdown rows of the gain at each code, one column a corner."""
    names = list(gains)
    lines = ["| t | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for row, code in enumerate(CODES):
        lines.append(f"| {code:+d} | " + " | ".join(f"{gains[name][row]:.3f}" for name in names) + " |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="the Markdown file to write")
    args = parser.parse_args(argv)

    result = subprocess.run(["signoff", "run", CONFIG, "--out", str(OUT)], capture_output=True, text=True)
    print(result.stdout, end="")
    lines = result.stdout.strip().splitlines()
    verdict = lines[-1] if lines else "no output"
    gains = {corner: read_codes(OUT / "spec" / "trim_codes" / corner / "trim_codes.txt") for corner in CORNERS}
    table = (OUT / "spec" / "table.md").read_text()

    text = [
        "# Gain against trim code",
        "",
        f"Written by `make trim-codes`, which runs `signoff run {CONFIG}` and copies the gain at mid "
        "control at each of the 64 codes, wide mode, nominal, at each corner's own process, supply "
        "and temperature. pexp_core and vi_tail are simulated from their extracted layouts "
        "(capacitance only), the other blocks from their schematics. The run ended with:",
        "",
        f"    {verdict}",
        "",
        "Its rows hold the steps and the range at each corner's temperature, where the channel's "
        "trim rows hold them at 27 C. A missed row is listed in the table below as the run printed it.",
        "",
        table.strip(),
        "",
        "Gain at mid control in dB:",
        "",
        *code_table(gains),
        "",
    ]
    Path(args.record).write_text("\n".join(text))
    return 0 if result.returncode == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CodesError, OSError) as error:
        print(f"trimcodes: {error}", file=sys.stderr)
        sys.exit(1)
