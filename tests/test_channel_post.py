"""Tests of the channel figures on synthetic runs with known answers"""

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
CINT = 8e-12
COLUMNS = ["time", "v(bit)", "v(word2)", "v(word1)", "v(word0)", "v(ready)", "v(pd)", "v(sense)",
           "v(xdut.vint)", "v(xdut.sum)", "i(vmeter)", "i(vdd)", "i(vrep)", "v(ibias)"]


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


COLD_WORDS = stretch_words([0, 1, 2, 4], [([], spread(29)), ([7, 7], spread(54)), ([0, 0], spread(3))])
WARM_WORDS = [4, 3, 4, 4, 3, 4]


def bits_for(words):
    """A bitstream whose windows hold these words (7 may hold 7 or 8 ones)."""
    bits = []
    for word in words:
        bits += [1] * word + [0] * (8 - word)
    return bits


def write_run(folder, vint_step=0.0):
    """Write plan.txt and channel.txt for an ideal channel run.

    vint_step raises VINT - SUM by that much across the 50 uA segment of the cold stretch.
    """
    releases = []
    for release, words in ((RELEASE_COLD, COLD_WORDS), (RELEASE_WARM, WARM_WORDS)):
        first_edge = TEDGE + (int((release - TEDGE) / PERIOD) + 1) * PERIOD
        releases.append((release, first_edge, words, bits_for(words)))

    def state(time):
        if time < RELEASE_COLD or PD_AGAIN <= time < RELEASE_WARM:
            return 0, 0, 0
        _, first_edge, words, bits = releases[1] if time >= RELEASE_WARM else releases[0]

        # the sample on edge n (edge 1 is the first after release) is held from just after
        # edge n - 1 to just after edge n, and uses bit n - 3 after the two sync edges
        edge = int((time - first_edge - RETIME) // PERIOD) + 2
        bit = bits[edge - 3] if 0 <= edge - 3 < len(bits) else 0

        # window w ends on edge 8 w + 2, and its word appears just after that edge
        done = int((time - first_edge - 0.1e-9) // PERIOD) + 1
        finished = (done - 2) // 8 if done >= 10 else 0
        word = words[finished - 1] if 1 <= finished <= len(words) else 0
        return bit, word, 1 if finished >= 4 else 0

    segment_start = TEDGE + 5 * PERIOD + 34 * PERIOD - PERIOD - LEAD
    segment_stop = TEDGE + 5 * PERIOD + 97 * PERIOD - LEAD
    rows = []
    steps = int(STOP / 1e-9)
    for index in range(steps + 1):
        time = index * 1e-9
        # evaluate the state a hair after the grid point, so that rounding of the grid
        # never moves an edge by a whole step
        bit, word, ready = state(time + 1e-13)
        iin = 90e-6 if STEP_90 < time < STEP_10 else 10e-6 if STEP_10 < time < STEP_50 else 50e-6
        fraction = min(1.0, max(0.0, (time - segment_start) / (segment_stop - segment_start)))
        rows.append([time, VDD * bit, VDD * (word >> 2 & 1), VDD * (word >> 1 & 1), VDD * (word & 1),
                     VDD * ready, 0.0, 0.6, 0.9 + vint_step * fraction, 0.85, iin, -(iin + 400e-6),
                     -CINT * 1.0 / STOP, 0.62])
    with open(os.path.join(folder, "channel.txt"), "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "plan.txt"), "w") as handle:
        handle.write(f"plan_period = {PERIOD:e}\nplan_tedge = {TEDGE:e}\n"
                     f"plan_release_cold = {RELEASE_COLD:e}\nplan_release_warm = {RELEASE_WARM:e}\n"
                     f"plan_vdd = {VDD:e}\n")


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


def test_wake_known_answer(ideal_run):
    # cold: window 3 reads 2, so window 4 (edge 34 after release, 845 ns) is the first that
    # stays; warm: the first window is already within 1 LSB of the cold 50 uA mean (245 ns);
    # the figure is the worse of the two
    _, figures = ideal_run
    assert figures["wake_cold_ns"] == pytest.approx(845.0, abs=0.5)
    assert figures["wake_warm_ns"] == pytest.approx(245.0, abs=0.5)
    assert figures["wake_ns"] == pytest.approx(845.0, abs=0.5)


def test_cint_and_supply(ideal_run):
    _, figures = ideal_run
    assert figures["cint_pf"] == pytest.approx(8.0, rel=1e-3)
    assert figures["idd_active_ua"] == pytest.approx(400.0, rel=1e-3)


def test_charge_on_cint_corrects_the_density(tmp_path):
    # VINT - SUM rising by 0.1 V over the 50 uA segment on 8 pF adds 0.005 to 29/64,
    # so that segment reads +0.8125 %FS and becomes the worst
    write_run(tmp_path, vint_step=0.1)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stdout
    assert figures["transfer_error_pct"] == pytest.approx(0.8125, abs=1e-3)


def test_missing_data_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "channel.txt")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stdout
    assert "transfer_error_pct" not in figures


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
