import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import gainlaw  # noqa: E402
import lawfit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
POINTS = np.array(gainlaw.CONTROL_POINTS)


def ideal_channel(rt=300e3):
    return gainlaw.Channel(
        control=gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065),
        core=gainlaw.CoreLaw(vs=0.17),
        tail=gainlaw.TailLaw(rt=rt),
        cell=gainlaw.CellLaw(load_current=0.1e-6, span=(1e-9, 1e-5)),
        buffer=gainlaw.BufferLaw(),
    )


def ratio_db(x):
    return 20 * np.log10((1 + x) / (1 - x))


# IDEAL LAWS

def test_core_is_exactly_the_pseudo_exponential():
    x = np.linspace(-0.6, 0.6, 13)
    assert np.array_equal(gainlaw.CoreLaw(vs=1.0).vexp(x), (1 + x) / (1 - x))


def test_control_law_solves_its_equation():
    control = gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065, offset=0.01)
    x = control.x(POINTS)
    assert np.allclose(0.9 * x + 0.065 * np.arctanh(x), POINTS - 0.01, atol=1e-12)
    assert np.all(np.diff(x) > 0)


def test_ideal_span_is_the_ratio_of_the_ends():
    channel = ideal_channel()
    x = channel.control.x(np.array([-0.5, 0.5]))
    gain = channel.gain_db(np.array([-0.5, 0.5]))
    assert gain[1] - gain[0] == pytest.approx(ratio_db(x[1]) - ratio_db(x[0]), abs=1e-9)
    assert gain[1] - gain[0] == pytest.approx(40 / math.log(10) * (np.arctanh(x[1]) - np.arctanh(x[0])), abs=1e-9)


def test_ideal_gain_is_a_ratio_of_currents():
    channel = ideal_channel()
    _, vexp, ie, it = channel.currents(POINTS)
    assert np.allclose(ie, vexp / 300e3, rtol=1e-12)
    assert np.allclose(10 ** (channel.gain_db(POINTS) / 20), it / (2 * 0.1e-6), rtol=1e-12)


def test_twice_rt_costs_six_decibels():
    change = ideal_channel(rt=600e3).gain_db(POINTS) - ideal_channel(rt=300e3).gain_db(POINTS)
    assert np.allclose(change, -20 * math.log10(2), atol=1e-9)
    assert change[0] == pytest.approx(-6.02, abs=0.005)


# SWAPPED CONTROL ENDS

def control_run(swapped):
    control = np.linspace(-0.6, 0.6, 61)
    law = gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065)
    x = law.ideal_x(control)
    ip, ix = 0.5e-6 * (1 + x), 0.5e-6 * (1 - x)
    return (control, ix, ip) if swapped else (control, ip, ix)


def test_swapped_control_ends_flip_the_slope():
    channel = ideal_channel()
    right = replace(channel, control=gainlaw.ControlLaw.from_run(*control_run(swapped=False)))
    wrong = replace(channel, control=gainlaw.ControlLaw.from_run(*control_run(swapped=True)))
    slope_right = np.polyfit(POINTS, right.gain_db(POINTS), 1)[0]
    slope_wrong = np.polyfit(POINTS, wrong.gain_db(POINTS), 1)[0]
    assert slope_right > 10
    assert slope_wrong == pytest.approx(-slope_right, rel=1e-6)
    with pytest.raises(lawfit.LawError, match="falls"):
        lawfit.fit_law(POINTS, wrong.gain_db(POINTS))


# WORST DIFFERENCE

def test_worst_difference_either_order():
    model = [1.0, 5.0, 9.0, 13.0, 17.0]
    channel = [1.1, 4.7, 9.0, 13.2, 17.05]
    assert gainlaw.worst_difference(model, channel) == pytest.approx(0.3)
    assert gainlaw.worst_difference(channel, model) == pytest.approx(0.3)
    assert gainlaw.worst_difference(model[::-1], channel[::-1]) == pytest.approx(0.3)


def test_worst_difference_at_either_end():
    assert gainlaw.worst_difference([0, 0, 0], [-0.9, 0.2, 0.1]) == pytest.approx(0.9)
    assert gainlaw.worst_difference([0, 0, 0], [0.1, 0.2, -0.9]) == pytest.approx(0.9)


def test_worst_difference_refuses_unequal_lengths_and_nan():
    with pytest.raises(gainlaw.ModelError):
        gainlaw.worst_difference([1, 2, 3], [1, 2])
    with pytest.raises(gainlaw.ModelError):
        gainlaw.worst_difference([1, 2, 3], [1, float("nan"), 3])


# FITS RECOVER KNOWN PARAMETERS

def test_tail_fit_recovers_rt_and_offset():
    vexp = np.linspace(0.02, 0.9, 89)
    ie = (vexp - 0.002) / 310e3
    tail = gainlaw.TailLaw.from_run(vexp, ie, 1.01 * ie)
    assert tail.rt == pytest.approx(310e3, rel=1e-9)
    assert tail.offset == pytest.approx(0.002, abs=1e-12)
    assert tail.it(0.5) / tail.ie(0.5) == pytest.approx(1.01)


def test_cell_refit_recovers_load_current_and_copy_slope():
    ie = 50e-9 * 80 ** np.linspace(0, 1, 41)
    nominal = gainlaw.CellLaw.from_run(ie, ie / (2 * 0.1e-6), np.full_like(ie, 2.5))
    sample = nominal.refit(ie, ie / (2 * 0.11e-6) / (1 + 2e3 * ie), np.full_like(ie, 2.5))
    assert sample.load_current == pytest.approx(0.11e-6, rel=1e-6)
    assert sample.copy_slope == pytest.approx(2e3, rel=1e-4)


def test_core_fit_recovers_vs_zero_and_offset():
    x = np.linspace(-0.7, 0.7, 71)
    vexp = 0.17 * (1 + x - 0.02) / (1 - x + 0.02) + 0.004
    core = gainlaw.CoreLaw.from_run(x, np.array([0.9, 1.0, 1.1]), np.vstack([vexp] * 3))
    assert core.vs == pytest.approx(0.17, rel=1e-6)
    assert core.zero == pytest.approx(0.02, abs=1e-7)
    assert core.offset == pytest.approx(0.004, abs=1e-7)
    assert core.vexp(np.array([0.3])) == pytest.approx(0.17 * 1.28 / 0.72 + 0.004, rel=1e-6)


def test_line_reader_inverts_the_diode():
    current = np.linspace(10e-9, 5e-6, 500)
    voltage = 2.9 - 0.035 * np.log(current / 1e-9)
    read = gainlaw.read_line(current, voltage, 2.9 - 0.035 * np.log(1.7e-6 / 1e-9), "PSRC")
    assert read == pytest.approx(1.7e-6, rel=1e-3)


def test_noise_integrates_the_band():
    frequency = np.logspace(3, 6, 61)
    flat = np.full_like(frequency, 10e-9)
    channel = replace(ideal_channel(), noise={
        "frequency": frequency, "cell_input": flat, "cell_gain": np.full_like(frequency, 4.0),
        "buffer_output": np.zeros_like(frequency), "buffer_gain": np.ones_like(frequency)})
    assert channel.input_noise_uvrms() == pytest.approx(10e-3 * math.sqrt(1e6 - 1e3), rel=1e-9)


def test_control_outside_the_block_run_fails():
    with pytest.raises(gainlaw.ModelError, match="range"):
        ideal_channel().gain_db(np.array([0.7]))


# BLOCK RESULTS

def test_missing_block_result_fails(tmp_path):
    with pytest.raises(gainlaw.ModelError, match="vi_ctrl.txt"):
        gainlaw.law_from_folder("control", tmp_path)


def test_garbled_block_result_fails():
    with pytest.raises(gainlaw.ModelError, match=r"block_garbled.txt:3: not a number"):
        gainlaw.read_vectors(CASES / "block_garbled.txt", 1)


def test_short_row_fails():
    with pytest.raises(gainlaw.ModelError, match=r"block_short_row.txt:2: expected 4 columns, got 3"):
        gainlaw.read_vectors(CASES / "block_short_row.txt", 2)


def test_empty_block_result_fails(tmp_path):
    path = tmp_path / "out_buf.txt"
    path.write_text("")
    with pytest.raises(gainlaw.ModelError, match="0 points"):
        gainlaw.law_from_folder("buffer", tmp_path)


def test_scales_must_agree(tmp_path):
    (tmp_path / "vi_ctrl.txt").write_text(
        "-0.1 4e-7 -0.1 6e-7 -0.1 0.8\n0.0 5e-7 0.05 5e-7 0.0 0.8\n0.1 6e-7 0.1 4e-7 0.1 0.8\n")
    with pytest.raises(gainlaw.ModelError, match="one scale"):
        gainlaw.law_from_folder("control", tmp_path)
