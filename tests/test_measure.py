"""Tests of the laisense measurement code"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import laisense_measure as measure  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# density correction

def test_corrected_density_known_answer():
    # IDAC on for 29 of 64 cycles, VINT - SUM up by 0.1 V on 8 pF: 0.8 pC more, or 0.005 of 64 pulses
    density = measure.corrected_density(29 / 64, 64, 0.1, 8e-12, 25e-9)
    assert density == pytest.approx(29 / 64 + 0.005, abs=1e-9)


def test_corrected_density_sign_follows_vint():
    up = measure.corrected_density(0.5, 64, 0.05, 8e-12, 25e-9)
    down = measure.corrected_density(0.5, 64, -0.05, 8e-12, 25e-9)
    assert up > 0.5 > down
    assert up - 0.5 == pytest.approx(0.5 - down)


def test_corrected_density_rejects_nonsense():
    with pytest.raises(measure.MeasureError):
        measure.corrected_density(1.1, 64, 0.0, 8e-12, 25e-9)
    with pytest.raises(measure.MeasureError):
        measure.corrected_density(0.2, 64, 0.0, 0.0, 25e-9)


def test_transfer_error_known_answer():
    # 50 uA should give 0.45; 0.46 is 1% of full scale high
    assert measure.transfer_error_pct(0.46, 50e-6) == pytest.approx(1.0)
    assert measure.transfer_error_pct(0.44, 50e-6) == pytest.approx(-1.0)


# words

def test_ideal_word_and_saturation():
    assert measure.ideal_word(50e-6) == pytest.approx(3.6)
    assert measure.ideal_word(90e-6) == pytest.approx(6.8)
    assert measure.ideal_word(120e-6) == 7


def test_word_error_known_answer():
    words = [3, 4, 4, 3, 4, 4, 3, 4]
    assert measure.word_error_lsb(words, 50e-6) == pytest.approx(3.625 - 3.6)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst_abs([1.0, -2.0]) == -2.0
    assert measure.worst_abs([-2.0, 1.0]) == -2.0
    assert measure.worst_abs([2.0, -1.0]) == 2.0
    assert measure.worst_abs([-1.0, 2.0]) == 2.0


# wake-up

ENDS = [250e-9 + 200e-9 * k for k in range(14)]


def test_wake_known_answer():
    words = [0, 1, 2, 3, 4, 3, 4, 4, 3, 4, 4, 3, 4, 4]
    assert measure.wake_time(words, ENDS, 0.0, 3.6, 3.6) == pytest.approx(850e-9)


def test_wake_clean_first_word():
    words = [4, 3, 4, 4, 3, 4, 4, 3, 4, 4, 3, 4, 4, 3]
    assert measure.wake_time(words, ENDS, 0.0, 3.6, 3.6) == pytest.approx(250e-9)


def test_wake_counts_from_release():
    words = [0, 0, 4, 3, 4, 4, 3, 4, 4, 3, 4, 4, 3, 4]
    assert measure.wake_time(words, [end + 1e-6 for end in ENDS], 1e-6, 3.6, 3.6) == pytest.approx(650e-9)


def test_wake_late_outlier_moves_the_answer():
    words = [4, 3, 4, 4, 3, 4, 0, 3, 4, 4, 3, 4, 4, 3]
    assert measure.wake_time(words, ENDS, 0.0, 3.6, 3.6) == pytest.approx(ENDS[7])


def test_wake_word_exactly_one_lsb_off_is_settled():
    # against a settled mean of 3.0 a word of 2 is exactly 1 LSB off and counts, a 1 does not
    words = [0, 1, 2, 4, 3, 2, 3, 4, 3, 3, 4, 2, 3, 3]
    assert measure.wake_time(words, ENDS, 0.0, 3.0, 3.0) == pytest.approx(ENDS[2])


def test_wake_pinned_sequence_fails():
    with pytest.raises(measure.MeasureError, match="not converting"):
        measure.wake_time([7] * 14, ENDS, 0.0, 7.0, 3.6)
    with pytest.raises(measure.MeasureError, match="not converting"):
        measure.wake_time([0] * 14, ENDS, 0.0, 0.0, 3.6)


def test_wake_unsettled_end_fails():
    with pytest.raises(measure.MeasureError):
        measure.wake_time([4] * 13 + [6], ENDS, 0.0, 3.6, 3.6)


# the band of settled words

def test_settled_band_within_one_lsb():
    assert measure.settled_band([5, 5, 6, 4, 5, 5]) == pytest.approx((4.0, 6.0))


@pytest.mark.parametrize("settled", [[5] * 10 + [4, 7], [7, 4] + [5] * 10])
def test_settled_band_widens_to_strays_in_both_orders(settled):
    low, high = measure.settled_band(settled)
    assert low == pytest.approx(4.0)
    assert high == pytest.approx(7.0)


def test_settled_band_needs_words():
    with pytest.raises(measure.MeasureError):
        measure.settled_band([])


def test_wake_in_band_reads_the_transient_end():
    # a stray 4 against a mean of 5.17 is 1.17 LSB low: the band passes it, 1 LSB does not
    words = [5, 7, 7, 7, 6, 4, 6, 5, 5, 5, 5, 5]
    ends = ENDS[:12]
    assert measure.wake_time(words, ends, 0.0, 5.17, 5.0, band=(4.0, 6.17)) == pytest.approx(ENDS[4])
    assert measure.wake_time(words, ends, 0.0, 5.17, 5.0) == pytest.approx(ENDS[6])


# sampling

def test_average_of_a_ramp():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert measure.average(times, values, 0.5, 2.5) == pytest.approx(1.5)


def test_interpolate_outside_fails():
    with pytest.raises(measure.MeasureError):
        measure.interpolate([0.0, 1.0], [0.0, 1.0], 2.0)


def test_logic_level_refuses_midrail():
    assert measure.logic_level(1.7, 1.8) == 1
    assert measure.logic_level(0.1, 1.8) == 0
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.9, 1.8)


def test_window_edges():
    # window 1 ends on edge 10 after release: 9 periods after the first edge
    assert measure.window_end(100e-9, 25e-9, 1) == pytest.approx(325e-9)
    edges = measure.window_sample_edges(100e-9, 25e-9, 1)
    assert len(edges) == 8
    assert edges[0] == pytest.approx(150e-9)
    assert edges[-1] == pytest.approx(325e-9)


def test_first_edge_after():
    assert measure.first_edge_after(5e-9, 25e-9, 110e-9) == pytest.approx(130e-9)
    assert measure.first_edge_after(5e-9, 25e-9, 130e-9) == pytest.approx(155e-9)


# input files

def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["time", "v(bit)"])


def test_garbled_wrdata_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), ["time", "v(bit)"])


def test_truncated_wrdata_fails():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_wrdata(os.path.join(CASES, "truncated_wrdata.txt"), ["time", "v(bit)"])


def test_wrdata_without_column_fails():
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(os.path.join(CASES, "truncated_wrdata.txt"), ["time", "v(ready)"])


def test_plan_without_value_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("plan_period = 2.5e-08\n")
    with pytest.raises(measure.MeasureError, match="plan_tedge"):
        measure.read_plan(str(path), ["plan_period", "plan_tedge"])


def test_garbled_plan_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("plan_period = twenty-five\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_plan(str(path), ["plan_period"])


def test_diverged_wrdata_fails(tmp_path):
    path = tmp_path / "diverged.txt"
    path.write_text("time v(bit)\n0.0 0.0\n1.0e-9 nan\n2.0e-9 1.8\n")
    with pytest.raises(measure.MeasureError, match="NaN"):
        measure.read_wrdata(str(path), ["time", "v(bit)"])
    path.write_text("time v(bit)\n0.0 0.0\n1.0e-9 inf\n2.0e-9 1.8\n")
    with pytest.raises(measure.MeasureError, match="infinite"):
        measure.read_wrdata(str(path), ["time", "v(bit)"])


# loop timing

def edge_wave(edges, high_from, low_from=None):
    """A 0 to 1.8 V wave with 10 ps edges: high from each instant of high_from, low from low_from."""
    times, values = [0.0], [0.0]
    changes = sorted([(t, 1.8) for t in high_from] + [(t, 0.0) for t in (low_from or [])])
    for instant, level in changes:
        times += [instant, instant + 10e-12]
        values += [values[-1], level]
    times.append(edges[-1] + 100e-9)
    values.append(values[-1])
    return times, values


def test_crossing_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossing(times, values, 0.5, 0.0, 3.0) == pytest.approx(0.5)
    assert measure.crossing(times, values, 0.5, 0.0, 3.0, rising=False) == pytest.approx(1.5)
    assert measure.crossing(times, values, 0.5, 1.0, 3.0, rising=True) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError, match="no crossing"):
        measure.crossing(times, values, 2.0, 0.0, 3.0)


@pytest.mark.parametrize("delays, worst", [((0.7e-9, 1.5e-9), 0.3e-9), ((1.5e-9, 0.7e-9), 0.3e-9)])
def test_retime_margin_takes_the_least_in_both_orders(delays, worst):
    # the latch settles at each delay after two edges, the clock rises 1.8 ns after every edge
    edges = [100e-9, 125e-9, 150e-9]
    q_times, q = edge_wave(edges, [edges[0] + delays[0]], [edges[1] + delays[1]])
    clock_times, clock = edge_wave(edges, [e + 1.8e-9 for e in edges], [e + 14e-9 for e in edges])
    # put both on one axis, as ngspice writes them
    times = sorted(set(q_times) | set(clock_times))
    q_on = [measure.interpolate(q_times, q, t) for t in times]
    clock_on = [measure.interpolate(clock_times, clock, t) for t in times]
    margin = measure.retime_margin(times, q_on, clock_on, edges, 25e-9, 0.5e-9, 1.8)
    assert margin == pytest.approx(1.8e-9 - max(delays), abs=20e-12)
    assert margin == pytest.approx(worst, abs=20e-12)


def test_retime_margin_without_changes_fails():
    edges = [100e-9, 125e-9]
    times, clock = edge_wave(edges, [e + 1.8e-9 for e in edges], [e + 14e-9 for e in edges])
    with pytest.raises(measure.MeasureError, match="never changed"):
        measure.retime_margin(times, [0.0] * len(times), clock, edges, 25e-9, 0.5e-9, 1.8)


def test_late_decisions_known_answer():
    # BIT follows the latch except in the second cycle, where it keeps the old zero
    ends = [125e-9, 150e-9, 175e-9]
    times = [100e-9, 126e-9, 126.01e-9, 151e-9, 151.01e-9, 180e-9]
    q = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8]
    bit = [0.0, 0.0, 0.0, 0.0, 1.8, 1.8]
    assert measure.late_decisions(times, q, bit, ends, 0.5e-9, 1.8) == 1
    assert measure.late_decisions(times, q, q, ends, 0.5e-9, 1.8) == 0


@pytest.mark.parametrize("bumps", [(0.02, 0.05), (0.05, 0.02)])
def test_largest_step_in_both_orders(bumps):
    starts = [0.0, 25e-9]
    times = [0.0, 5e-9, 10e-9, 25e-9, 30e-9, 35e-9, 50e-9]
    values = [0.85, 0.85 + bumps[0], 0.85, 0.85, 0.85 + bumps[1], 0.85, 0.85]
    assert measure.largest_step(times, values, starts, 25e-9) == pytest.approx(0.05)
