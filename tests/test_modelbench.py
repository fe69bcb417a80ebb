import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import modelbench  # noqa: E402

CASES = ROOT / "tests" / "cases"
BLOCKS = ("vi_ctrl", "pexp_core", "vi_tail", "gain_cell", "out_buf")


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
