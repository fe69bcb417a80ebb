import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import lawfit  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "lawfit.py"
EXP_SPAN_DB = 40 * math.log10(math.e)  # exp(2x) from x = -0.5 to +0.5


def write_sweep(path, control, gain_db):
    path.write_text("".join(f"{c:.6f} {g:.9f}\n" for c, g in zip(control, gain_db)))
    return path


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# KNOWN ANSWERS

def test_exponential_has_exact_span_and_no_error(tmp_path):
    control = np.linspace(-0.5, 0.5, 21)
    gain_db = 20 * np.log10(np.exp(2 * control))
    result = run_script(write_sweep(tmp_path / "law.txt", control, gain_db))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["span_db"] == pytest.approx(EXP_SPAN_DB, abs=1e-3)
    assert values["error_db"] == pytest.approx(0, abs=1e-4)


def test_pseudo_exponential_curvature():
    # (1+x)/(1-x) against exp(2x): the fit must see its bow, not hide it
    control = np.linspace(-0.5, 0.5, 21)
    gain_db = 20 * np.log10((1 + control) / (1 - control))
    span, worst, slope, _ = lawfit.fit_law(control, gain_db)
    assert span == pytest.approx(20 * math.log10(9), abs=1e-9)
    assert worst == pytest.approx(0.314, abs=2e-3)
    assert slope > 0


def test_unequal_errors_in_both_orders(tmp_path):
    control = np.linspace(-0.5, 0.5, 21)
    line = 18 * control - 1
    middle = 10
    for signs in ((+1, -1), (-1, +1)):
        # deviations p, -2p, p leave the least-squares line where it was
        bump = np.zeros_like(control)
        bump[middle - 1] = bump[middle + 1] = 0.3 * signs[0]
        bump[middle] = 0.6 * signs[1]
        for order in (slice(None), slice(None, None, -1)):
            _, worst, slope, intercept = lawfit.fit_law(control[order], (line + bump)[order])
            assert worst == pytest.approx(0.6, abs=1e-9)
            assert slope == pytest.approx(18, abs=1e-9)
            assert intercept == pytest.approx(-1, abs=1e-9)


def test_flat_law_is_reported_not_refused(tmp_path):
    control = np.linspace(-0.5, 0.5, 21)
    gain_db = 3.0 - 0.3 * control + 0.05 * np.cos(20 * control)
    result = run_script(write_sweep(tmp_path / "law.txt", control, gain_db))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["span_db"] < 0


def test_span_uses_the_range_ends_not_the_sweep_ends():
    control = np.linspace(-0.6, 0.6, 25)
    gain_db = 17 * control
    span, worst, _, _ = lawfit.fit_law(control, gain_db)
    assert span == pytest.approx(17.0, abs=1e-9)
    assert worst == pytest.approx(0, abs=1e-9)


# SWEEPS THAT MUST FAIL

def test_flipped_slope_fails(tmp_path):
    control = np.linspace(-0.5, 0.5, 21)
    result = run_script(write_sweep(tmp_path / "law.txt", control, -20 * np.log10(np.exp(2 * control))))
    assert result.returncode != 0
    assert "falls with VCTL" in result.stderr
    assert "span_db" not in result.stdout


@pytest.mark.parametrize("low, high, words", [(-0.3, 0.5, "starts at"), (-0.5, 0.3, "ends at")])
def test_truncated_sweep_fails(tmp_path, low, high, words):
    control = np.linspace(low, high, 17)
    result = run_script(write_sweep(tmp_path / "law.txt", control, 17 * control))
    assert result.returncode != 0
    assert words in result.stderr and "short of" in result.stderr
    assert "span_db" not in result.stdout


@pytest.mark.parametrize("name, words", [
    ("law_missing.txt", "cannot read"),
    ("law_empty.txt", "no points"),
    ("law_garbled.txt", "not a number"),
    ("law_one_column.txt", "two columns"),
])
def test_bad_input_fails(name, words):
    result = run_script(CASES / name)
    assert result.returncode != 0
    assert words in result.stderr
    assert "span_db" not in result.stdout


def test_too_few_points_fail():
    with pytest.raises(lawfit.LawError, match="at least"):
        lawfit.fit_law([-0.5, 0, 0.5], [-9, 0, 9])


def test_post_reads_the_run_folder(tmp_path):
    control = np.linspace(-0.5, 0.5, 21)
    write_sweep(tmp_path / "law.txt", control, 20 * np.log10(np.exp(2 * control)))
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = run_script("--post", env=env)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["span_db"] == pytest.approx(EXP_SPAN_DB, abs=1e-3)


def test_post_without_a_run_folder_fails():
    result = run_script("--post", env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
