#!/usr/bin/env python3
"""laisense overload, long power-down and supply-ramp figures"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import channel_post  # noqa: E402
import laisense_measure as measure  # noqa: E402

# Windows of the overload bench: Iin 0 to window 8, 50 uA to 20, 120 uA to 28, 50 uA to 40.
# Each recovery is judged against the last 8 words of its 50 uA stretch.
OVERLOAD_STEPS = [("low", 8, 20), ("high", 28, 40)]
OVERLOAD_HOLDS = [("low", 5, 8), ("high", 25, 28)]
SETTLED_WINDOWS = 8
RECOVERY_CURRENT_A = 50e-6

# Windows of the long power-down bench after each release, both at 50 uA
BURST_WINDOWS = 12

# Windows of the supply-ramp bench after its one release: the wake-up is read over the
# first 12, as in the channel bench, and windows 13 to 24 give the settled words.
RAMP_WAKE_WINDOWS = 12
RAMP_WINDOWS = 24


def words_between(data, plan, release_edge, first, last):
    period = plan["plan_period"]
    ends = [measure.window_end(release_edge, period, window) for window in range(first, last + 1)]
    words, _ = channel_post.words_of(data, plan["plan_vdd"], [end + period / 2 for end in ends])
    return words, ends


def recovery(data, plan, release_edge, step_window, last_window):
    """Time from a current step to the first window after which every word stays within 1 LSB."""
    period = plan["plan_period"]
    step = measure.window_end(release_edge, period, step_window) + 0.75 * period
    words, ends = words_between(data, plan, release_edge, step_window + 1, last_window)
    settled = words[-SETTLED_WINDOWS:]
    print(f"words after the step at {step * 1e9:.0f} ns: {' '.join(str(word) for word in words)}")
    return measure.wake_time(words, ends, step, sum(settled) / len(settled),
                             measure.ideal_word(RECOVERY_CURRENT_A)), step


def overload(folder):
    plan = measure.read_plan(os.path.join(folder, "plan.txt"), channel_post.PLAN_KEYS)
    data = measure.read_wrdata(os.path.join(folder, "channel.txt"), channel_post.COLUMNS)
    period, times = plan["plan_period"], data["time"]
    release_edge = measure.first_edge_after(plan["plan_tedge"], period, plan["plan_release_cold"])

    figures = {}
    steps = {}
    for name, step_window, last_window in OVERLOAD_STEPS:
        time, steps[name] = recovery(data, plan, release_edge, step_window, last_window)
        figures[f"recovery_from_{name}_ns"] = time * 1e9
    for name, first, last in OVERLOAD_HOLDS:
        start = measure.window_end(release_edge, period, first - 1)
        stop = measure.window_end(release_edge, period, last)
        figures[f"vint_ripple_{name}_mv"] = measure.peak_to_peak(times, data["v(xdut.vint)"], start, stop) * 1e3
        figures[f"sum_ripple_{name}_mv"] = measure.peak_to_peak(times, data["v(xdut.sum)"], start, stop) * 1e3
        figures[f"vint_at_{name}_limit_v"] = measure.average(times, data["v(xdut.vint)"], start, stop)

    # SENSE over each overload and its recovery
    bounds = {"low": (plan["plan_release_cold"], steps["high"] - 4 * period),
              "high": (steps["high"] - 4 * period, times[-1])}
    for name, (start, stop) in bounds.items():
        figures[f"sense_min_{name}_v"] = min(value for time, value in zip(times, data["v(sense)"])
                                             if start <= time <= stop)
    return figures


def long_powerdown(folder):
    plan = measure.read_plan(os.path.join(folder, "plan.txt"), channel_post.PLAN_KEYS)
    data = measure.read_wrdata(os.path.join(folder, "channel.txt"), channel_post.COLUMNS)
    period, times = plan["plan_period"], data["time"]
    figures = {}
    for name, release in (("burst", plan["plan_release_cold"]), ("after_long_pd", plan["plan_release_warm"])):
        release_edge = measure.first_edge_after(plan["plan_tedge"], period, release)
        words, ends = words_between(data, plan, release_edge, 1, BURST_WINDOWS)
        settled = words[-SETTLED_WINDOWS:]
        print(f"words after the release at {release * 1e9:.0f} ns: {' '.join(str(word) for word in words)}")
        wake = measure.wake_time(words, ends, release, sum(settled) / len(settled),
                                 measure.ideal_word(RECOVERY_CURRENT_A))
        figures[f"wake_{name}_ns"] = wake * 1e9
        figures[f"sense_min_{name}_v"] = min(value for time, value in zip(times, data["v(sense)"])
                                             if release <= time <= release + 1e-6)
    return figures


def passed_edge(timing, plan, release):
    """The rising edge of CLK that the clock gate passes first after a release.

    PD may fall at any point of the clock cycle. The gate takes it only while CLK is low, so
    a release just before a rising edge is passed on that edge or, inside the gate's
    aperture, on the next one. The edge is read from the retiming clock CKR, which follows
    the gated clock by the delay line's few ns.
    """
    period, tedge = plan["plan_period"], plan["plan_tedge"]
    level = plan["plan_vdd"] / 2
    rise = measure.crossing(timing["time"], timing["v(xdut.xclk.ckr)"], level, release, release + 2 * period,
                            rising=True)
    edge = tedge + math.floor((rise - tedge) / period) * period
    first = measure.first_edge_after(tedge, period, release)
    if not first <= edge <= first + period:
        raise measure.MeasureError(f"CKR first rose at {rise * 1e9:.1f} ns, not after either of the two edges "
                                   f"that follow the release at {release * 1e9:.1f} ns")
    return edge


def ramp_release(folder):
    """Wake-up of the first release after a supply ramp.

    wake_ns holds each word to 1 LSB of the settled mean, as the channel bench does;
    transient_end_ns holds it to the band of the settled words, which can stray by more
    than 1 LSB from their mean in steady operation.
    """
    plan = measure.read_plan(os.path.join(folder, "plan.txt"), channel_post.PLAN_KEYS)
    data = measure.read_wrdata(os.path.join(folder, "channel.txt"), channel_post.COLUMNS)
    timing = measure.read_wrdata(os.path.join(folder, "channel_timing.txt"), channel_post.TIMING_COLUMNS)
    period, times = plan["plan_period"], data["time"]
    release = plan["plan_release_cold"]
    release_edge = passed_edge(timing, plan, release)
    if measure.window_end(release_edge, period, RAMP_WINDOWS) + period / 2 > times[-1]:
        raise measure.MeasureError(f"the run ends before window {RAMP_WINDOWS} after the release")
    words, ends = words_between(data, plan, release_edge, 1, RAMP_WINDOWS)
    print(f"words after the release at {release * 1e9:.1f} ns, passed on the edge at {release_edge * 1e9:.1f} ns: "
          f"{' '.join(str(word) for word in words)}")
    settled = words[RAMP_WAKE_WINDOWS:]
    mean = sum(settled) / len(settled)
    start, stop = ends[RAMP_WAKE_WINDOWS - 1], ends[-1]
    expected = measure.ideal_word(measure.average(times, data["i(vmeter)"], start, stop))
    words, ends = words[:RAMP_WAKE_WINDOWS], ends[:RAMP_WAKE_WINDOWS]
    low, high = measure.settled_band(settled)
    return {"release_ns": release * 1e9,
            "passed_edge_ns": release_edge * 1e9,
            "settled_mean_word": mean,
            "settled_low_word": low,
            "settled_high_word": high,
            "wake_ns": measure.wake_time(words, ends, release, mean, expected) * 1e9,
            "transient_end_ns": measure.wake_time(words, ends, release, mean, expected, band=(low, high)) * 1e9}


BENCHES = {"overload": overload, "long_powerdown": long_powerdown, "ramp_release": ramp_release}


def main():
    parser = argparse.ArgumentParser(description="Figures of the laisense record benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    arguments = parser.parse_args()
    print(f"reading {arguments.dir}")
    try:
        figures = BENCHES[arguments.bench](arguments.dir)
    except measure.MeasureError as problem:
        print(f"{arguments.bench} measurement failed: {problem}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
