"""Tests of the channel figures on synthetic runs with known answers"""

import math
import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools")
POST = os.path.join(TOOLS, "channel_post.py")

PERIOD = 25e-9
TEDGE = 5e-9
VDD = 1.8
RELEASE_COLD = TEDGE + 4.2 * PERIOD
RELEASE_WARM = TEDGE + 303.2 * PERIOD
STOP = TEDGE + 353 * PERIOD + 20e-9
PD_AGAIN = TEDGE + 262 * PERIOD + 35e-9
STEP_90 = TEDGE + 102.75 * PERIOD
STEP_10 = TEDGE + 182.75 * PERIOD
STEP_50 = TEDGE + 262.75 * PERIOD
LEAD = 0.5e-9
RETIME = 2e-9
DECIDE = 0.6e-9
RETIME_CLOCK = 1.8e-9
CINT = 7.3e-12
TIMING_STEP = 0.1e-9
COLUMNS = ["time", "v(bit)", "v(word2)", "v(word1)", "v(word0)", "v(ready)", "v(pd)", "v(sense)",
           "v(xdut.vint)", "v(xdut.sum)", "i(vmeter)", "i(vdd)", "i(vrep)", "v(ibias)"]
TIMING_COLUMNS = ["time", "v(xdut.q)", "v(xdut.xclk.ckr)", "v(xdut.sum)", "v(bit)"]

# the 50 uA segment of the cold stretch, between the instants at which it is sampled
SEGMENT_START = TEDGE + 5 * PERIOD + 34 * PERIOD - PERIOD - LEAD
SEGMENT_STOP = TEDGE + 5 * PERIOD + 97 * PERIOD - LEAD


def spread(ones, windows=8):
    """Window words that add up to a number of ones, high words first."""
    base, extra = divmod(ones, windows)
    return [base + (1 if k < extra else 0) for k in range(windows)]


def stretch_words(wake_words, segments):
    """Words of windows 1 onwards: the wake-up words, then each gap and segment."""
    words = list(wake_words)
    for gap, segment in segments:
        words += gap + segment
    return words


def cold_words(ones_50=29, ones_90=54, ones_10=3, wake=(0, 1, 2, 4)):
    return stretch_words(list(wake), [([], spread(ones_50)), ([7, 7], spread(ones_90)), ([0, 0], spread(ones_10))])


WARM_WORDS = [4, 3, 4, 4, 3, 4]


def bits_for(words):
    """A bitstream whose windows hold these words (7 may hold 7 or 8 ones)."""
    bits = []
    for word in words:
        bits += [1] * word + [0] * (8 - word)
    return bits


def segment_fraction(time):
    return min(1.0, max(0.0, (time - SEGMENT_START) / (SEGMENT_STOP - SEGMENT_START)))


def write_run(folder, vint_step=0.0, sawtooth=False, cold=None, warm=None, idd=(400e-6, 400e-6, 400e-6),
              ready_drop=None, sense_dip=None, late_cycle=None, sum_steps=(0.04,)):
    """Write plan.txt, channel.txt and channel_timing.txt for an ideal channel run.

    vint_step raises VINT - SUM by that much across the 50 uA segment of the cold stretch.
    sawtooth adds a sawtooth to VINT - SUM that drops just after the retiming delay and
    grows from 0.1 to 0.3 V across that segment. idd gives the supply current in the
    50, 90 and 10 uA segments. ready_drop is an instant around which READY is low for
    50 ns, and sense_dip an instant at which SENSE dips to 0.55 V for 10 ns. late_cycle
    is the index of a cycle after the cold release (counted from the first edge after it)
    whose decision settles after the retiming clock, so that BIT keeps the last one.
    sum_steps are the sizes of SUM's bumps after each BIT change, taken in turn.
    """
    cold = cold_words() if cold is None else cold
    warm = WARM_WORDS if warm is None else warm
    releases = []
    for release, words in ((RELEASE_COLD, cold), (RELEASE_WARM, warm)):
        first_edge = TEDGE + (int((release - TEDGE) / PERIOD) + 1) * PERIOD
        releases.append((release, first_edge, words, bits_for(words)))

    def stretch(time):
        if time < RELEASE_COLD or PD_AGAIN <= time < RELEASE_WARM:
            return None
        return releases[1] if time >= RELEASE_WARM else releases[0]

    def decision(time, delay):
        """The decision of the cycle in progress, seen delay after each edge."""
        current = stretch(time)
        if current is None:
            return 0, None
        _, first_edge, _, bits = current
        # the sample on edge n (edge 1 is the first after release) is held from just after
        # edge n - 1 to just after edge n, and uses bit n - 3 after the two sync edges
        edge = int((time - first_edge - delay) // PERIOD) + 2
        bit = bits[edge - 3] if 0 <= edge - 3 < len(bits) else 0
        return bit, (edge - 2, first_edge)

    def state(time):
        current = stretch(time)
        if current is None:
            return 0, 0, 0
        _, first_edge, words, _ = current
        bit, _ = decision(time, RETIME)

        # window w ends on edge 8 w + 2, and its word appears just after that edge
        done = int((time - first_edge - 0.1e-9) // PERIOD) + 1
        finished = (done - 2) // 8 if done >= 10 else 0
        word = words[finished - 1] if 1 <= finished <= len(words) else 0
        return bit, word, 1 if finished >= 4 else 0

    def segment_current(time):
        if STEP_90 < time < STEP_10:
            return 90e-6, idd[1]
        if STEP_10 < time < STEP_50:
            return 10e-6, idd[2]
        return 50e-6, idd[0]

    def held_charge(time):
        value = 0.9 + vint_step * segment_fraction(time)
        if sawtooth:
            phase = ((time - TEDGE - RETIME) % PERIOD) / PERIOD
            value += (0.1 + 0.2 * segment_fraction(time)) * phase
        return value

    rows = []
    steps = int(STOP / 1e-9)
    for index in range(steps + 1):
        time = index * 1e-9
        # evaluate the state a hair after the grid point, so that rounding of the grid
        # never moves an edge by a whole step
        bit, word, ready = state(time + 1e-13)
        if ready_drop is not None and abs(time - ready_drop) < 25e-9:
            ready = 0
        sense = 0.55 if sense_dip is not None and abs(time - sense_dip) < 5e-9 else 0.6
        iin, supply = segment_current(time)
        rows.append([time, VDD * bit, VDD * (word >> 2 & 1), VDD * (word >> 1 & 1), VDD * (word & 1),
                     VDD * ready, 0.0, sense, 0.85 + held_charge(time), 0.85, iin, -(iin + supply),
                     -CINT * 1.0 / STOP, 0.62])
    write_table(os.path.join(folder, "channel.txt"), COLUMNS, rows)

    # comparator latch, retiming clock, SUM and BIT on a fine grid
    late_first_edge = releases[0][1]
    timing = []
    last_bit, bump_until, bump_size, bump_count = 0, -1.0, 0.0, 0
    for index in range(int(STOP / TIMING_STEP) + 1):
        time = index * TIMING_STEP
        instant = time + 1e-13
        q, cycle = decision(instant, DECIDE)
        bit, _ = decision(instant, RETIME)
        if late_cycle is not None:
            late_start = late_first_edge + (late_cycle - 1) * PERIOD
            if late_start <= instant < late_start + PERIOD + RETIME:
                # the latch settles 0.4 ns after the retiming clock, so BIT keeps the old decision
                if instant < late_start + RETIME_CLOCK + 0.4e-9:
                    q, _ = decision(late_start - 1e-12, DECIDE)
                if instant >= late_start + RETIME:
                    bit, _ = decision(late_start - 1e-12, RETIME)
        clock_phase = ((instant - TEDGE - RETIME_CLOCK) % PERIOD)
        clock = 1 if stretch(instant) is not None and clock_phase < PERIOD / 2 else 0
        if bit != last_bit:
            bump_size = sum_steps[bump_count % len(sum_steps)]
            bump_count += 1
            bump_until = time + 5e-9
        last_bit = bit
        sum_level = 0.85 + (bump_size if time < bump_until else 0.0)
        timing.append([time, VDD * q, VDD * clock, sum_level, VDD * bit])
    write_table(os.path.join(folder, "channel_timing.txt"), TIMING_COLUMNS, timing)

    with open(os.path.join(folder, "plan.txt"), "w") as handle:
        handle.write(f"plan_period = {PERIOD:e}\nplan_tedge = {TEDGE:e}\n"
                     f"plan_release_cold = {RELEASE_COLD:e}\nplan_release_warm = {RELEASE_WARM:e}\n"
                     f"plan_vdd = {VDD:e}\n")


def write_table(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(folder):
    result = subprocess.run([sys.executable, POST, "--dir", str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    return result, figures


def run_with(folder, **options):
    write_run(folder, **options)
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    write_run(folder)
    return run_post(folder)


def test_ideal_run_passes(ideal_run):
    result, _ = ideal_run
    assert result.returncode == 0, result.stdout + result.stderr


def test_transfer_error_known_answer(ideal_run):
    # 29/64 at 50 uA is +0.3125 %FS, 54/64 at 90 uA is -0.625 %FS, 3/64 at 10 uA is -0.3125 %FS
    _, figures = ideal_run
    assert figures["transfer_error_pct"] == pytest.approx(0.625, abs=1e-3)


def test_word_error_known_answer(ideal_run):
    # mean words 3.625, 6.75 and 0.375 against 3.6, 6.8 and 0.4
    _, figures = ideal_run
    assert figures["word_error_lsb"] == pytest.approx(0.05, abs=1e-6)


def test_word_error_worst_in_the_other_order(tmp_path):
    # 31 ones at 50 uA read 3.875 against 3.6, now the worst ahead of 90 uA's -0.05
    figures = run_with(tmp_path, cold=cold_words(ones_50=31))
    assert figures["word_error_lsb"] == pytest.approx(0.275, abs=1e-6)


def test_wake_known_answer(ideal_run):
    # cold: window 3 reads 2, so window 4 (edge 34 after release, 845 ns) is the first that
    # stays; warm: the first window is already within 1 LSB of the cold 50 uA mean (245 ns);
    # the figure is the worse of the two
    _, figures = ideal_run
    assert figures["wake_cold_ns"] == pytest.approx(845.0, abs=0.5)
    assert figures["wake_warm_ns"] == pytest.approx(245.0, abs=0.5)
    assert figures["wake_ns"] == pytest.approx(845.0, abs=0.5)


def test_wake_worst_in_the_other_order(tmp_path):
    # a clean cold release and a warm one whose third window is off: warm is the worse
    figures = run_with(tmp_path, cold=cold_words(wake=(4, 3, 4, 4)), warm=[4, 3, 2, 4, 3, 4])
    assert figures["wake_cold_ns"] == pytest.approx(245.0, abs=0.5)
    assert figures["wake_warm_ns"] == pytest.approx(845.0, abs=0.5)
    assert figures["wake_ns"] == pytest.approx(845.0, abs=0.5)


def test_wake_counts_words_within_one_lsb(tmp_path):
    # against the mean of 3.625 a 3 is within 1 LSB and a 0 is not, so the second window
    # (edge 18 after release, 445 ns) is the first that stays
    figures = run_with(tmp_path, cold=cold_words(wake=(0, 3, 3, 4)))
    assert figures["wake_cold_ns"] == pytest.approx(445.0, abs=0.5)


def test_cint_and_supply(ideal_run):
    _, figures = ideal_run
    assert figures["cint_pf"] == pytest.approx(7.3, rel=1e-3)
    assert figures["idd_active_ua"] == pytest.approx(400.0, rel=1e-3)


@pytest.mark.parametrize("idd, worst", [((410e-6, 430e-6, 420e-6), 430.0), ((430e-6, 410e-6, 420e-6), 430.0),
                                        ((410e-6, 420e-6, 430e-6), 430.0)])
def test_supply_current_takes_the_worst_segment(tmp_path, idd, worst):
    figures = run_with(tmp_path, idd=idd)
    assert figures["idd_active_ua"] == pytest.approx(worst, rel=1e-3)


def test_reported_levels_known_answer(tmp_path):
    # SENSE dips to 0.55 V 300 ns after the cold release; its level in the 50 uA segment stays 0.6 V
    figures = run_with(tmp_path, sense_dip=RELEASE_COLD + 300e-9)
    assert figures["sense_wake_min_v"] == pytest.approx(0.55, abs=1e-4)
    assert figures["sense_level_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["ibias_pin_v"] == pytest.approx(0.62, abs=1e-4)


def test_ready_low_in_a_segment_fails(tmp_path):
    write_run(tmp_path, ready_drop=(STEP_90 + STEP_10) / 2)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "READY is low" in result.stdout
    assert "transfer_error_pct" not in figures


def test_charge_on_cint_corrects_the_density(tmp_path):
    # VINT - SUM rising by 0.1 V over the 50 uA segment on 7.3 pF adds 0.73 pC, 0.0045625 of
    # 64 pulses, so that segment reads +0.76875 %FS and becomes the worst
    figures = run_with(tmp_path, vint_step=0.1)
    assert figures["transfer_error_pct"] == pytest.approx(0.76875, abs=1e-3)


def test_sawtooth_pins_the_sampling_phase(tmp_path):
    # The sawtooth drops just after the retiming delay. Sampled 0.5 ns before an edge it
    # stands at 0.9 of its height, which grows by 0.2 V over the 50 uA segment: 0.18 V on
    # 7.3 pF adds 0.0082125 to 29/64, +1.13375 %FS. Sampling after the drop would see almost
    # none of it, and sampling the two ends at different phases would see 0.1 V or more.
    figures = run_with(tmp_path, sawtooth=True)
    assert figures["transfer_error_pct"] == pytest.approx(1.13375, abs=5e-3)


def test_loop_timing_known_answer(ideal_run):
    # the latch settles 0.6 ns after each edge and the retiming clock rises 1.8 ns after it;
    # SUM bumps by 40 mV after each change of BIT
    _, figures = ideal_run
    assert figures["late_decisions"] == 0
    assert figures["retime_margin_ns"] == pytest.approx(1.2, abs=0.11)
    assert figures["sum_step_mv"] == pytest.approx(40.0, abs=0.5)


def test_late_decision_is_counted(tmp_path):
    # the decision taken on edge 42 after the cold release (bit 40 of the stream, the first
    # one of window 6) settles 0.4 ns after the retiming clock, and BIT keeps the old zero
    figures = run_with(tmp_path, late_cycle=42)
    assert figures["late_decisions"] == 1
    assert figures["retime_margin_ns"] == pytest.approx(-0.4, abs=0.11)


@pytest.mark.parametrize("steps", [(0.02, 0.04), (0.04, 0.02)])
def test_sum_step_takes_the_largest_in_both_orders(tmp_path, steps):
    figures = run_with(tmp_path, sum_steps=steps)
    assert figures["sum_step_mv"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("name, figure", [("channel.txt", "transfer_error_pct"),
                                          ("channel_timing.txt", "late_decisions")])
def test_missing_data_fails(tmp_path, name, figure):
    write_run(tmp_path)
    os.remove(tmp_path / name)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stdout
    assert figure not in figures


def test_garbled_data_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "channel.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stdout
    assert "word_error_lsb" not in figures


def test_diverged_data_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "channel.txt"
    lines = path.read_text().splitlines()
    fields = lines[700].split()
    fields[7] = "nan"
    lines[700] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "NaN" in result.stdout
    assert "word_error_lsb" not in figures


def test_decimator_disagreeing_with_bit_fails(tmp_path):
    # a word that does not match the ones of its window means the logic or its bridge is broken
    write_run(tmp_path)
    path = tmp_path / "channel.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    bit = header.index("v(bit)")
    # hold BIT high over window 5, the first of the 50 uA segment, whose word stays 4
    start_ns = int((TEDGE + 5 * PERIOD + 34 * PERIOD - PERIOD) * 1e9)
    for index in range(start_ns + 1, start_ns + 8 * 25):
        fields = lines[index + 1].split()
        fields[bit] = f"{VDD:.9e}"
        lines[index + 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "WORD is" in result.stdout


def test_synthetic_grid_is_sane():
    # the generator's segment fraction runs from 0 to 1 across the 50 uA segment
    assert segment_fraction(SEGMENT_START) == 0.0
    assert math.isclose(segment_fraction(SEGMENT_STOP), 1.0)
