import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"


def make_run(root, bench, name, corners):
    for corner in corners:
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / name).write_text((CASES / "response_short.txt").read_text())
    return root


# COLUMN FILES

def test_two_column_file_reads():
    data = plots.read_columns(CASES / "response_short.txt")
    assert data.shape == (5, 2)
    assert data[0, 0] == 1e3
    assert data[0, 1] == pytest.approx(16.929546223)


@pytest.mark.parametrize("name, words", [
    ("response_missing.txt", "cannot read"),
    ("law_empty.txt", "0 points"),
    ("law_garbled.txt", ":3: not a number"),
    ("law_one_column.txt", ":1: expected 2 columns, got 1"),
    ("response_three_columns.txt", ":1: expected 2 columns, got 3"),
])
def test_bad_file_names_itself(name, words):
    with pytest.raises(plots.PlotError, match=words) as error:
        plots.read_columns(CASES / name)
    assert name in str(error.value)


def test_infinite_value_fails(tmp_path):
    path = tmp_path / "noise_density.txt"
    path.write_text(" 1.0e+03  6.6e-08 \n 1.1e+03  inf \n")
    with pytest.raises(plots.PlotError, match="noise_density.txt:2: not a finite number"):
        plots.read_columns(path)


# RUN FOLDERS

def test_every_corner_reads(tmp_path):
    run = make_run(tmp_path, "bandwidth", "response_wide.txt", plots.CORNERS)
    curves = plots.read_bench(run, "bandwidth", "response_wide.txt")
    assert list(curves) == plots.CORNERS
    assert all(data.shape == (5, 2) for data in curves.values())


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no run folder"):
        plots.read_bench(tmp_path / "run", "bandwidth", "response_wide.txt")


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path, "bandwidth", "response_wide.txt", plots.CORNERS[:-1])
    with pytest.raises(plots.PlotError, match="bandwidth at ff_hot"):
        plots.read_bench(run, "bandwidth", "response_wide.txt")


def test_missing_file_in_a_corner_fails(tmp_path):
    run = make_run(tmp_path, "bandwidth", "response_wide.txt", plots.CORNERS)
    (run / "spec" / "bandwidth" / "ss_hot" / "response_wide.txt").unlink()
    with pytest.raises(plots.PlotError, match="ss_hot/response_wide.txt"):
        plots.read_bench(run, "bandwidth", "response_wide.txt")


# SIGNOFF FIGURES

def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "bandwidth_wide,tt,2.4105,MHz,schematic\n"
                    "noise,tt,19.8353,uVrms,schematic\n")
    values, netlists = plots.read_values(path)
    assert values["bandwidth_wide", "tt"] == 2.4105
    assert netlists == {"schematic"}
    with pytest.raises(plots.PlotError, match="no noise at ss_hot"):
        plots.lookup(values, "noise", "ss_hot", path)


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit\nnoise,tt,19.8,uVrms\n", "expected the columns"),
    ("row,where,value,unit,netlist\nnoise,tt,19.8,uVrms\n", ":2: expected 5 fields"),
    ("row,where,value,unit,netlist\nnoise,tt,none,uVrms,schematic\n", ":2: not a number"),
])
def test_bad_values_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=words):
        plots.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read .*values.csv"):
        plots.read_values(tmp_path / "values.csv")


# LABELS

def test_netlist_names_the_channel_and_its_extracted_blocks():
    label, words = plots.describe_netlist({"schematic"})
    assert label == "channel, pexp_core and vi_tail extracted"
    assert words == ("channel, pexp_core and vi_tail extracted (C only), the other blocks schematic "
                     "(signoff labels the run schematic)")


def test_curves_carry_the_netlist(tmp_path, monkeypatch):
    figures = []
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    monkeypatch.setattr(plots.plt, "close", figures.append)
    (tmp_path / "doc").mkdir()
    data = plots.read_columns(CASES / "response_short.txt")
    plots.plot_gain_law({"tt": data}, {"tt": (17.8, 0.3, 1.0, 0.0)}, "note", "source", "channel, X extracted")
    legend = figures[0].axes[0].get_legend()
    assert legend.get_title().get_text() == "channel, X extracted"
    assert [text.get_text() for text in legend.get_texts()] == ["tt, span 17.8 dB"]
    assert (tmp_path / "doc" / "gain_law.png").exists()
