import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import modelspread  # noqa: E402

CASES = ROOT / "tests" / "cases"


# SUMMARY OF A DRAW

@pytest.mark.parametrize("values", [[15.2, 14.1, 16.0, 13.9], [13.9, 16.0, 14.1, 15.2]])
def test_smallest_span_in_either_order(values):
    mean, sigma, edge, worst, misses = modelspread.summary(np.array(values), 14.0, "min")
    assert worst == 13.9
    assert misses == 1
    assert mean == pytest.approx(14.8)
    assert sigma == pytest.approx(np.sqrt((0.16 + 0.49 + 1.44 + 0.81) / 3))
    assert edge == pytest.approx(14.8 - 3 * sigma)


@pytest.mark.parametrize("values", [[0.3, 1.2, 0.5, 0.6], [0.6, 0.5, 1.2, 0.3]])
def test_largest_error_in_either_order(values):
    mean, sigma, edge, worst, misses = modelspread.summary(np.array(values), 1.0, "max")
    assert worst == 1.2
    assert misses == 1
    assert mean == pytest.approx(0.65)
    assert edge == pytest.approx(0.65 + 3 * sigma)


def test_a_value_on_the_limit_is_no_miss():
    assert modelspread.summary(np.array([14.0, 15.0]), 14.0, "min")[4] == 0
    assert modelspread.summary(np.array([1.0, 0.5]), 1.0, "max")[4] == 0


# THE CHANNEL'S MISMATCH RECORD

def test_record_reads():
    rows, label = modelspread.channel_spread(CASES / "mismatch_record.md")
    assert rows[("gain_span", "ff_hot")] == (100, 15.408, 0.300, 14.767)
    assert rows[("law_error", "ss_cold")] == (100, 0.525, 0.062, 0.728)
    assert rows[("law_error", "ff_cold_3v0")] == (100, 0.515, 0.074, 0.784)
    assert ("gain_span_low_power", "ff_hot") not in rows
    assert label == "channel, pexp_core and vi_tail extracted"


def test_schematic_record_is_named_so(tmp_path):
    text = (CASES / "mismatch_record.md").read_text()
    start = text.index("Netlist: ")
    end = text.index(". Figures")
    record = tmp_path / "mismatch.md"
    record.write_text(text[:start] + "Netlist: every block from its schematic" + text[end:])
    assert modelspread.channel_spread(record)[1] == "channel, schematic"


@pytest.mark.parametrize("old, new, words", [
    ("| law_error | ss_cold | at most 1 | 100 | 0.525 |", "| law_error | ss_cold | at most 1 | 100 | 0.5x5 |",
     "no law_error row at ss_cold"),
    ("| gain_span | ff_hot |", "| gain_span | ff_hot_ |", "no gain_span row at ff_hot"),
    ("Netlist: pexp_core and vi_tail from their extracted layouts", "Netlist: unknown", "no netlist named"),
])
def test_garbled_record_fails(tmp_path, old, new, words):
    text = (CASES / "mismatch_record.md").read_text()
    assert old in text
    record = tmp_path / "mismatch.md"
    record.write_text(text.replace(old, new))
    with pytest.raises(modelspread.SpreadError, match=words):
        modelspread.channel_spread(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(modelspread.SpreadError, match="cannot read"):
        modelspread.channel_spread(tmp_path / "mismatch.md")


# RUN FOLDERS

def test_too_few_samples_fail(tmp_path):
    (tmp_path / "spec" / "model" / "ss_hot_sample_1").mkdir(parents=True)
    with pytest.raises(modelspread.SpreadError, match="1 mismatch samples at ss_hot"):
        modelspread.sample_folders(tmp_path, "ss_hot")


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": ')
    with pytest.raises(modelspread.SpreadError, match="cannot read"):
        modelspread.verdicts(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    assert modelspread.verdicts(tmp_path) == "PASS"


# PLOT

def test_plot_names_model_and_channel(tmp_path, monkeypatch):
    labels = []
    import matplotlib.axes
    for method in ("hist", "axvline"):
        original = getattr(matplotlib.axes.Axes, method)

        def wrapped(self, *args, original=original, **kwargs):
            labels.append(kwargs.get("label"))
            return original(self, *args, **kwargs)

        monkeypatch.setattr(matplotlib.axes.Axes, method, wrapped)
    import matplotlib.pyplot
    figures = []
    monkeypatch.setattr(matplotlib.pyplot, "close", figures.append)
    generator = np.random.default_rng(1)
    results = {corner: (15 + generator.normal(size=200), 0.3 + 0.01 * generator.normal(size=200),
                        np.column_stack([15 + generator.normal(size=5), 0.3 + 0.01 * generator.normal(size=5)]))
               for corner in modelspread.CORNERS}
    channel = modelspread.channel_spread(CASES / "mismatch_record.md")
    modelspread.plot(results, channel, tmp_path / "model_spread.png")
    assert labels[:5] == ["model, 200 draws", "model, 5 block samples",
                          "channel, pexp_core and vi_tail extracted, mean of 100",
                          "channel, pexp_core and vi_tail extracted, 3 sigma", "limit"]
    assert not any("transistor" in str(label) for label in labels)
    assert [axis.get_xlabel() for axis in figures[0].axes] == ["gain span (dB)", "gain span (dB)",
                                                               "law error (dB)", "law error (dB)"]
