import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import spread  # noqa: E402


def test_known_draw_at_least():
    mean, sigma, worst, misses, edge = spread.summarise([13.0, 15.0, 17.0], ("min", 14.0))
    assert mean == pytest.approx(15.0)
    assert sigma == pytest.approx(2.0)
    assert worst == 13.0
    assert misses == 1
    assert edge == pytest.approx(9.0)


def test_known_draw_at_most():
    mean, sigma, worst, misses, edge = spread.summarise([0.2, 0.4, 1.2, 0.6], ("max", 1.0))
    assert mean == pytest.approx(0.6)
    assert sigma == pytest.approx(math.sqrt(0.56 / 3))
    assert worst == 1.2
    assert misses == 1
    assert edge == pytest.approx(0.6 + 3 * math.sqrt(0.56 / 3))


@pytest.mark.parametrize("values", [[0.3, 0.9], [0.9, 0.3]])
def test_worst_error_in_either_order(values):
    assert spread.summarise(values, ("max", 1.0))[2] == 0.9


@pytest.mark.parametrize("values", [[14.2, 15.8], [15.8, 14.2]])
def test_worst_span_in_either_order(values):
    assert spread.summarise(values, ("min", 14.0))[2] == 14.2


def test_one_sample_is_refused():
    with pytest.raises(spread.SpreadError):
        spread.summarise([15.0], ("min", 14.0))


def test_limits_come_from_the_lock_copy():
    limits = spread.read_limits(ROOT / "signoff" / "lithe_gain.toml")
    assert limits["gain_span"] == ("min", 14.0)
    assert limits["law_error"] == ("max", 1.0)
    assert limits["gain_span_low_power"] == ("min", 14.0)


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text("[[spec]\nname = \n")
    with pytest.raises(ValueError):
        spread.read_limits(config)


def test_drawn_cells_are_read_from_the_configuration():
    assert spread.drawn_cells("signoff/lithe_gain.toml") == ["pexp_core", "vi_tail"]


def test_channel_label_names_the_extracted_blocks():
    assert spread.channel_label(["pexp_core", "vi_tail"]) == "channel, pexp_core and vi_tail extracted"
    assert spread.channel_label(["pexp_core"]) == "channel, pexp_core extracted"
    assert spread.channel_label([]) == "channel, schematic"
