"""Tests of the envelope record"""

import cmath
import math
import os
import random
import shutil
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
sys.path.insert(0, TOOLS)

import envelope  # noqa: E402

RATE = envelope.WORD_RATE_HZ
IDEAL = {"gain": 1.0, "leakage_a": 0.0, "ifloor_a": 5e-6, "idac_a": 100e-6, "pulse_charge_c": 0.0,
         "cint_f": 8e-12, "period_s": 25e-9}


def tone(size, frequency_hz, amplitude, offset=0.0):
    return [offset + amplitude * math.sin(2 * math.pi * frequency_hz * index / RATE + 0.3) for index in range(size)]


def white(size, sigma, seed):
    generator = random.Random(seed)
    return [generator.gauss(0.0, sigma) for _ in range(size)]


def test_fft_matches_direct_transform():
    values = [complex(math.cos(index * 0.7), index % 3) for index in range(16)]
    direct = [sum(values[n] * cmath.exp(-2j * math.pi * k * n / 16) for n in range(16)) for k in range(16)]
    assert envelope.fft(values) == pytest.approx(direct, abs=1e-9)


def test_fft_refuses_odd_length():
    with pytest.raises(envelope.EnvelopeError):
        envelope.fft([0.0] * 12)


def test_white_floor_under_a_sine():
    # 0.1 LSB rms over 0 to 2.5 MHz puts 0.764 of its 0.01 LSB^2 in the band
    size = 4096
    ideal = tone(size, 1.0e6, 3.0, offset=3.5)
    words = [value + noise for value, noise in zip(ideal, white(size, 0.1, seed=7))]
    expected = 10 * math.log10(0.01 * (1.92e6 - 10e3) / 2.5e6 / envelope.FULL_SCALE_POWER)
    assert envelope.floor_dbfs(words, ideal) == pytest.approx(expected, abs=1.0)
    assert expected == pytest.approx(-30.2, abs=0.1)


def test_doubled_floor_reads_3_db_higher():
    size = 4096
    ideal = [3.5] * size
    quiet = [value + noise for value, noise in zip(ideal, white(size, 0.1, seed=7))]
    loud = [value + noise for value, noise in zip(ideal, white(size, 0.1 * math.sqrt(2), seed=7))]
    step = envelope.floor_dbfs(loud, ideal) - envelope.floor_dbfs(quiet, ideal)
    assert step == pytest.approx(3.01, abs=0.05)


def test_tone_power_in_and_out_of_band():
    size = 4096
    signal = tone(size, 1.0e6, 1.0)
    assert envelope.band_power(signal, RATE, 10e3, 1.92e6) == pytest.approx(0.5, rel=0.02)
    assert envelope.band_power(signal, RATE, 1.5e6, 2.4e6) < 1e-6
    high = tone(size, 2.3e6, 1.0)
    assert envelope.band_power(high, RATE, 10e3, 1.92e6) < 1e-6
    assert envelope.band_power(high, RATE, 1.92e6, 2.5e6) == pytest.approx(0.5, rel=0.02)


def test_swapped_band_edges_fail():
    signal = tone(1024, 1.0e6, 1.0)
    with pytest.raises(envelope.EnvelopeError):
        envelope.band_power(signal, RATE, 1.92e6, 10e3)
    with pytest.raises(envelope.EnvelopeError):
        envelope.band_power(signal, RATE, 10e3, 3.0e6)


def test_error_sign():
    # A word that tracks its ideal has no floor, and one that mirrors it has the whole sine
    size = 1024
    ideal = tone(size, 1.0e6, 3.0, offset=3.5)
    exact = [value + 1e-3 * noise for value, noise in zip(ideal, white(size, 1.0, seed=3))]
    mirrored = [7.0 - value for value in ideal]
    assert envelope.floor_dbfs(exact, ideal) < -60
    assert envelope.floor_dbfs(mirrored, ideal) > 0


def test_ideal_word_window():
    # One sample at full scale (105 uA) on edge 12 falls in the windows ending on edges 13 to 20
    currents = [5e-6] * 24
    currents[12] = 105e-6
    ideal = envelope.ideal_words(currents, [12, 13, 20, 21], IDEAL)
    assert ideal == pytest.approx([0.0, 1.0, 1.0, 0.0], abs=1e-12)
    assert envelope.ideal_words([55e-6] * 8, [8], IDEAL) == pytest.approx([4.0])


def test_ideal_word_outside_samples_fails():
    with pytest.raises(envelope.EnvelopeError):
        envelope.ideal_words([55e-6] * 8, [9], IDEAL)
    with pytest.raises(envelope.EnvelopeError):
        envelope.ideal_words([55e-6] * 8, [7], IDEAL)


def test_bounds_allow_saturation_only():
    envelope.check_bounds([8, 16], [7, 3], [7.6, 3.9])
    with pytest.raises(envelope.EnvelopeError):
        envelope.check_bounds([8, 16], [7, 3], [7.6, 4.5])
    with pytest.raises(envelope.EnvelopeError):
        envelope.check_bounds([8], [5], [3.8])


def test_envelope_is_seeded_and_spans_the_range():
    first = envelope.make_envelope(5, 2000)
    assert first == envelope.make_envelope(5, 2000)
    assert first != envelope.make_envelope(6, 2000)
    assert min(first) == pytest.approx(envelope.LOW_A)
    assert max(first) == pytest.approx(envelope.HIGH_A)

    # Smoothed, the level moves by far less than the range in one cycle
    assert max(abs(b - a) for a, b in zip(first, first[1:])) < 0.3 * (envelope.HIGH_A - envelope.LOW_A)


def test_word_record(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("43 2\n51 3\n59 7\n")
    assert envelope.read_words(str(path)) == ([43, 51, 59], [2, 3, 7])


@pytest.mark.parametrize("text", ["43 2\n51 x\n", "43 2\n51\n", "43 2\n51 8\n", "43 2\n52 3\n", "", "43 2 1\n"])
def test_garbled_word_record_fails(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(envelope.EnvelopeError):
        envelope.read_words(str(path))


def test_missing_word_record_fails(tmp_path):
    with pytest.raises(envelope.EnvelopeError):
        envelope.read_words(str(tmp_path / "none.txt"))


def test_short_run(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    parameters = os.path.join(CASES, "envelope_nominal_parameters.txt")
    assert envelope.main(["--parameters", parameters, "--run", str(tmp_path), "--words", "1024"]) == 0
    edges, words = envelope.read_words(str(tmp_path / "words.txt"))
    assert len(words) == 1024
    assert 0 < sum(words) / len(words) < 7


def test_short_envelope_fails(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    parameters = os.path.join(CASES, "envelope_nominal_parameters.txt")
    samples = tmp_path / "envelope.txt"
    envelope.write_envelope(str(samples), [50e-6] * 100)
    with pytest.raises(envelope.EnvelopeError):
        envelope.simulate(str(tmp_path), parameters, str(samples), 64)


@pytest.mark.parametrize("case", ["envelope_garbled_parameters.txt", "none.txt"])
def test_bad_parameters_fail(tmp_path, case):
    parameters = os.path.join(CASES, case)
    assert envelope.main(["--parameters", parameters, "--run", str(tmp_path), "--words", "64"]) == 1
