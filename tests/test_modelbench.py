import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import gainlaw  # noqa: E402
import modelbench  # noqa: E402

CASES = ROOT / "tests" / "cases"
BLOCKS = ("vi_ctrl", "pexp_core", "vi_tail", "trim_dac", "gain_cell", "out_buf")


# BLOCK SEEDS

def test_block_seeds_repeat():
    assert modelbench.block_seed("7", "vi_ctrl") == modelbench.block_seed("7", "vi_ctrl")


def test_block_seeds_differ_between_blocks_and_samples():
    seeds = [modelbench.block_seed(str(sample), block) for sample in range(1, 41) for block in BLOCKS]
    assert len(set(seeds)) == len(seeds)
    assert all(1 <= seed < 2 ** 31 for seed in seeds)


def test_header_gets_the_block_seed(tmp_path):
    path = modelbench.seeded_header(CASES / "header_sample.spice", "gain_cell", "1", tmp_path)
    assert path == tmp_path / "gain_cell_header.spice"
    original = (CASES / "header_sample.spice").read_text().splitlines()
    seeded = path.read_text().splitlines()
    changed = [(old, new) for old, new in zip(original, seeded) if old != new]
    assert len(original) == len(seeded)
    assert changed == [(".option seed=1 ", f".option seed={modelbench.block_seed('1', 'gain_cell')}")]


def test_two_blocks_of_one_sample_get_two_seeds(tmp_path):
    first = modelbench.seeded_header(CASES / "header_sample.spice", "vi_ctrl", "1", tmp_path).read_text()
    second = modelbench.seeded_header(CASES / "header_sample.spice", "out_buf", "1", tmp_path).read_text()
    assert first != second


@pytest.mark.parametrize("seed_lines, words", [
    ([], "0 seed lines"),
    ([".option seed=1", ".option seed=1"], "2 seed lines"),
    ([".option seed=2"], "seed 2, but SIGNOFF_SEED is 1"),
])
def test_header_without_its_own_seed_fails(tmp_path, seed_lines, words):
    lines = [line for line in (CASES / "header_sample.spice").read_text().splitlines() if "seed" not in line]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines[:1] + seed_lines + lines[1:]) + "\n")
    with pytest.raises(modelbench.BenchError, match=words):
        modelbench.seeded_header(header, "vi_ctrl", "1", tmp_path)


# POLES AND ECHOED LINES

@pytest.mark.parametrize("rows", [
    [[0.0, 1.0, 4.4e6], [1.0, 1.0, 3.9e6]],
    [[1.0, 1.0, 3.9e6], [0.0, 1.0, 4.4e6]],
])
def test_lowest_pole_in_either_order(rows):
    assert modelbench.lowest_pole(rows, "gain_cell") == 3.9e6


@pytest.mark.parametrize("rows", [[[0.0, 1.0, 4.4e6], [1.0, 1.0, -1.0]], [[0.0, 1.0]], []])
def test_unmeasured_pole_fails(rows):
    with pytest.raises(modelbench.BenchError, match="gain_cell: a pole was not measured"):
        modelbench.lowest_pole(rows, "gain_cell")


def test_garbled_echo_fails():
    with pytest.raises(modelbench.BenchError, match="garbled line"):
        modelbench.echoed("cell_pole 0 1 4.4e6\ncell_pole 1 1 nan(ind)x\n", "cell_pole", "gain_cell")
    with pytest.raises(modelbench.BenchError, match="no buffer_pole line"):
        modelbench.echoed("cell_pole 0 1 4.4e6\n", "buffer_pole", "out_buf")


# TRIM STRING RUN

def tail_results(folder):
    # IE = VEXP/300k, and diodes of 35 mV for each factor e of current
    vexp = np.linspace(0.02, 0.9, 89)
    ie = vexp / 300e3
    np.savetxt(folder / "vi_tail.txt", np.column_stack([vexp, 2.9 - 0.035 * np.log(ie / 1e-9),
                                                        vexp, 0.5 + 0.035 * np.log(ie / 1e-9)]))
    current = np.linspace(10e-9, 5e-6, 500)
    np.savetxt(folder / "psrc_reader.txt", np.column_stack([current, 2.9 - 0.035 * np.log(current / 1e-9)]))
    np.savetxt(folder / "ntail_reader.txt", np.column_stack([current, 0.5 + 0.035 * np.log(current / 1e-9)]))


def trim_text():
    codes = np.arange(-32, 32)
    return "".join(f"{code:.10e} {4.8e3 * (31 - code) + 48 * (code + 32):.10e}\n" for code in codes)


def fake_run(folder, text, calls):
    def run(name, params=None, csparams=None):
        calls.append((name, params))
        if text is not None:
            (folder / f"{name}.txt").write_text(text)
        return ""
    return run


def test_trim_run_at_the_mid_control_current(tmp_path):
    # VEXP = 0.17 V at mid control, so IE = 0.17/300k
    tail_results(tmp_path)
    calls = []
    trim = modelbench.trim_run(fake_run(tmp_path, trim_text(), calls), tmp_path,
                               gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065), gainlaw.CoreLaw(vs=0.17))
    assert [name for name, _ in calls] == ["trim_dac"]
    assert calls[0][1]["string_current"] == pytest.approx(0.17 / 300e3, rel=1e-3)
    assert trim.rtrim(0) == pytest.approx(150.336e3, rel=1e-12)
    assert trim.rtrim(31) == pytest.approx(3.024e3, rel=1e-12)


@pytest.mark.parametrize("text, words", [
    (None, "cannot read .*trim_dac.txt"),
    ("", "trim_dac.txt: 0 points"),
    (trim_text().replace("1.5033600000e+05", "nan(ind)"), r"trim_dac.txt:33: not a number"),
    (trim_text().replace("1.5033600000e+05", "nan"), r"trim_dac.txt:33: not a finite number"),
    (trim_text().replace(" 1.5033600000e+05", ""), r"trim_dac.txt:33: expected 2 columns, got 1"),
    (trim_text().replace("1.5033600000e+05", "1.5033600000e+06"), "does not fall as the code rises"),
])
def test_missing_or_garbled_trim_run_fails(tmp_path, text, words):
    tail_results(tmp_path)
    run = fake_run(tmp_path, text, [])
    with pytest.raises(gainlaw.ModelError, match=words):
        modelbench.trim_run(run, tmp_path, gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065), gainlaw.CoreLaw(vs=0.17))


def test_failed_trim_run_stops_the_bench(tmp_path, monkeypatch, capsys):
    control = np.linspace(-0.6, 0.6, 61)
    x = gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065).ideal_x(control)
    np.savetxt(tmp_path / "vi_ctrl.txt", np.column_stack([control, 0.5e-6 * (1 + x), control, 0.5e-6 * (1 - x),
                                                          control, np.full_like(control, 0.8)]))
    x = np.tile(np.linspace(-0.7, 0.7, 71), 3)
    np.savetxt(tmp_path / "pexp_core.txt", np.column_stack([x, 0.17 * (1 + x) / (1 - x), x, np.full_like(x, 1.6)]))
    tail_results(tmp_path)
    (tmp_path / "trim_dac.txt").write_text(trim_text().replace("1.5033600000e+05", "nan(ind)"))

    simulated = []
    monkeypatch.setattr(modelbench, "simulate", lambda name, *arguments: simulated.append(name) or "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert modelbench.main() == 1
    output = capsys.readouterr()
    assert simulated == ["vi_ctrl", "pexp_core", "vi_tail", "trim_dac"]
    assert "trim_dac.txt:33: not a number" in output.err
    assert "agreement_db" not in output.out
