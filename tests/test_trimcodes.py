import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import trimcodes  # noqa: E402


def write(path, codes, gains):
    path.write_text("".join(f" {code:.10e}  {gain:.10e}\n" for code, gain in zip(codes, gains)))


def test_known_codes(tmp_path):
    gains = 6.0 + 0.1 * np.arange(64)
    write(tmp_path / "codes.txt", np.arange(-32, 32), gains)
    assert trimcodes.read_codes(tmp_path / "codes.txt") == pytest.approx(gains)


def test_table_rows_by_code():
    lines = trimcodes.code_table({"tt": 6.0 + 0.1 * np.arange(64), "ff_hot": 9.0 - 0.1 * np.arange(64)})
    assert lines[0] == "| t | tt | ff_hot |"
    assert lines[2] == "| -32 | 6.000 | 9.000 |"
    assert lines[-1] == "| +31 | 12.300 | 2.700 |"
    assert len(lines) == 66


def test_codes_out_of_order(tmp_path):
    codes = np.arange(-32, 32)
    codes[[3, 4]] = codes[[4, 3]]
    write(tmp_path / "codes.txt", codes, np.zeros(64))
    with pytest.raises(trimcodes.CodesError):
        trimcodes.read_codes(tmp_path / "codes.txt")


def test_short_sweep(tmp_path):
    write(tmp_path / "codes.txt", np.arange(-32, 0), np.zeros(32))
    with pytest.raises(trimcodes.CodesError):
        trimcodes.read_codes(tmp_path / "codes.txt")


def test_garbled(tmp_path):
    (tmp_path / "codes.txt").write_text(" -3.2e+01 6.0\n -3.1e+01 six\n")
    with pytest.raises(trimcodes.CodesError):
        trimcodes.read_codes(tmp_path / "codes.txt")


def test_missing(tmp_path):
    with pytest.raises(trimcodes.CodesError):
        trimcodes.read_codes(tmp_path / "absent.txt")
