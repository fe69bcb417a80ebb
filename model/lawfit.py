#!/usr/bin/env python3
"""Fit the channel's gain in dB to its best straight line against VCTL."""

import argparse
import math
import os
import sys

import numpy as np

CONTROL_RANGE_V = 0.5   # VCTL - VMID at either end of the control range
END_TOLERANCE_V = 2e-3  # a sweep must reach each end within this
MIN_POINTS = 5
FALLING_DB = 1.0        # a fitted line that falls by more than this is a flipped sweep


class LawError(ValueError):
    pass


def read_sweep(path):
    """Read two columns, VCTL - VMID in volts and gain in dB, one point a line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LawError(f"cannot read the law sweep {path}: {error.strerror}")

    points = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise LawError(f"{path}:{number}: expected two columns, got {len(fields)}: {text!r}")
        try:
            control, gain = float(fields[0]), float(fields[1])
        except ValueError:
            raise LawError(f"{path}:{number}: not a number: {text!r}")
        if not (math.isfinite(control) and math.isfinite(gain)):
            raise LawError(f"{path}:{number}: not a finite number: {text!r}")
        points.append((control, gain))

    if not points:
        raise LawError(f"{path}: no points")
    return np.array(points)


def fit_law(control, gain_db):
    """Return span, worst distance from the least-squares line, slope and intercept."""
    control = np.asarray(control, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if control.size < MIN_POINTS:
        raise LawError(f"only {control.size} points, at least {MIN_POINTS} are needed")

    order = np.argsort(control)
    control, gain_db = control[order], gain_db[order]
    if np.any(np.diff(control) <= 0):
        raise LawError("the control voltages repeat")

    # whole control range
    if control[0] > -CONTROL_RANGE_V + END_TOLERANCE_V:
        raise LawError(f"the sweep starts at VMID {control[0]:+.3f} V, short of VMID - {CONTROL_RANGE_V} V")
    if control[-1] < CONTROL_RANGE_V - END_TOLERANCE_V:
        raise LawError(f"the sweep ends at VMID {control[-1]:+.3f} V, short of VMID + {CONTROL_RANGE_V} V")

    # A sweep whose line falls is flipped (swapped outputs or control), so it is
    # refused. A flat law is a dead channel and is reported with its span.
    slope, intercept = np.polyfit(control, gain_db, 1)
    if slope * 2 * CONTROL_RANGE_V < -FALLING_DB:
        raise LawError(f"the gain falls with VCTL ({slope:.2f} dB/V); it must rise")

    # span between the ends of the control range
    low = np.interp(-CONTROL_RANGE_V, control, gain_db)
    high = np.interp(CONTROL_RANGE_V, control, gain_db)
    span = high - low

    deviation = gain_db - (slope * control + intercept)
    worst = float(np.max(np.abs(deviation)))
    return span, worst, slope, intercept


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", nargs="?", help="two-column file: VCTL - VMID (V), gain (dB)")
    parser.add_argument("--post", action="store_true",
                        help="read law.txt in $SIGNOFF_DIR, as the law testbench's post script")
    args = parser.parse_args(argv)

    if args.post:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("--post needs SIGNOFF_DIR")
        path = os.path.join(folder, "law.txt")
    elif args.sweep:
        path = args.sweep
    else:
        parser.error("give a sweep file or --post")

    try:
        data = read_sweep(path)
        span, worst, slope, _ = fit_law(data[:, 0], data[:, 1])
    except LawError as error:
        print(f"lawfit: {error}", file=sys.stderr)
        return 1

    print(f"span_db = {span:.4f}")
    print(f"error_db = {worst:.4f}")
    print(f"slope_db_per_v = {slope:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
