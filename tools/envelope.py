"""laisense envelope record"""

import argparse
import cmath
import math
import os
import random
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import laisense_model  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCES = ["model/laisense_envelope.sv", "model/laisense_model.sv", "rtl/laisense_decimator.sv"]
DEFAULT_PARAMETERS = "tests/cases/envelope_nominal_parameters.txt"

CLOCK_HZ = 40e6
CYCLES_PER_WORD = 8
WORD_RATE_HZ = CLOCK_HZ / CYCLES_PER_WORD
CHIP_RATE_HZ = 3.84e6
ROLL_OFF = 0.22
PULSE_CHIPS = 4
LOW_A = 10e-6
HIGH_A = 90e-6
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 1.92e6
WORD_MAX = 7

# A sine spanning the 100 uA full scale swings 8 counts peak to peak
FULL_SCALE_POWER = 4.0 ** 2 / 2


class EnvelopeError(Exception):
    """An envelope run or record that cannot be measured."""


def raised_cosine(t):
    """Raised-cosine pulse at t chips from its centre."""
    if abs(t) < 1e-12:
        return 1.0
    edge = 1.0 / (2.0 * ROLL_OFF)
    if abs(abs(t) - edge) < 1e-9:
        return math.pi / 4.0 * math.sin(math.pi * t) / (math.pi * t)
    return math.sin(math.pi * t) / (math.pi * t) * math.cos(math.pi * ROLL_OFF * t) / (1.0 - (2.0 * ROLL_OFF * t) ** 2)


def make_envelope(seed, cycles, low_a=LOW_A, high_a=HIGH_A):
    """Sensed current for each clock cycle, a random level every chip shaped by a raised cosine."""
    if cycles < 1 or not low_a < high_a:
        raise EnvelopeError(f"cannot make {cycles} cycles between {low_a} and {high_a} A")
    generator = random.Random(seed)
    chips_per_cycle = CHIP_RATE_HZ / CLOCK_HZ
    chips = int(cycles * chips_per_cycle) + 2 * PULSE_CHIPS + 2
    levels = [generator.random() for _ in range(chips)]

    # Shape the chip levels
    shaped = []
    for cycle in range(cycles):
        position = cycle * chips_per_cycle + PULSE_CHIPS
        first = int(position) - PULSE_CHIPS + 1
        total = 0.0
        for chip in range(first, first + 2 * PULSE_CHIPS):
            total += levels[chip] * raised_cosine(position - chip)
        shaped.append(total)

    # Map the record onto the current range
    bottom, top = min(shaped), max(shaped)
    if top <= bottom:
        raise EnvelopeError("flat envelope")
    scale = (high_a - low_a) / (top - bottom)
    return [low_a + (value - bottom) * scale for value in shaped]


def write_envelope(path, currents):
    with open(path, "w") as handle:
        for current in currents:
            handle.write(f"{current:.9e}\n")


def read_words(path):
    """Window-end edges and words from the Icarus record, as two lists."""
    if not os.path.isfile(path):
        raise EnvelopeError(f"{path}: missing")
    edges, words = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                if len(fields) != 2:
                    raise ValueError
                edge, word = int(fields[0]), int(fields[1])
            except ValueError:
                raise EnvelopeError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
            if not 0 <= word <= WORD_MAX:
                raise EnvelopeError(f"{path}:{number}: word {word} out of range")
            if edges and edge != edges[-1] + CYCLES_PER_WORD:
                raise EnvelopeError(f"{path}:{number}: window ends at edge {edge} after {edges[-1]}")
            edges.append(edge)
            words.append(word)
    if not words:
        raise EnvelopeError(f"{path}: no words")
    return edges, words


def ideal_words(currents, edges, parameters):
    """Ones that the model's own transfer gives over each window, unquantised.

    The window ending on edge n counts the decisions of edges n-8 to n-1, and each decision takes in
    its own edge's sample. The loop's delay of one cycle is kept in the ideal word, so that the error
    is the shaped quantisation error alone and stays within one count.
    """
    ideal = []
    for edge in edges:
        first = edge - CYCLES_PER_WORD
        if first < 0 or edge > len(currents):
            raise EnvelopeError(f"window ending at edge {edge} lies outside the {len(currents)} samples")
        ideal.append(sum(laisense_model.density(current, parameters) for current in currents[first:edge]))
    return ideal


def check_bounds(edges, words, ideal):
    """Fail on a word more than one count from its ideal, which only saturation may cause."""
    for edge, word, value in zip(edges, words, ideal):
        if abs(word - value) > 1.0 + 1e-6 and not (word == WORD_MAX and value > WORD_MAX):
            raise EnvelopeError(f"word {word} at edge {edge} is {word - value:+.3f} counts from its ideal")


def fft(values):
    """Radix-2 transform of a list of complex numbers whose length is a power of 2."""
    size = len(values)
    if size & (size - 1):
        raise EnvelopeError(f"transform of {size} points, not a power of 2")
    data = list(values)

    # Reorder by bit reversal
    shift = size.bit_length() - 1
    for index in range(size):
        reverse = int(format(index, f"0{shift}b")[::-1], 2) if shift else 0
        if reverse > index:
            data[index], data[reverse] = data[reverse], data[index]

    # Combine the butterflies
    span = 2
    while span <= size:
        half = span // 2
        step = cmath.exp(-2j * math.pi / span)
        twiddles = [1.0 + 0j]
        for _ in range(half - 1):
            twiddles.append(twiddles[-1] * step)
        for start in range(0, size, span):
            for offset in range(half):
                upper = data[start + offset]
                lower = data[start + offset + half] * twiddles[offset]
                data[start + offset] = upper + lower
                data[start + offset + half] = upper - lower
        span *= 2
    return data


def band_power(values, rate_hz, low_hz, high_hz):
    """Mean-square power of values between two frequencies, through a Hann window."""
    size = len(values)
    if size < 16:
        raise EnvelopeError(f"{size} samples are too few for a spectrum")
    if not 0.0 <= low_hz < high_hz <= rate_hz / 2:
        raise EnvelopeError(f"band {low_hz} to {high_hz} Hz is not within 0 to {rate_hz / 2} Hz")
    if any(not math.isfinite(value) for value in values):
        raise EnvelopeError("samples are not finite")
    window = [0.5 - 0.5 * math.cos(2.0 * math.pi * index / size) for index in range(size)]
    spectrum = fft([value * weight for value, weight in zip(values, window)])

    # Sum the one-sided bins of the band
    # The sum of the squared window restores the power that the window takes away.
    bin_hz = rate_hz / size
    first = math.ceil(low_hz / bin_hz)
    last = min(math.floor(high_hz / bin_hz), size // 2 - 1)
    if last < first:
        raise EnvelopeError(f"band {low_hz} to {high_hz} Hz holds no bin of {bin_hz} Hz")
    total = sum(abs(spectrum[index]) ** 2 for index in range(max(first, 1), last + 1))
    if first == 0:
        total += abs(spectrum[0]) ** 2 / 2
    return 2.0 * total / (size * sum(weight * weight for weight in window))


def floor_dbfs(words, ideal, rate_hz=WORD_RATE_HZ, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """In-band power of the word's error against its ideal, in dB of a full-scale sine."""
    if len(words) != len(ideal):
        raise EnvelopeError(f"{len(words)} words against {len(ideal)} ideal values")
    error = [float(word) - value for word, value in zip(words, ideal)]
    power = band_power(error, rate_hz, low_hz, high_hz)
    if power <= 0.0:
        raise EnvelopeError("no error power in the band")
    return 10.0 * math.log10(power / FULL_SCALE_POWER)


def simulate(run, parameters_path, envelope_path, count):
    """Compile and run the Icarus top, returning the path of the word record."""
    binary = os.path.join(run, "laisense_envelope.vvp")
    words_path = os.path.join(run, "words.txt")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    compile_command = ["iverilog", "-g2012", "-s", "laisense_envelope", "-o", binary] + sources
    print("envelope: compiling " + " ".join(SOURCES), flush=True)
    result = subprocess.run(compile_command)
    if result.returncode != 0:
        raise EnvelopeError(f"iverilog exited with {result.returncode}")
    print(f"envelope: simulating {count} words", flush=True)
    if os.path.exists(words_path):
        os.remove(words_path)
    result = subprocess.run(["vvp", "-n", binary, f"+parameters={parameters_path}", f"+envelope={envelope_path}",
                             f"+words={words_path}", f"+count={count}"], stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise EnvelopeError(f"vvp exited with {result.returncode}")
    return words_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model-only record of the word under a random envelope")
    parser.add_argument("--parameters", default=os.path.join(ROOT, DEFAULT_PARAMETERS))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "envelope"))
    parser.add_argument("--seed", type=int, default=384)
    parser.add_argument("--words", type=int, default=65536)
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        # Check the parameters first
        parameters_path = os.path.abspath(arguments.parameters)
        parameters = laisense_model.read_parameters(parameters_path)
        laisense_model.density(LOW_A, parameters)
        os.makedirs(arguments.run, exist_ok=True)

        # Write the envelope
        # Margin for the wake-up and READY, which take about 40 edges.
        cycles = (arguments.words + 16) * CYCLES_PER_WORD
        print(f"envelope: seed {arguments.seed}, {cycles} cycles from {LOW_A * 1e6:g} to {HIGH_A * 1e6:g} uA",
              flush=True)
        currents = make_envelope(arguments.seed, cycles)
        envelope_path = os.path.join(arguments.run, "envelope.txt")
        write_envelope(envelope_path, currents)

        # Run the model and measure
        words_path = simulate(arguments.run, parameters_path, envelope_path, arguments.words)
        edges, words = read_words(words_path)
        if len(words) != arguments.words:
            raise EnvelopeError(f"{words_path}: {len(words)} words, {arguments.words} expected")
        print("envelope: measuring the spectrum", flush=True)
        ideal = ideal_words(currents, edges, parameters)
        floor = floor_dbfs(words, ideal)
        check_bounds(edges, words, ideal)
    except (EnvelopeError, laisense_model.ModelError, OSError) as error:
        print(f"envelope: FAILED: {error}", file=sys.stderr)
        return 1

    saturated = sum(1 for word, value in zip(words, ideal) if word == WORD_MAX and value > WORD_MAX)
    print(f"parameters = {parameters_path}")
    print(f"seed = {arguments.seed}")
    print(f"words = {len(words)}")
    print(f"saturated_words = {saturated}")
    print(f"band_hz = {BAND_LOW_HZ:g} to {BAND_HIGH_HZ:g}")
    print(f"floor_dbfs = {floor:.2f}")
    print(f"floor_dbfs_per_hz = {floor - 10 * math.log10(BAND_HIGH_HZ - BAND_LOW_HZ):.2f}")
    print(f"envelope: done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
