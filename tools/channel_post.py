#!/usr/bin/env python3
"""laisense channel figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import laisense_measure as measure  # noqa: E402

COLUMNS = ["time", "v(bit)", "v(word2)", "v(word1)", "v(word0)", "v(ready)", "v(pd)", "v(sense)",
           "v(xdut.vint)", "v(xdut.sum)", "i(vmeter)", "i(vdd)", "i(vrep)", "v(ibias)"]
TIMING_COLUMNS = ["time", "v(xdut.q)", "v(xdut.xclk.ckr)", "v(xdut.sum)", "v(bit)"]
PLAN_KEYS = ["plan_period", "plan_tedge", "plan_release_cold", "plan_release_warm", "plan_vdd"]

# Windows after each release: (name, first window, last window). The cold stretch runs at
# 50 uA to window 12, 90 uA to 22 and 10 uA to 32; the warm stretch at 50 uA to window 6,
# and its words are held to the cold 50 uA segment's mean.
COLD_SEGMENTS = [("50uA", 5, 12), ("90uA", 15, 22), ("10uA", 25, 32)]
COLD_WAKE_WINDOWS = 12
WARM_WAKE_WINDOWS = 6
REPLICA_RAMP_V = 1.0

# The comparator decides on the fourth edge after a release for the first time.
FIRST_DECISION_EDGE = 4

# BIT is retimed a few ns after each rising edge, so the IDAC pulse that the decimator
# samples on edge n runs from just after edge n - 1 to just after edge n. Cint is sampled
# this long before a rising edge, when SUM has settled and the next switching is yet to come.
SAMPLE_LEAD_S = 0.5e-9


def words_of(data, vdd, instants):
    """Decode WORD and READY at each instant."""
    words, ready = [], []
    for instant in instants:
        bits = [measure.logic_level(measure.interpolate(data["time"], data[name], instant), vdd)
                for name in ("v(word2)", "v(word1)", "v(word0)")]
        words.append(4 * bits[0] + 2 * bits[1] + bits[2])
        ready.append(measure.logic_level(measure.interpolate(data["time"], data["v(ready)"], instant), vdd))
    return words, ready


def replica_cint(data):
    """Cint from the replica MIM, ramped by 1 V over the whole run."""
    times = data["time"]
    mean_current = -measure.average(times, data["i(vrep)"], times[0], times[-1])
    return mean_current * (times[-1] - times[0]) / REPLICA_RAMP_V


def segment_figures(data, plan, release_edge, first, last, cint):
    """Density, current and words of one measured segment."""
    period, vdd = plan["plan_period"], plan["plan_vdd"]
    times = data["time"]
    edges = []
    for window in range(first, last + 1):
        edges += measure.window_sample_edges(release_edge, period, window)

    # count the ones the decimator sees, in the middle of each pulse
    samples = [measure.logic_level(measure.interpolate(times, data["v(bit)"], edge - period / 2), vdd)
               for edge in edges]
    ones = sum(samples)

    # time with IDAC into SUM
    # The segment ends fall between pulses that are shifted by the retiming delay, so the
    # IDAC time is taken from the BIT waveform itself rather than from the count.
    start = edges[0] - period - SAMPLE_LEAD_S
    stop = edges[-1] - SAMPLE_LEAD_S
    on_fraction = measure.average(times, data["v(bit)"], start, stop) / vdd

    # charge left on Cint between the segment's ends
    def held(instant):
        return (measure.interpolate(times, data["v(xdut.vint)"], instant)
                - measure.interpolate(times, data["v(xdut.sum)"], instant))

    delta_v = held(stop) - held(start)
    density = measure.corrected_density(on_fraction, len(edges), delta_v, cint, period)
    iin = measure.average(times, data["i(vmeter)"], start, stop)
    idd = -measure.average(times, data["i(vdd)"], start, stop) - iin
    sense = measure.average(times, data["v(sense)"], start, stop)
    ibias = measure.average(times, data["v(ibias)"], start, stop)

    # words of the segment, read half a cycle after each window ends
    ends = [measure.window_end(release_edge, period, window) for window in range(first, last + 1)]
    words, ready = words_of(data, vdd, [end + period / 2 for end in ends])
    if not all(ready):
        raise measure.MeasureError(f"READY is low during the segment of windows {first} to {last}")

    # check the decimator against the bitstream it counted
    for index, word in enumerate(words):
        counted = min(measure.WORD_MAX, sum(samples[index * measure.WINDOW_CYCLES:(index + 1) * measure.WINDOW_CYCLES]))
        if word != counted:
            raise measure.MeasureError(f"window {first + index}: WORD is {word} but BIT holds {counted} ones")
    return {"ones": ones, "cycles": len(edges), "density": density, "iin": iin, "idd": idd,
            "sense": sense, "ibias": ibias, "words": words}


def stretch_cycles(release_edge, period, windows):
    """Start times of the cycles of a stretch, from the first decision to its last window."""
    first = release_edge + (FIRST_DECISION_EDGE - 1) * period
    last = measure.window_end(release_edge, period, windows)
    count = round((last - first) / period)
    return [first + k * period for k in range(count)]


def loop_timing(timing, plan, stretches, segment_starts):
    """Late decisions, the retiming margin and SUM's largest step."""
    period, vdd = plan["plan_period"], plan["plan_vdd"]
    times = timing["time"]
    starts = [start for release_edge, windows in stretches
              for start in stretch_cycles(release_edge, period, windows)]
    late = measure.late_decisions(times, timing["v(xdut.q)"], timing["v(bit)"],
                                  [start + period for start in starts], SAMPLE_LEAD_S, vdd)
    margin = measure.retime_margin(times, timing["v(xdut.q)"], timing["v(xdut.xclk.ckr)"], starts, period,
                                   SAMPLE_LEAD_S, vdd)
    step = measure.largest_step(times, timing["v(xdut.sum)"], segment_starts, period)
    return late, margin, step


def stretch_wake(data, plan, release, release_edge, windows, settled_mean, iin):
    """Wake-up time after one release, with the words of its 50 uA stretch."""
    period, vdd = plan["plan_period"], plan["plan_vdd"]
    ends = [measure.window_end(release_edge, period, window) for window in range(1, windows + 1)]
    words, _ = words_of(data, vdd, [end + period / 2 for end in ends])
    print("words after release at %.0f ns: %s" % (release * 1e9, " ".join(str(word) for word in words)))
    return measure.wake_time(words, ends, release, settled_mean, measure.ideal_word(iin))


def cold_segments(folder):
    """Plan, waveforms, Cint and the figures of the three measured segments of a run."""
    plan = measure.read_plan(os.path.join(folder, "plan.txt"), PLAN_KEYS)
    data = measure.read_wrdata(os.path.join(folder, "channel.txt"), COLUMNS)
    cint = replica_cint(data)
    cold_edge = measure.first_edge_after(plan["plan_tedge"], plan["plan_period"], plan["plan_release_cold"])
    results = {}
    for name, first, last in COLD_SEGMENTS:
        results[name] = segment_figures(data, plan, cold_edge, first, last, cint)
    return plan, data, cint, results


def main():
    folder = measure.run_folder("Figures of the laisense channel bench")
    try:
        plan, data, cint, results = cold_segments(folder)
        timing = measure.read_wrdata(os.path.join(folder, "channel_timing.txt"), TIMING_COLUMNS)
        period, tedge = plan["plan_period"], plan["plan_tedge"]
        print(f"Cint from the replica = {cint * 1e12:.4f} pF")

        cold, warm = plan["plan_release_cold"], plan["plan_release_warm"]
        cold_edge = measure.first_edge_after(tedge, period, cold)
        warm_edge = measure.first_edge_after(tedge, period, warm)

        errors, word_errors = [], []
        for name, figures in results.items():
            error = measure.transfer_error_pct(figures["density"], figures["iin"])
            word_error = measure.word_error_lsb(figures["words"], figures["iin"])
            mean_word = sum(figures["words"]) / len(figures["words"])
            print(f"segment {name}: Iin {figures['iin'] * 1e6:.3f} uA, {figures['ones']} ones in "
                  f"{figures['cycles']} cycles, density {figures['density']:.5f}, error {error:+.3f} %FS, "
                  f"mean word {mean_word:.3f}, word error {word_error:+.3f} LSB, "
                  f"IDD {figures['idd'] * 1e6:.1f} uA, SENSE {figures['sense']:.4f} V")
            errors.append(error)
            word_errors.append(word_error)

        settled = results["50uA"]
        mean = sum(settled["words"]) / len(settled["words"])
        wake_cold = stretch_wake(data, plan, cold, cold_edge, COLD_WAKE_WINDOWS, mean, settled["iin"])
        wake_warm = stretch_wake(data, plan, warm, warm_edge, WARM_WAKE_WINDOWS, mean, settled["iin"])

        segment_starts = [edge - period for _, first, last in COLD_SEGMENTS for window in range(first, last + 1)
                          for edge in measure.window_sample_edges(cold_edge, period, window)]
        late, margin, step = loop_timing(timing, plan, [(cold_edge, COLD_SEGMENTS[-1][2]),
                                                       (warm_edge, WARM_WAKE_WINDOWS)], segment_starts)

        times = data["time"]
        wake_sense = [value for time, value in zip(times, data["v(sense)"]) if cold <= time <= cold + 1e-6]
        sense_min = min(wake_sense)
    except measure.MeasureError as problem:
        print(f"channel measurement failed: {problem}")
        return 1

    print(f"wake_cold_ns = {wake_cold * 1e9:.1f}")
    print(f"wake_warm_ns = {wake_warm * 1e9:.1f}")
    print(f"wake_ns = {max(wake_cold, wake_warm) * 1e9:.1f}")
    print(f"transfer_error_pct = {abs(measure.worst_abs(errors)):.4f}")
    print(f"word_error_lsb = {abs(measure.worst_abs(word_errors)):.4f}")
    print(f"idd_active_ua = {max(figures['idd'] for figures in results.values()) * 1e6:.2f}")
    print(f"sense_level_v = {results['50uA']['sense']:.4f}")
    print(f"sense_wake_min_v = {sense_min:.4f}")
    print(f"ibias_pin_v = {results['50uA']['ibias']:.4f}")
    print(f"cint_pf = {cint * 1e12:.4f}")
    print(f"late_decisions = {late}")
    print(f"retime_margin_ns = {margin * 1e9:.3f}")
    print(f"sum_step_mv = {step * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
