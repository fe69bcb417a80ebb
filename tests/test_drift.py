import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import drift  # noqa: E402

LOG = "agreement_db = 0.0124\nmodel_span_db = 17.8312\nmodel_error_db = 0.3189\n"
RECORD = {"control_points": [-0.5, 0.0, 0.5], "model_db": [-0.9, 8.1, 16.9], "channel_db": [-0.89, 8.09, 16.91]}


def write_point(run, record=RECORD, log=LOG, temperature=27):
    folder = run / "spec" / "model" / f"tt_temp_{temperature}"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(record if isinstance(record, str) else json.dumps(record))
    (folder / "command.log").write_text(log)
    return run


# CHANGE OVER TEMPERATURE

@pytest.mark.parametrize("rows", [[[1.0, 5.0], [3.0, 2.0], [2.0, 4.0]], [[2.0, 4.0], [3.0, 2.0], [1.0, 5.0]]])
def test_change_over_range_in_either_order(rows):
    assert drift.change_over_range(rows) == pytest.approx([2.0, 3.0])


def test_change_over_range_is_not_the_ends():
    assert drift.change_over_range([[0.0], [1.5], [0.5]]) == pytest.approx([1.5])


# RUN RESULTS

def test_point_reads(tmp_path):
    controls, model, channel, figures = drift.read_point(write_point(tmp_path), 27)
    assert controls == pytest.approx([-0.5, 0.0, 0.5])
    assert model == pytest.approx([-0.9, 8.1, 16.9])
    assert channel == pytest.approx([-0.89, 8.09, 16.91])
    assert figures == {"agreement_db": 0.0124, "model_span_db": 17.8312, "model_error_db": 0.3189}


@pytest.mark.parametrize("record, log, words", [
    ('{"control_points": [-0.5, 0.0', LOG, "no result at 27 C"),
    ({**RECORD, "channel_db": None}, LOG, "no channel run"),
    ([1, 2, 3], LOG, "no channel run"),
    ({**RECORD, "model_db": [-0.9, "8.1x", 16.9]}, LOG, "garbled curve"),
    ({**RECORD, "channel_db": [-0.89, 8.09]}, LOG, "curves of"),
    ({**RECORD, "model_db": [-0.9, float("nan"), 16.9]}, LOG, "not a finite number"),
    (RECORD, LOG.replace("0.0124", "0.01x"), "command.log: not a number"),
    (RECORD, LOG.replace("agreement_db", "agreement"), "command.log has no agreement_db"),
])
def test_garbled_point_fails(tmp_path, record, log, words):
    run = write_point(tmp_path, record, log)
    with pytest.raises(drift.DriftError, match=words):
        drift.read_point(run, 27)


def test_missing_point_fails(tmp_path):
    with pytest.raises(drift.DriftError, match="no result at -40 C"):
        drift.read_point(write_point(tmp_path), -40)


def test_verdicts_read(tmp_path):
    report = {"verdict": "PASS", "checks": {"spec": {"items": [
        {"name": "model_agreement", "status": "pass", "text": "0.0124 dB (at most 0.4)"}]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    assert drift.verdicts(tmp_path) == ("PASS", [("model_agreement", "pass", "0.0124 dB (at most 0.4)")])
    (tmp_path / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(drift.DriftError, match="cannot read signoff's verdicts"):
        drift.verdicts(tmp_path)


def test_plot_names_model_and_channel(tmp_path, monkeypatch):
    labels = []
    import matplotlib.axes
    original = matplotlib.axes.Axes.plot

    def plot(self, *args, **kwargs):
        labels.append(kwargs.get("label"))
        return original(self, *args, **kwargs)

    monkeypatch.setattr(matplotlib.axes.Axes, "plot", plot)
    gains = np.array([[0.0, 8.0], [1.0, 9.0]])
    drift.plot([-40, 85], [-0.5, 0.5], gains, gains + 0.01, tmp_path / "drift.png")
    assert labels == ["model, -0.50 V", "model, +0.50 V",
                      "channel, pexp_core and vi_tail extracted, -0.50 V",
                      "channel, pexp_core and vi_tail extracted, +0.50 V"]
    assert (tmp_path / "drift.png").stat().st_size > 0
