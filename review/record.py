#!/usr/bin/env python3
"""Run the design review's named block runs and record them in the review table."""

import re
import subprocess
import sys
from pathlib import Path

BEGIN = ".. review runs begin"
END = ".. review runs end"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")

ALL_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# finding, bench, corners, figure, test on the value, words for the test
RUNS = [
    ("R1", "vi_ctrl_sweep", ALL_CORNERS, "x_low", lambda x, f: x <= -0.40, "at most -0.40"),
    ("R1", "vi_ctrl_sweep", ALL_CORNERS, "x_high", lambda x, f: x >= 0.40, "at least 0.40"),
    ("R1", "vi_ctrl_sweep", ["ss_cold"], "vds_tail_min_mv", lambda x, f: x >= 100, "at least 100"),
    ("R3", "core_ff_cold", ["ff_cold"], "vexp_top", lambda x, f: x <= 0.70, "at most 0.70"),
    ("R3", "core_ff_cold", ["ff_cold"], "vexp_monotonic", lambda x, f: x == 1, "equal to 1"),
    ("R3", "core_ff_cold", ["ff_cold"], "m1_vds_ratio", lambda x, f: x < 0.85, "below 0.85"),
    ("R4", "cell_copy", ["ff_hot"], "copy_error_pct", lambda x, f: abs(x) <= 4.6, "within 4.6"),
    ("R4", "cell_copy", ["ff_hot"], "ratio_error_pct", lambda x, f: abs(x) <= 1.0, "within 1.0"),
    ("R7", "core_op", ["tt"], "vds_diff_mv", lambda x, f: abs(x) <= 1.0, "within 1.0"),
    ("R9", "tail_op", ["ss_cold"], "input_margin_mv", lambda x, f: x > 0, "above 0"),
    ("R10", "core_op", ["ss_hot"], "v_low", lambda x, f: 0 < x < f["v_limit"], "between 0 and v_limit"),
    ("R10", "core_op", ["ff_cold"], "v_high", lambda x, f: x > 0, "above 0"),
]


def run_bench(config, bench, corner):
    """Simulate one bench at one corner and return its printed figures."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = Path("build/signoff/lithe_gain_review.sim.%s/spec/%s/%s/run.log" % (bench, bench, corner))
    if result.returncode != 0 or not log.is_file():
        return None, (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, None


def main(argv):
    if len(argv) != 3:
        print("usage: record.py CONFIG REVIEW_RST", file=sys.stderr)
        return 2
    config, table = argv[1], Path(argv[2])

    rows = []
    misses = 0
    cache = {}
    for finding, bench, corners, figure, test, words in RUNS:
        for corner in corners:
            key = (bench, corner)
            if key not in cache:
                cache[key] = run_bench(config, bench, corner)
            figures, error = cache[key]
            if figures is None:
                value, verdict = "no run", "failed to run: %s" % " ".join(error)
            elif figure not in figures:
                value, verdict = "none", "not printed"
            else:
                value = "%.4g" % figures[figure]
                verdict = "met" if test(figures[figure], figures) else "missed"
            if verdict != "met":
                misses += 1
            rows.append((finding, bench, corner, figure, value, words, verdict))
            print("%-4s %-14s %-8s %-16s %10s  %s" % (finding, bench, corner, figure, value, verdict))

    widths = [max(len(str(row[i])) for row in rows + [HEADER]) for i in range(len(HEADER))]
    rule = "  ".join("=" * width for width in widths)
    lines = [BEGIN, "", rule, "  ".join(h.ljust(w) for h, w in zip(HEADER, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, "", END]

    text = table.read_text()
    if BEGIN not in text or END not in text:
        print("record.py: %s has no review-runs markers" % table, file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    table.write_text(head + "\n".join(lines) + tail)
    print("%d of %d review checks missed or did not run" % (misses, len(rows)))
    return 1 if misses else 0


HEADER = ("finding", "bench", "corner", "figure", "value", "bound", "result")

if __name__ == "__main__":
    sys.exit(main(sys.argv))
