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


# KNOWN POINTS OF EACH LAW

def test_control_law_at_known_points():
    # x = 0.5: 0.9·0.5 + 0.065·artanh(0.5) + 0.01, with artanh(0.5) = ln(3)/2
    # x = -0.25: -0.9·0.25 - 0.065·artanh(0.25) + 0.01, with artanh(0.25) = ln(5/3)/2
    control = gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065, offset=0.01)
    x = control.x(np.array([0.4957048994, -0.2316018328]))
    assert x == pytest.approx([0.5, -0.25], abs=1e-9)


def control_with_departure():
    control = np.linspace(-0.6, 0.6, 61)
    x = gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065, offset=0.01).ideal_x(control) + 0.02 * control ** 2
    total = 1e-6 * (1 + 0.1 * control)
    return control, x, total * (1 + x) / 2, total * (1 - x) / 2


def test_control_run_keeps_its_departure_and_current_sum():
    control, x, ip, ix = control_with_departure()
    law = gainlaw.ControlLaw.from_run(control, ip, ix)
    assert law.x(control) == pytest.approx(x, abs=1e-9)
    assert law.current_sum == pytest.approx(1e-6, rel=1e-9)
    assert law.scale(np.array([-0.5, 0.0, 0.5])) == pytest.approx([0.95, 1.0, 1.05], rel=1e-9)
    assert gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065).scale(np.array([0.3])) == pytest.approx([1.0])


def test_control_refit_takes_the_run_parameters_and_keeps_the_departure():
    control = np.linspace(-0.6, 0.6, 61)
    nominal = gainlaw.ControlLaw.from_run(*control_run(swapped=False))
    x = gainlaw.ControlLaw(n_rd_ib=1.1, two_n_ut=0.07, offset=-0.02).ideal_x(control)
    sample = nominal.refit(control, 0.6e-6 * (1 + x), 0.6e-6 * (1 - x))
    assert sample.parameters() == pytest.approx({"n_rd_ib": 1.1, "two_n_ut": 0.07, "offset": -0.02}, abs=1e-9)
    assert sample.current_sum == pytest.approx(1.2e-6, rel=1e-9)
    assert sample.departure is nominal.departure


def test_core_law_at_known_points():
    core = gainlaw.CoreLaw(vs=0.2, zero=0.05, offset=0.01)
    # 0.2·(1 + 0.3 - 0.05)/(1 - 0.3 + 0.05) + 0.01 and 0.2·(1 - 0.2 - 0.05)/(1 + 0.2 + 0.05) + 0.01
    assert core.vexp(np.array([0.3, -0.2])) == pytest.approx([0.3433333333, 0.13], rel=1e-9)
    assert core.parameters() == {"vs": 0.2, "zero": 0.05, "offset": 0.01}


def core_run(vs=0.2, zero=0.05, offset=0.01, tilt=0.02):
    x = np.linspace(-0.7, 0.7, 29)
    scales = np.array(gainlaw.CORE_SCALES)
    ideal = vs * (1 + x - zero) / (1 - x + zero) + offset
    vexp = np.vstack([ideal * (1 + 0.1 * (scale - 1) + tilt * x) for scale in scales])
    return x, scales, vexp


def test_core_departure_follows_x_and_the_current_scale():
    x, scales, vexp = core_run()
    core = gainlaw.CoreLaw.from_run(x, scales, vexp)
    for row, scale in enumerate(scales):
        assert core.vexp(x, scale) == pytest.approx(vexp[row], rel=1e-9)
    assert core.vexp(x, 1.05) == pytest.approx((vexp[1] + vexp[2]) / 2, rel=1e-9)
    assert core.vexp(x[20], 0.9) == pytest.approx(vexp[0][20], rel=1e-9)


def test_core_law_is_fitted_at_the_nominal_current():
    core = gainlaw.CoreLaw.from_run(*core_run(tilt=0.0))
    assert core.parameters() == pytest.approx({"vs": 0.2, "zero": 0.05, "offset": 0.01}, rel=1e-6)


def test_core_refit_divides_out_the_nominal_departure():
    nominal = gainlaw.CoreLaw(vs=0.2, zero=0.05, offset=0.01, departure=lambda points: 0.02 * points[:, 0])
    x, scales, vexp = core_run(vs=0.22, zero=0.03, offset=0.012)
    sample = nominal.refit(x, scales, vexp)
    assert sample.parameters() == pytest.approx({"vs": 0.22, "zero": 0.03, "offset": 0.012}, rel=1e-6)
    assert sample.departure is nominal.departure


def test_core_that_falls_with_x_fails():
    x, scales, vexp = core_run()
    with pytest.raises(gainlaw.ModelError, match="pexp_core: .*(does not rise|does not fit)"):
        gainlaw.CoreLaw.from_run(x, scales, vexp[:, ::-1])


def test_tail_law_at_known_points():
    # (0.305 - 0.005)/300k and (0.155 - 0.005)/300k, the copy 1.02 of IE scaled by 0.5
    tail = gainlaw.TailLaw(rt=300e3, offset=0.005, copy=lambda vexp: np.full(np.shape(vexp), 1.02),
                           copy_scale=0.5)
    assert tail.ie(np.array([0.305, 0.155])) == pytest.approx([1e-6, 0.5e-6], rel=1e-12)
    assert tail.it(np.array([0.305])) == pytest.approx([0.51e-6], rel=1e-12)


def tail_run(rt=310e3, offset=0.002, copy=1.0):
    vexp = np.linspace(0.02, 0.9, 45)
    ie = (vexp - offset) / rt * (1 + 0.03 * vexp ** 2)
    return vexp, ie, copy * ie * (1.01 - 0.02 * vexp)


def test_tail_run_keeps_its_departure_and_copy():
    vexp, ie, it = tail_run()
    tail = gainlaw.TailLaw.from_run(vexp, ie, it)
    assert tail.ie(vexp) == pytest.approx(ie, rel=1e-9)
    assert tail.it(vexp) == pytest.approx(it, rel=1e-9)


def test_tail_refit_takes_rt_offset_and_copy_scale():
    nominal = gainlaw.TailLaw(rt=310e3, offset=0.002, departure=lambda vexp: 0.03 * vexp ** 2,
                              copy=lambda vexp: 1.01 - 0.02 * vexp)
    sample = nominal.refit(*tail_run(rt=330e3, offset=0.004, copy=0.97))
    assert sample.rt == pytest.approx(330e3, rel=1e-9)
    assert sample.offset == pytest.approx(0.004, abs=1e-12)
    assert sample.copy_scale == pytest.approx(0.97, rel=1e-9)
    assert sample.parameters() == pytest.approx({"rt": 330e3, "offset": 0.004, "rtrim": 0.0, "copy_scale": 0.97},
                                                rel=1e-9)


# TRIM STRING BELOW RT

def trim_law():
    # Rtrim(t) = (31 - t) units of 4.8k, and 1 % of a unit for each unit bypassed
    codes = np.arange(-32, 32)
    return gainlaw.TrimLaw.from_run(codes.astype(float), 4.8e3 * (31 - codes) + 48 * (codes + 32))


def test_trim_law_at_known_codes():
    trim = trim_law()
    assert trim.rtrim(0) == pytest.approx(148.8e3 + 1.536e3, rel=1e-12)
    assert trim.rtrim(31) == pytest.approx(3.024e3, rel=1e-12)
    assert trim.rtrim(-32) == pytest.approx(302.4e3, rel=1e-12)


def test_tail_law_with_the_string_at_known_points():
    # (0.305 - 0.005)/(150k + 150k) at t = 0, (0.305 - 0.005)/(150k + 3k) at t = +31
    tail = gainlaw.TailLaw(rt=150e3, offset=0.005, rtrim=150e3)
    assert tail.ie(np.array([0.305])) == pytest.approx([1e-6], rel=1e-12)
    assert replace(tail, rtrim=3e3).ie(np.array([0.305])) == pytest.approx([1.960784314e-6], rel=1e-9)


def test_tail_fit_leaves_rt_above_the_string():
    vexp = np.linspace(0.02, 0.9, 45)
    ie = (vexp - 0.002) / 310e3
    tail = gainlaw.TailLaw.from_run(vexp, ie, 1.01 * ie, rtrim=150e3)
    assert tail.rt == pytest.approx(160e3, rel=1e-9)
    assert tail.rtrim == 150e3
    assert tail.ie(vexp) == pytest.approx(ie, rel=1e-9)
    moved = replace(tail, rtrim=3e3)
    assert moved.ie(vexp) == pytest.approx((vexp - 0.002) / 163e3, rel=1e-9)
    assert moved.it(vexp) == pytest.approx(1.01 * (vexp - 0.002) / 163e3, rel=1e-9)


def test_moved_string_keeps_the_tail_departure():
    vexp, ie, it = tail_run(rt=310e3, offset=0.002)
    whole = gainlaw.TailLaw.from_run(vexp, ie, it)
    tail = gainlaw.TailLaw.from_run(vexp, ie, it, rtrim=150e3)
    assert tail.rt == pytest.approx(whole.rt - 150e3, rel=1e-9)
    moved = replace(tail, rtrim=3e3)
    assert moved.ie(vexp) == pytest.approx(ie * whole.rt / (whole.rt - 147e3), rel=1e-9)


def test_tail_refit_leaves_rt_above_the_sample_string():
    nominal = gainlaw.TailLaw(rt=160e3, offset=0.002, rtrim=150e3, departure=lambda vexp: 0.03 * vexp ** 2,
                              copy=lambda vexp: 1.01 - 0.02 * vexp)
    sample = nominal.refit(*tail_run(rt=330e3, offset=0.004), rtrim=152e3)
    assert sample.rt == pytest.approx(178e3, rel=1e-9)
    assert sample.rtrim == 152e3


def test_string_above_the_fitted_total_fails():
    with pytest.raises(gainlaw.ModelError, match="is not below the fitted"):
        gainlaw.TailLaw.from_run(*tail_run(rt=310e3), rtrim=320e3)


def test_top_code_raises_the_gain_by_the_ratio_of_resistances():
    # IE and IT rise as (RT + Rtrim(0))/(RT + Rtrim(31)) = 300k/153k, 5.849 dB
    trim = gainlaw.TrimLaw(np.array([0, 31]), np.array([150e3, 3e3]))
    channel = replace(ideal_channel(), tail=gainlaw.TailLaw(rt=150e3, rtrim=150e3))
    change = channel.at_code(trim, 31).gain_db(POINTS) - channel.gain_db(POINTS)
    assert np.allclose(change, 20 * math.log10(300 / 153), atol=1e-9)
    assert change[0] == pytest.approx(5.849, abs=0.001)
    assert channel.at_code(trim, 0).gain_db(POINTS) == pytest.approx(channel.gain_db(POINTS), abs=1e-12)


def test_code_outside_the_trim_run_fails():
    trim = gainlaw.TrimLaw(np.array([0, 31]), np.array([150e3, 3e3]))
    with pytest.raises(gainlaw.ModelError, match="code 5 is not in the block run"):
        ideal_channel().at_code(trim, 5)


@pytest.mark.parametrize("codes, resistance, words", [
    ([0.0, 1.0, 1.0], [150e3, 145e3, 140e3], "not distinct integers"),
    ([0.0, 0.5, 1.0], [150e3, 145e3, 140e3], "not distinct integers"),
    ([0.0, 1.0, 2.0], [140e3, 145e3, 150e3], "does not fall"),
    ([0.0, 1.0, 2.0], [150e3, 145e3, -1.0], "does not fall"),
])
def test_string_that_is_not_a_trim_fails(codes, resistance, words):
    with pytest.raises(gainlaw.ModelError, match=f"trim_dac: .*{words}"):
        gainlaw.TrimLaw.from_run(np.array(codes), np.array(resistance))


def test_trim_run_in_any_order_reads_the_same():
    trim = trim_law()
    shuffled = np.random.default_rng(3).permutation(trim.codes.size)
    other = gainlaw.TrimLaw.from_run(trim.codes[shuffled].astype(float), trim.resistance[shuffled])
    assert other.rtrim(31) == trim.rtrim(31)
    assert other.rtrim(-32) == trim.rtrim(-32)


def test_cell_law_at_known_points():
    # 1u/(2·0.1u)/(1 + 1e5·2u) and, with IT = IE, 1u/(2·0.1u)/(1 + 1e5·1u)
    cell = gainlaw.CellLaw(load_current=0.1e-6, copy_slope=1e5, span=(1e-9, 1e-5))
    assert cell.gain(np.array([2e-6]), np.array([1e-6])) == pytest.approx([5 / 1.2], rel=1e-12)
    assert cell.gain(np.array([1e-6])) == pytest.approx([5 / 1.1], rel=1e-12)


def test_cell_load_current_is_the_geometric_mean():
    # IL of 0.1u·1.21 and 0.1u/1.21 at the two points
    ie = np.array([1e-7, 1e-6])
    gain = ie / (2 * 0.1e-6) * np.array([1 / 1.21, 1.21])
    cell = gainlaw.CellLaw.from_run(ie, gain, np.array([2.4, 2.3]))
    assert cell.load_current == pytest.approx(0.1e-6, rel=1e-12)
    assert cell.gain(ie) == pytest.approx(gain, rel=1e-12)
    assert cell.output_level(ie) == pytest.approx([2.4, 2.3], rel=1e-12)


def cell_run(load=0.1e-6, slope=0.0):
    ie = 50e-9 * 80 ** np.linspace(0, 1, 41)
    gain = ie / (2 * load) / (1 + slope * ie) * (1 + 0.05 * np.log(ie / 1e-6))
    return ie, gain, 2.0 + 0.01 * np.log(ie / 1e-6)


def test_cell_run_keeps_its_departure_and_level():
    ie, gain, level = cell_run()
    cell = gainlaw.CellLaw.from_run(ie, gain, level)
    assert cell.gain(ie) == pytest.approx(gain, rel=1e-9)
    assert cell.output_level(ie) == pytest.approx(level, rel=1e-12)


def test_cell_refit_divides_out_the_nominal_departure():
    nominal = gainlaw.CellLaw(load_current=0.1e-6, span=(1e-9, 1e-5),
                              departure=lambda log_ie: 0.05 * (log_ie - math.log(1e-6)))
    sample = nominal.refit(*cell_run(load=0.11e-6, slope=2e3))
    assert sample.load_current == pytest.approx(0.11e-6, rel=1e-6)
    assert sample.copy_slope == pytest.approx(2e3, rel=1e-4)
    assert sample.departure is nominal.departure


def test_cell_with_no_gain_fails():
    ie, gain, level = cell_run()
    gain[3] = -gain[3]
    with pytest.raises(gainlaw.ModelError, match="not positive"):
        gainlaw.CellLaw.from_run(ie, gain, level)


def test_buffer_law_at_known_points():
    level, gain = np.array([1.5, 2.0, 2.5]), np.array([0.80, 0.84, 0.86])
    nominal = gainlaw.BufferLaw.from_run(level, gain)
    assert nominal.gain(level) == pytest.approx(gain, rel=1e-12)
    sample = nominal.refit(level, 0.9 * gain)
    assert sample.scale == pytest.approx(0.9, rel=1e-12)
    assert sample.gain(np.array([2.0])) == pytest.approx([0.756], rel=1e-12)
    assert gainlaw.BufferLaw(scale=0.8).gain(np.array([1.0, 2.0])) == pytest.approx([0.8, 0.8])


# THE CHANNEL FROM ITS LAWS

def composed_channel():
    control = gainlaw.ControlLaw(n_rd_ib=0.9, two_n_ut=0.065, offset=0.01,
                                 sum_ratio=lambda value: np.full(np.shape(value), 1.2))
    core = gainlaw.CoreLaw(vs=0.2, zero=0.05, offset=0.01, departure=lambda points: 0.1 * (points[:, 1] - 1))
    tail = gainlaw.TailLaw(rt=500e3, offset=0.01, copy_scale=0.5)
    cell = gainlaw.CellLaw(load_current=0.1e-6, span=(1e-9, 1e-5),
                           level=lambda log_ie: 2.0 + 0.1 * (log_ie - math.log(1e-6)))
    buffer = gainlaw.BufferLaw(gain_at=lambda level: 0.4 * level)
    return gainlaw.Channel(control, core, tail, cell, buffer)


def test_channel_gain_composed_by_hand():
    # x = 0.5 at this control, the core's scale 1.2 adds 2 %
    vexp = (0.2 * 1.45 / 0.55 + 0.01) * 1.02
    ie = (vexp - 0.01) / 500e3
    it = 0.5 * ie
    level = 2.0 + 0.1 * math.log(ie / 1e-6)
    gain = it / (2 * 0.1e-6) * 0.4 * level
    channel = composed_channel()
    point = np.array([0.4957048994])
    x, vexp_model, ie_model, it_model = channel.currents(point)
    assert x == pytest.approx([0.5], abs=1e-9)
    assert vexp_model == pytest.approx([vexp], rel=1e-9)
    assert ie_model == pytest.approx([ie], rel=1e-9)
    assert it_model == pytest.approx([it], rel=1e-9)
    assert channel.gain_db(point) == pytest.approx([20 * math.log10(gain)], abs=1e-6)
    assert channel.gain_db(point) == pytest.approx([6.68891], abs=1e-4)


def noise_channel(inside, outside=1e-6):
    frequency = np.concatenate([[100.0, 500.0], np.logspace(3, 6, 31), [3e6, 1e7]])
    band = (frequency >= 1e3) & (frequency <= 1e6)
    def flat(value):
        return np.where(band, value, outside)
    return replace(ideal_channel(), noise={
        "frequency": frequency, "cell_input": flat(inside[0]), "cell_gain": np.full_like(frequency, 4.0),
        "buffer_output": flat(inside[1]), "buffer_gain": np.full_like(frequency, 0.5)})


def test_noise_composes_the_cell_and_the_buffer():
    # 30 nV/rtHz at the cell's input, 80 nV/rtHz at the buffer's output over a gain of 4·0.5:
    # sqrt(30² + 40²) = 50 nV/rtHz over 1 kHz to 1 MHz
    assert noise_channel((30e-9, 80e-9)).input_noise_uvrms() == pytest.approx(49.97499375, rel=1e-9)
    assert noise_channel((0.0, 80e-9)).input_noise_uvrms() == pytest.approx(0.8 * 49.97499375, rel=1e-9)
    assert noise_channel((30e-9, 0.0)).input_noise_uvrms() == pytest.approx(0.6 * 49.97499375, rel=1e-9)


def test_noise_without_a_result_fails():
    channel = noise_channel((30e-9, 80e-9))
    del channel.noise["buffer_gain"]
    with pytest.raises(gainlaw.ModelError, match="no buffer_gain noise result"):
        channel.input_noise_uvrms()


# GARBLED BLOCK RUNS

def good_folder(folder):
    control, ip, ix = control_run(swapped=False)
    nbias = 0.8 + 0.05 * control
    np.savetxt(folder / "vi_ctrl.txt", np.column_stack([control, ip, control, ix, control, nbias]))
    x, _, vexp = core_run()
    grid = np.tile(x, 3)
    np.savetxt(folder / "pexp_core.txt", np.column_stack([grid, vexp.ravel(), grid, np.full_like(grid, 1.6)]))
    vexp = np.linspace(0.05, 0.9, 18)
    psrc = 2.9 - 0.035 * np.log(vexp / 300e3 / 1e-9)
    ntail = 0.5 + 0.035 * np.log(vexp / 300e3 / 1e-9)
    np.savetxt(folder / "vi_tail.txt", np.column_stack([vexp, psrc, vexp, ntail]))
    current = np.linspace(0.1e-6, 4e-6, 40)
    np.savetxt(folder / "psrc_reader.txt", np.column_stack([current, 2.9 - 0.035 * np.log(current / 1e-9)]))
    np.savetxt(folder / "ntail_reader.txt", np.column_stack([current, 0.5 + 0.035 * np.log(current / 1e-9)]))
    ie, gain, level = cell_run()
    np.savetxt(folder / "gain_cell.txt", np.column_stack([ie, gain, ie, level]))
    level = np.linspace(1.5, 2.5, 11)
    np.savetxt(folder / "out_buf.txt", np.column_stack([level, 0.8 + 0.01 * level]))
    trim = trim_law()
    np.savetxt(folder / "trim_dac.txt", np.column_stack([trim.codes, trim.resistance]))


def test_good_folder_reads(tmp_path):
    good_folder(tmp_path)
    channel = gainlaw.channel_from_folder(tmp_path)
    assert channel.control.x(np.array([0.0])) == pytest.approx([0.0], abs=1e-9)
    assert gainlaw.read_nbias(tmp_path) == pytest.approx(0.8)
    assert channel.tail.rt + channel.tail.rtrim == pytest.approx(300e3, rel=1e-3)
    assert channel.tail.rtrim == pytest.approx(150.336e3, rel=1e-12)


@pytest.mark.parametrize("name, block", [
    ("vi_ctrl.txt", "control"), ("pexp_core.txt", "core"), ("vi_tail.txt", "tail"),
    ("psrc_reader.txt", "tail"), ("ntail_reader.txt", "tail"), ("trim_dac.txt", "tail"), ("gain_cell.txt", "cell"),
    ("out_buf.txt", "buffer")])
@pytest.mark.parametrize("garble, words", [
    ("nan(ind)", "not a number"), ("nan", "not a finite number"), ("-inf", "not a finite number"),
    ("1.0e-6e", "not a number")])
def test_garbled_block_run_fails(tmp_path, name, block, garble, words):
    good_folder(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    fields = lines[2].split()
    fields[-1] = garble
    lines[2] = " ".join(fields)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(gainlaw.ModelError, match=rf"{name}:3: {words}"):
        gainlaw.law_from_folder(block, tmp_path)


@pytest.mark.parametrize("name, block", [("vi_ctrl.txt", "control"), ("gain_cell.txt", "cell"),
                                         ("out_buf.txt", "buffer")])
def test_truncated_block_run_fails(tmp_path, name, block):
    good_folder(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(gainlaw.ModelError, match=rf"{name}:{len(lines)}: expected \d+ columns"):
        gainlaw.law_from_folder(block, tmp_path)


def test_missing_trim_run_fails(tmp_path):
    good_folder(tmp_path)
    (tmp_path / "trim_dac.txt").unlink()
    with pytest.raises(gainlaw.ModelError, match="cannot read .*trim_dac.txt"):
        gainlaw.law_from_folder("tail", tmp_path)
    with pytest.raises(gainlaw.ModelError, match="cannot read .*trim_dac.txt"):
        gainlaw.trim_from_folder(tmp_path)


def test_trim_run_without_code_zero_fails(tmp_path):
    good_folder(tmp_path)
    trim = trim_law()
    kept = trim.codes != 0
    np.savetxt(tmp_path / "trim_dac.txt", np.column_stack([trim.codes[kept], trim.resistance[kept]]))
    with pytest.raises(gainlaw.ModelError, match="code 0 is not in the block run"):
        gainlaw.law_from_folder("tail", tmp_path)


def test_core_sweeps_on_other_grids_fail(tmp_path):
    good_folder(tmp_path)
    x, _, vexp = core_run()
    grid = np.concatenate([x, x, x + 0.001])
    np.savetxt(tmp_path / "pexp_core.txt", np.column_stack([grid, vexp.ravel(), grid, np.full_like(grid, 1.6)]))
    with pytest.raises(gainlaw.ModelError, match="one x grid"):
        gainlaw.law_from_folder("core", tmp_path)
    grid = np.tile(x, 3)[:-1]
    np.savetxt(tmp_path / "pexp_core.txt",
               np.column_stack([grid, vexp.ravel()[:-1], grid, np.full_like(grid, 1.6)]))
    with pytest.raises(gainlaw.ModelError, match="do not make 3 sweeps"):
        gainlaw.law_from_folder("core", tmp_path)


def test_noise_runs_on_other_frequencies_fail(tmp_path):
    frequency = np.logspace(3, 6, 31)
    for name in ("gain_cell_noise.txt", "gain_cell_response.txt", "out_buf_noise.txt", "out_buf_response.txt"):
        np.savetxt(tmp_path / name, np.column_stack([frequency, np.full_like(frequency, 1e-8)]))
    assert set(gainlaw.noise_from_folder(tmp_path)) == {"frequency", "cell_input", "cell_gain",
                                                         "buffer_output", "buffer_gain"}
    np.savetxt(tmp_path / "out_buf_noise.txt", np.column_stack([frequency * 1.01, np.full_like(frequency, 1e-8)]))
    with pytest.raises(gainlaw.ModelError, match="out_buf_noise.txt: its frequencies differ"):
        gainlaw.noise_from_folder(tmp_path)
