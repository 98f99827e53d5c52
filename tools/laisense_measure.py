"""laisense measurements"""

import argparse
import bisect
import math
import os

FULL_SCALE_A = 100e-6
IFLOOR_NOMINAL_A = 5e-6
IDAC_NOMINAL_A = 100e-6
WINDOW_CYCLES = 8
SYNC_CYCLES = 2
WORD_MAX = 7


class MeasureError(Exception):
    """A measurement that cannot be made from the data given."""


# reading ngspice output

def run_folder(description):
    """The run folder of a post script: --dir, else $SIGNOFF_DIR, else the current folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    folder = parser.parse_args().dir
    print(f"reading {folder}")
    return folder


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of lists keyed by column name, with 'time' first.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing (the simulation wrote no data)")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file")
        missing = [name for name in columns if name not in header]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
        index = {name: header.index(name) for name in columns}
        data = {name: [] for name in columns}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: NaN or infinite value in '{line.strip()}' "
                                   f"(the simulation diverged)")
            for name in columns:
                data[name].append(values[index[name]])
    times = data[columns[0]]
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return data


def read_plan(path, keys):
    """Read 'name = value' lines printed by a deck into a dict of floats."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing (the deck printed no plan)")
    plan = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, separator, value = line.partition("=")
            try:
                plan[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
            if not separator:
                raise MeasureError(f"{path}:{number}: unreadable line '{line.strip()}'")
    missing = [key for key in keys if key not in plan]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return plan


# sampling

def interpolate(times, values, instant):
    """Linear interpolation of a sampled waveform at one instant."""
    if instant < times[0] or instant > times[-1]:
        raise MeasureError(f"instant {instant:.4e} s lies outside the data ({times[0]:.4e} to {times[-1]:.4e} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = (instant - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def average(times, values, start, stop):
    """Time average of a sampled waveform between two instants (trapezoids)."""
    if not start < stop:
        raise MeasureError(f"empty interval {start:.4e} to {stop:.4e} s")
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def crossing(times, values, level, start, stop, rising=None):
    """First time between two instants at which a sampled waveform crosses a level.

    rising selects the direction (True, False), or either (None). A waveform that does not
    cross in the interval raises MeasureError.
    """
    first = max(bisect.bisect_left(times, start), 1)
    last = bisect.bisect_right(times, stop)
    for index in range(first, last):
        before, after = values[index - 1], values[index]
        up = before < level <= after
        down = before > level >= after
        if (up and rising is not False) or (down and rising is not True):
            instant = times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
            if instant >= start:
                return instant
    raise MeasureError(f"no crossing of {level:.3f} between {start:.4e} and {stop:.4e} s")


def peak_to_peak(times, values, start, stop):
    """Difference between the highest and the lowest sample between two instants."""
    first = bisect.bisect_left(times, start)
    last = bisect.bisect_right(times, stop)
    window = values[first:last]
    if len(window) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4e} and {stop:.4e} s")
    return max(window) - min(window)


def logic_level(voltage, vdd):
    """A digital value from a voltage, refusing anything between 20% and 80% of vdd."""
    if voltage > 0.8 * vdd:
        return 1
    if voltage < 0.2 * vdd:
        return 0
    raise MeasureError(f"logic level {voltage:.3f} V is neither low nor high at vdd = {vdd} V")


# clock and windows

def first_edge_after(tedge, period, instant):
    """Time of the first rising clock edge after an instant."""
    count = math.floor((instant - tedge) / period) + 1
    return tedge + count * period


def window_end(release_edge, period, window):
    """Rising edge on which window 1, 2, ... ends, counting the first edge after release as edge 1."""
    edge_index = SYNC_CYCLES + WINDOW_CYCLES * window
    return release_edge + (edge_index - 1) * period


def window_sample_edges(release_edge, period, window):
    """The rising edges on which the decimator samples BIT for one window."""
    last = window_end(release_edge, period, window)
    return [last - (WINDOW_CYCLES - 1 - k) * period for k in range(WINDOW_CYCLES)]


# figures

def ideal_word(iin):
    """The word that a current out of SENSE should give."""
    return min(WORD_MAX, WINDOW_CYCLES * (iin - IFLOOR_NOMINAL_A) / FULL_SCALE_A)


def ideal_density(iin):
    return (iin - IFLOOR_NOMINAL_A) / FULL_SCALE_A


def corrected_density(on_fraction, cycles, delta_v, cint, period, idac=IDAC_NOMINAL_A):
    """Density of a segment corrected by the charge left on Cint.

    on_fraction is the share of the segment's time with IDAC flowing into SUM, and
    delta_v the change of V(VINT) - V(SUM) between the segment's ends, sampled at the same
    clock phase. A rise of VINT means charge that the ones did not yet remove.
    """
    if cycles <= 0:
        raise MeasureError("a segment needs at least one cycle")
    if not 0.0 <= on_fraction <= 1.0:
        raise MeasureError(f"IDAC on for {on_fraction:.3f} of the segment")
    if cint <= 0:
        raise MeasureError(f"Cint of {cint:.3e} F is not positive")
    return on_fraction + cint * delta_v / (cycles * period * idac)


def transfer_error_pct(density, iin):
    """Error of a density against (Iin - 5 uA)/100 uA, in percent of full scale."""
    return 100.0 * (density - ideal_density(iin))


def worst_abs(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(values, key=abs)


def word_error_lsb(words, iin):
    """Difference of a segment's mean word from the ideal word, in LSB."""
    if not words:
        raise MeasureError("a segment without words")
    return sum(words) / len(words) - ideal_word(iin)


def settled_band(settled_words):
    """The words that a settled channel gives: 1 LSB either side of their mean, widened to
    the lowest and highest of them where they stray further."""
    if not settled_words:
        raise MeasureError("a settled band needs settled words")
    mean = sum(settled_words) / len(settled_words)
    return min(mean - 1.0, min(settled_words)), max(mean + 1.0, max(settled_words))


def wake_time(words, ends, release, settled_mean, expected, band=None):
    """Time from release to the first window after which every word stays within 1 LSB.

    words and ends are the words of the stretch that follows the release and the times at
    which they appear. A settled mean more than 1 LSB from the expected word means the
    modulator is not converting (a pinned bitstream saturates and stays put), so no
    wake-up time can be given. band, a (low, high) pair from settled_band, replaces the
    1 LSB either side of the mean, to find the end of the start-up transient where the
    settled words themselves stray by more than 1 LSB.
    """
    if len(words) != len(ends) or not words:
        raise MeasureError("wake-up needs one time for every word")
    if abs(settled_mean - expected) > 1.0:
        raise MeasureError(f"settled mean word {settled_mean:.2f} is {abs(settled_mean - expected):.2f} LSB "
                           f"from the expected {expected:.2f}; the channel is not converting")
    low, high = band or (settled_mean - 1.0, settled_mean + 1.0)
    first_good = None
    for index in range(len(words) - 1, -1, -1):
        if low <= words[index] <= high:
            first_good = index
        else:
            break
    if first_good is None:
        raise MeasureError("the last word of the stretch is more than 1 LSB from the settled mean")
    return ends[first_good] - release


def late_decisions(times, q, bit, ends, lead, vdd):
    """Cycles in which BIT does not hold the comparator's decision of that cycle.

    ends are the rising edges that end the cycles. Just before such an edge the latch Q
    still holds the decision taken at the cycle's start, and BIT must already carry it.
    q and bit are sampled on the same time axis.
    """
    if not ends:
        raise MeasureError("no cycles to check for late decisions")
    count = 0
    for end in ends:
        decided = logic_level(interpolate(times, q, end - lead), vdd)
        retimed = logic_level(interpolate(times, bit, end - lead), vdd)
        count += decided != retimed
    return count


def retime_margin(times, q, retime_clock, starts, period, lead, vdd):
    """Least time from the comparator's latch settling to the retiming clock's edge.

    Only the cycles in which the latch changes count, since an unchanged latch sets no
    timing. A negative margin is a decision that the retiming flop missed.
    """
    margins = []
    for start in starts:
        stop = start + period - lead
        if logic_level(interpolate(times, q, start), vdd) == logic_level(interpolate(times, q, stop), vdd):
            continue
        settled = crossing(times, q, vdd / 2, start, stop)
        sampled = crossing(times, retime_clock, vdd / 2, start, stop, rising=True)
        margins.append(sampled - settled)
    if not margins:
        raise MeasureError("the comparator's latch never changed, so the retiming margin is unknown")
    return min(margins)


def largest_step(times, values, starts, period):
    """Largest peak-to-peak excursion of a node within one clock cycle."""
    if not starts:
        raise MeasureError("no cycles to measure a step in")
    return max(peak_to_peak(times, values, start, start + period) for start in starts)
