"""Tests of the overload, long power-down and supply-ramp figures on synthetic runs"""

import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools")
POST = os.path.join(TOOLS, "records_post.py")

PERIOD = 25e-9
TEDGE = 5e-9
VDD = 1.8
COLUMNS = ["time", "v(bit)", "v(word2)", "v(word1)", "v(word0)", "v(ready)", "v(pd)", "v(sense)",
           "v(xdut.vint)", "v(xdut.sum)", "i(vmeter)", "i(vdd)", "i(vrep)", "v(ibias)"]

# overload windows: 0 uA to 8, 50 uA to 20, 120 uA to 28, 50 uA to 40
OVERLOAD_WORDS = ([0] * 8 + [1, 2, 3, 4, 3, 4, 4, 3, 4, 3, 4, 4] + [7] * 8
                  + [6, 5, 4, 3, 4, 4, 3, 4, 3, 4, 4, 3])
SETTLED = [4, 3, 4, 4, 3, 4, 4, 3, 4, 4, 3, 4]
LATE = [0, 1, 2, 4, 3, 4, 4, 3, 4, 4, 3, 4]


def first_edge(release):
    return TEDGE + (int((release - TEDGE) / PERIOD) + 1) * PERIOD


def window_end(release, window):
    return first_edge(release) + (8 * window + 1) * PERIOD


def write_timing(folder, passed_edge, stop, delay=4e-9):
    """Write channel_timing.txt with CKR rising delay after every edge from passed_edge on."""
    with open(os.path.join(folder, "channel_timing.txt"), "w") as handle:
        handle.write("time v(xdut.q) v(xdut.xclk.ckr) v(xdut.sum) v(bit)\n")
        for index in range(int(stop / 0.5e-9) + 1):
            time = index * 0.5e-9
            phase = (time - passed_edge - delay) % PERIOD
            ckr = VDD if time >= passed_edge + delay and phase < PERIOD / 2 else 0.0
            handle.write(f"{time:.9e} 0 {ckr:.9e} 0.85 0\n")


def write_run(folder, stretches, stop, hold=None, dips=(), plan_release=None):
    """Write plan.txt and channel.txt.

    stretches are (release, words) pairs, each word shown from just after its window's end
    edge. plan_release, if given, is the first release that plan.txt gives in place of the
    first stretch's. hold maps an interval to (VINT mean, VINT peak to peak, SUM peak to peak) with a
    square ripple of 1 ns period, and dips are (start, stop, level) of SENSE.
    """
    rows = []
    for index in range(int(stop / 1e-9) + 1):
        time = index * 1e-9
        word = 0
        for release, words in stretches:
            for window, value in enumerate(words, start=1):
                if window_end(release, window) + 0.1e-9 < time <= window_end(release, window) + 8 * PERIOD + 0.1e-9:
                    word = value
        vint, sum_level = 0.9, 0.85
        for (start, end), (mean, vint_pp, sum_pp) in (hold or {}).items():
            if start <= time <= end:
                sign = 1 if index % 2 else -1
                vint, sum_level = mean + sign * vint_pp / 2, 0.85 + sign * sum_pp / 2
        sense = 0.6
        for start, end, level in dips:
            if start <= time <= end:
                sense = level
        rows.append([time, 0.0, VDD * (word >> 2 & 1), VDD * (word >> 1 & 1), VDD * (word & 1), VDD, 0.0,
                     sense, vint, sum_level, 50e-6, -500e-6, -1e-12, 0.62])
    with open(os.path.join(folder, "channel.txt"), "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    releases = [release for release, _ in stretches] + [stop + 1e-6]
    if plan_release is not None:
        releases[0] = plan_release
    with open(os.path.join(folder, "plan.txt"), "w") as handle:
        handle.write(f"plan_period = {PERIOD:e}\nplan_tedge = {TEDGE:e}\nplan_release_cold = {releases[0]:e}\n"
                     f"plan_release_warm = {releases[1]:e}\nplan_vdd = {VDD:e}\n")


def run_post(folder, bench):
    result = subprocess.run([sys.executable, POST, bench, "--dir", str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name.strip()] = float(value)
    return result, figures


RELEASE = TEDGE + 4.2 * PERIOD


@pytest.fixture(scope="module")
def overload_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("overload")
    # the holds reach a little past the windows that the figures read
    low = (window_end(RELEASE, 4) - 2e-9, window_end(RELEASE, 8) + 2e-9)
    high = (window_end(RELEASE, 24) - 2e-9, window_end(RELEASE, 28) + 2e-9)
    write_run(folder, [(RELEASE, OVERLOAD_WORDS)], window_end(RELEASE, 40) + 2 * PERIOD,
              hold={low: (0.3, 0.02, 0.04), high: (1.5, 0.006, 0.008)},
              dips=[(window_end(RELEASE, 6), window_end(RELEASE, 6) + 10e-9, 0.45),
                    (window_end(RELEASE, 30), window_end(RELEASE, 30) + 10e-9, 0.55)])
    return run_post(folder, "overload")


def test_overload_recovery_known_answer(overload_run):
    # From 0 uA the third word after the step (window 11) is the first within 1 LSB of the
    # settled 3.625 for good: 24 cycles after window 8 ends, less the 0.75 cycle to the step.
    # From 120 uA it is the third word too (window 31).
    result, figures = overload_run
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["recovery_from_low_ns"] == pytest.approx(581.25, abs=0.5)
    assert figures["recovery_from_high_ns"] == pytest.approx(581.25, abs=0.5)


def test_overload_holds_known_answer(overload_run):
    _, figures = overload_run
    assert figures["vint_ripple_low_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["sum_ripple_low_mv"] == pytest.approx(40.0, abs=0.1)
    assert figures["vint_at_low_limit_v"] == pytest.approx(0.3, abs=2e-3)
    assert figures["vint_ripple_high_mv"] == pytest.approx(6.0, abs=0.1)
    assert figures["vint_at_high_limit_v"] == pytest.approx(1.5, abs=2e-3)


def test_overload_sense_minimum_of_each_half(overload_run):
    _, figures = overload_run
    assert figures["sense_min_low_v"] == pytest.approx(0.45)
    assert figures["sense_min_high_v"] == pytest.approx(0.55)


def test_overload_stuck_word_fails(tmp_path):
    # a channel that never leaves 7 after the overload is not converting
    words = OVERLOAD_WORDS[:28] + [7] * 12
    write_run(tmp_path, [(RELEASE, words)], window_end(RELEASE, 40) + 2 * PERIOD)
    result, figures = run_post(tmp_path, "overload")
    assert result.returncode != 0
    assert "not converting" in result.stdout
    assert "recovery_from_high_ns" not in figures


@pytest.mark.parametrize("first, second, burst, after", [(SETTLED, LATE, 245.0, 845.0),
                                                          (LATE, SETTLED, 845.0, 245.0)])
def test_long_powerdown_wake_in_both_orders(tmp_path, first, second, burst, after):
    warm = TEDGE + 904.2 * PERIOD
    write_run(tmp_path, [(RELEASE, first), (warm, second)], window_end(warm, 12) + 2 * PERIOD,
              dips=[(warm + 100e-9, warm + 110e-9, 0.5)])
    result, figures = run_post(tmp_path, "long_powerdown")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["wake_burst_ns"] == pytest.approx(burst, abs=0.5)
    assert figures["wake_after_long_pd_ns"] == pytest.approx(after, abs=0.5)
    assert figures["sense_min_after_long_pd_v"] == pytest.approx(0.5)
    assert figures["sense_min_burst_v"] == pytest.approx(0.6)


def test_missing_run_fails(tmp_path):
    result, figures = run_post(tmp_path, "overload")
    assert result.returncode != 0
    assert "missing" in result.stdout
    assert not figures


# supply ramp: one release, 24 windows at 50 uA (ideal word 3.6); the first four read high,
# and the settled windows 13 to 24 hold a stray 2, 1.75 LSB below their mean of 3.75
RAMP_RELEASE = TEDGE + 44.2 * PERIOD
RAMP_WORDS = [2, 6, 6, 5, 4, 3, 4, 4, 3, 4, 4, 3] + [4, 4, 3, 4, 4, 2, 4, 4, 4, 4, 4, 4]


def test_ramp_release_known_answer(tmp_path):
    write_run(tmp_path, [(RAMP_RELEASE, RAMP_WORDS)], window_end(RAMP_RELEASE, 24) + 2 * PERIOD)
    write_timing(tmp_path, first_edge(RAMP_RELEASE), window_end(RAMP_RELEASE, 24) + 2 * PERIOD)
    result, figures = run_post(tmp_path, "ramp_release")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["passed_edge_ns"] == pytest.approx(first_edge(RAMP_RELEASE) * 1e9, abs=0.01)
    assert figures["release_ns"] == pytest.approx(RAMP_RELEASE * 1e9, abs=0.01)
    assert figures["settled_mean_word"] == pytest.approx(3.75)
    assert figures["settled_low_word"] == pytest.approx(2.0)
    assert figures["settled_high_word"] == pytest.approx(4.75)
    # the fourth word, 5, is the last above the band: the fifth window ends 1050 ns after
    # the first edge, 1045 ns after the release
    assert figures["transient_end_ns"] == pytest.approx(1045.0, abs=0.5)
    assert figures["wake_ns"] == pytest.approx(1045.0, abs=0.5)


def test_ramp_release_stray_in_the_wake_windows(tmp_path):
    # a 2 in window 8 is inside the settled band but 1.75 LSB below the mean
    words = RAMP_WORDS[:7] + [2] + RAMP_WORDS[8:]
    write_run(tmp_path, [(RAMP_RELEASE, words)], window_end(RAMP_RELEASE, 24) + 2 * PERIOD)
    write_timing(tmp_path, first_edge(RAMP_RELEASE), window_end(RAMP_RELEASE, 24) + 2 * PERIOD)
    result, figures = run_post(tmp_path, "ramp_release")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["transient_end_ns"] == pytest.approx(1045.0, abs=0.5)
    assert figures["wake_ns"] == pytest.approx(1845.0, abs=0.5)


def test_ramp_release_short_run_fails(tmp_path):
    write_run(tmp_path, [(RAMP_RELEASE, RAMP_WORDS[:20])], window_end(RAMP_RELEASE, 20) + 2 * PERIOD)
    write_timing(tmp_path, first_edge(RAMP_RELEASE), window_end(RAMP_RELEASE, 20) + 2 * PERIOD)
    result, figures = run_post(tmp_path, "ramp_release")
    assert result.returncode != 0
    assert "ends before window 24" in result.stdout
    assert not figures


# PD falling 5 ns before the edge at 1105 ns, which the gate passes; the wake-up is counted
# from the release, 20 ns sooner than for the release at 1110 ns
RAMP_EARLY = TEDGE + 43.8 * PERIOD


def test_ramp_release_before_an_edge(tmp_path):
    stop = window_end(RAMP_EARLY, 24) + 2 * PERIOD
    write_run(tmp_path, [(RAMP_EARLY, RAMP_WORDS)], stop)
    write_timing(tmp_path, first_edge(RAMP_EARLY), stop)
    result, figures = run_post(tmp_path, "ramp_release")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["passed_edge_ns"] == pytest.approx(1105.0, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(1030.0, abs=0.5)


def test_ramp_release_edge_missed_by_the_gate(tmp_path):
    # PD falls 1 ns before the edge at 1105 ns, too late for the gate, which passes the edge
    # at 1130 ns; the words follow that edge, and read from the edge at 1105 ns they would
    # be each the word of the window before
    release = TEDGE + 43.96 * PERIOD
    words_after = TEDGE + 44.2 * PERIOD
    stop = window_end(words_after, 24) + 2 * PERIOD
    write_run(tmp_path, [(words_after, RAMP_WORDS)], stop, plan_release=release)
    write_timing(tmp_path, first_edge(words_after), stop)
    result, figures = run_post(tmp_path, "ramp_release")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["passed_edge_ns"] == pytest.approx(1130.0, abs=0.01)
    assert figures["settled_mean_word"] == pytest.approx(3.75)
    # the fifth window ends 1050 ns after the edge at 1130 ns, 1051 ns after the release
    assert figures["wake_ns"] == pytest.approx(1051.0, abs=0.5)


def test_ramp_release_gate_passing_no_edge_fails(tmp_path):
    stop = window_end(RAMP_RELEASE, 24) + 2 * PERIOD
    write_run(tmp_path, [(RAMP_RELEASE, RAMP_WORDS)], stop)
    write_timing(tmp_path, first_edge(RAMP_RELEASE) + 2 * PERIOD, stop)
    result, figures = run_post(tmp_path, "ramp_release")
    assert result.returncode != 0
    assert not figures


def test_ramp_release_without_timing_fails(tmp_path):
    stop = window_end(RAMP_RELEASE, 24) + 2 * PERIOD
    write_run(tmp_path, [(RAMP_RELEASE, RAMP_WORDS)], stop)
    result, figures = run_post(tmp_path, "ramp_release")
    assert result.returncode != 0
    assert not figures
