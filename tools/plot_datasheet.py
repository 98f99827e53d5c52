"""laisense datasheet plots"""

import argparse
import math
import os
import re
import sys

FULL_SCALE_UA = 100.0
FLOOR_UA = 5.0
SUPPLY_AIM_UA_PER_V = 10.0
WAKE_BEFORE_S = 0.1e-6
WAKE_AFTER_S = 1.2e-6
CORNERS = ["tt", "ss_cold", "ff_hot"]
WAKE_COLUMNS = ["time", "v(pd)", "v(bit)", "v(word2)", "v(word1)", "v(word0)", "v(ready)"]

SEGMENT = re.compile(r"^segment \S+: Iin (?P<iin>\S+) uA, .*\bdensity (?P<density>\S+?),")
PRINTED = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")
SUPPLY_POINT = re.compile(r"^supply_ua_per_v_(?P<frequency>\w+)$")
FREQUENCY = re.compile(r"^(?P<whole>\d+)(?P<unit>k|meg)(?P<fraction>\d*)$")
SCALES = {"k": 1e3, "meg": 1e6}


class PlotError(Exception):
    """A run whose output cannot be plotted."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: not a number '{text}'") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not finite")
    return value


def read_lines(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as handle:
        return handle.read().splitlines()


def source_of(path):
    """'extracted' or 'schematic', from the cells that the run simulated."""
    folder = path if os.path.isdir(path) else os.path.dirname(path)
    cells = os.path.join(folder, "cells.spice")
    text = "\n".join(read_lines(cells))
    if ".subckt" not in text.lower():
        raise PlotError(f"{cells}: no subcircuit, cannot tell the source")
    return "extracted" if "extracted by Magic" in text else "schematic"


def corner_of(path):
    return os.path.basename(os.path.normpath(path))


def corner_order(path):
    corner = corner_of(path)
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


def read_segments(run):
    """(Iin in uA, corrected density) of each segment that the channel's post.log reports."""
    path = os.path.join(run, "post.log")
    points = []
    for line_number, line in enumerate(read_lines(path), start=1):
        if not line.startswith("segment "):
            continue
        match = SEGMENT.match(line)
        if not match:
            raise PlotError(f"{path}:{line_number}: unreadable segment line '{line}'")
        where = f"{path}:{line_number}"
        points.append((number(match["iin"], where), number(match["density"], where)))
    if not points:
        raise PlotError(f"{path}: no segment lines")
    return sorted(points)


def read_model_points(path):
    """(Iin in uA, density) from 'iin_a density' lines."""
    points = []
    for line_number, line in enumerate(read_lines(path), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise PlotError(f"{path}:{line_number}: unreadable line '{line}'")
        where = f"{path}:{line_number}"
        points.append((number(fields[0], where) * 1e6, number(fields[1], where)))
    if not points:
        raise PlotError(f"{path}: no points")
    return sorted(points)


def ideal_density(iin_ua):
    return (iin_ua - FLOOR_UA) / FULL_SCALE_UA


def read_printed(path):
    """Every 'name = value' line of a file, as floats."""
    values = {}
    for line_number, line in enumerate(read_lines(path), start=1):
        match = PRINTED.match(line.strip())
        if match:
            values[match["name"]] = number(match["value"], f"{path}:{line_number}")
    return values


def read_wrdata(path, wanted):
    """Columns of an ngspice wrdata file with a header line, as lists keyed by name."""
    lines = read_lines(path)
    if not lines:
        raise PlotError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in wanted if name not in names]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}:{line_number}: {len(fields)} fields, {len(names)} expected")
        for name, field in zip(names, fields):
            columns[name].append(number(field, f"{path}:{line_number}"))
    if len(columns[names[0]]) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return columns


def wake_trace(columns, release_s, vdd, before_s=WAKE_BEFORE_S, after_s=WAKE_AFTER_S):
    """PD, BIT, WORD and READY as logic levels around a release, with time in ns from it."""
    threshold = vdd / 2
    trace = {"time_ns": [], "pd": [], "bit": [], "word": [], "ready": []}
    times = columns["time"]

    # Widen the window by a picosecond to keep samples that sit on its edges
    start = release_s - before_s - 1e-12
    end = release_s + after_s + 1e-12
    if times[-1] < end - 2e-12:
        raise PlotError(f"the run ends at {times[-1] * 1e9:.0f} ns, before the end of the wake-up window")
    for index, time in enumerate(times):
        if time < start or time > end:
            continue

        def level(name):
            return int(columns[name][index] > threshold)

        trace["time_ns"].append((time - release_s) * 1e9)
        trace["pd"].append(level("v(pd)"))
        trace["bit"].append(level("v(bit)"))
        trace["word"].append(4 * level("v(word2)") + 2 * level("v(word1)") + level("v(word0)"))
        trace["ready"].append(level("v(ready)"))
    if not trace["time_ns"]:
        raise PlotError("no samples in the wake-up window")
    return trace


def read_columns(path, count):
    """Rows of plain numbers, count to a line, as lists of columns."""
    columns = [[] for _ in range(count)]
    for line_number, line in enumerate(read_lines(path), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise PlotError(f"{path}:{line_number}: {len(fields)} fields, {count} expected")
        for column, field in zip(columns, fields):
            column.append(number(field, f"{path}:{line_number}"))
    if not columns[0]:
        raise PlotError(f"{path}: no rows")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise PlotError(f"{path}: frequencies do not rise")
    return columns


def read_noise_density(path):
    """Frequency in Hz and input-referred density in A/rtHz, from 'frequency density' lines."""
    frequencies, densities = read_columns(path, 2)
    if any(value <= 0 for value in densities):
        raise PlotError(f"{path}: a density is not positive")
    return frequencies, densities


def spice_frequency(text):
    match = FREQUENCY.match(text)
    if not match:
        raise PlotError(f"frequency '{text}' is not of the form 100k, 1meg or 2meg5")
    value = float(match["whole"] + ("." + match["fraction"] if match["fraction"] else ""))
    return value * SCALES[match["unit"]]


def read_supply(run):
    """Input-referred supply current in uA/V against frequency, and whether it is a sweep.

    The sweep that the bench writes to supply_sweep.txt is taken where there is one, and otherwise
    the points that it prints.
    """
    sweep = os.path.join(run, "supply_sweep.txt")
    if os.path.isfile(sweep):
        frequencies, values = read_columns(sweep, 2)
        return frequencies, values, True
    points = []
    for name, value in read_printed(os.path.join(run, "run.log")).items():
        match = SUPPLY_POINT.match(name)
        if match:
            points.append((spice_frequency(match["frequency"]), value))
    if not points:
        raise PlotError(f"{run}: no supply_ua_per_v_FREQUENCY line in run.log")
    if any(value <= 0 for _, value in points):
        raise PlotError(f"{run}: a supply figure is not positive")
    points.sort()
    return [point[0] for point in points], [point[1] for point in points], False


def sources_text(paths):
    return " and ".join(sorted({source_of(path) for path in paths}))


def noise_label(path):
    folder = os.path.basename(os.path.dirname(os.path.abspath(path)))
    match = re.match(r"^(\w+?)_temp_(-?\d+)$", folder)
    return f"{match[1]}, {match[2]} C" if match else folder


def plot_transfer(pyplot, channel_runs, model_files, out):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                            gridspec_kw={"height_ratios": [2, 1]})
    line = [0.0, 110.0]

    # Draw the ideal line and its error axis
    top.plot(line, [ideal_density(value) for value in line], color="0.6", label="ideal (Iin - 5 uA)/100 uA")
    bottom.axhline(0.0, color="0.6")

    # Draw the transistor points
    for run in channel_runs:
        points = read_segments(run)
        label = f"{corner_of(run)} ({source_of(run)})"
        currents = [point[0] for point in points]
        top.plot(currents, [point[1] for point in points], "o", label=label)
        bottom.plot(currents, [100 * (point[1] - ideal_density(point[0])) for point in points], "o-")

    # Draw the model points
    for path in model_files:
        points = read_model_points(path)
        label = f"{os.path.splitext(os.path.basename(path))[0]} (model)"
        currents = [point[0] for point in points]
        top.plot(currents, [point[1] for point in points], "x", markersize=8, label=label)
        bottom.plot(currents, [100 * (point[1] - ideal_density(point[0])) for point in points], "x--")

    source = sources_text(channel_runs) + (" and model" if model_files else "")
    top.set_title(f"Transfer curve, {source}")
    top.set_ylabel("density")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_xlabel("Iin (uA)")
    bottom.set_ylabel("error (%FS)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, pyplot, out)


def plot_wake(pyplot, run, out):
    plan = read_printed(os.path.join(run, "plan.txt"))
    for name in ("plan_release_cold", "plan_vdd"):
        if name not in plan:
            raise PlotError(f"{run}/plan.txt: no {name}")
    columns = read_wrdata(os.path.join(run, "channel.txt"), WAKE_COLUMNS)
    trace = wake_trace(columns, plan["plan_release_cold"], plan["plan_vdd"])

    # Draw one row per signal
    rows = [("PD", "pd"), ("BIT", "bit"), ("WORD", "word"), ("READY", "ready")]
    figure, axes = pyplot.subplots(len(rows), 1, figsize=(6, 4), sharex=True,
                                   gridspec_kw={"height_ratios": [1, 1, 2.5, 1]})
    for axis, (name, key) in zip(axes, rows):
        axis.step(trace["time_ns"], trace[key], where="post", linewidth=1)
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.grid(alpha=0.3)
        axis.set_yticks([0, 7] if key == "word" else [0, 1])
    axes[-1].set_xlabel("time from release (ns)")
    axes[0].set_title(f"Wake-up from a cold release, {corner_of(run)} ({source_of(run)})")
    figure.tight_layout()
    save(figure, pyplot, out)


def plot_noise(pyplot, files, out):
    figure, axis = pyplot.subplots(figsize=(6, 4))
    for path in files:
        frequencies, densities = read_noise_density(path)
        axis.semilogx(frequencies, [value * 1e12 for value in densities], label=noise_label(path))
    axis.set_title(f"Input-referred noise density, {sources_text(files)} (.noise estimate)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current noise (pA/rtHz)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, pyplot, out)


def plot_supply(pyplot, runs, out):
    figure, axis = pyplot.subplots(figsize=(6, 4))
    for run in runs:
        frequencies, values, swept = read_supply(run)
        style = "-" if swept else "o"
        axis.semilogx(frequencies, values, style, label=f"{corner_of(run)} ({source_of(run)})")
    axis.axhline(SUPPLY_AIM_UA_PER_V, color="0.4", linestyle="--", label="aim, 10 uA/V")
    axis.set_title(f"Input-referred supply current, {sources_text(runs)}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("uA/V")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, pyplot, out)


def save(figure, pyplot, out):
    figure.savefig(out, dpi=100)
    pyplot.close(figure)
    size = os.path.getsize(out)
    print(f"plot: wrote {out} ({size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet's figures from finished runs")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--channel", nargs="+", default=[], help="channel run folders, one per corner")
    parser.add_argument("--model", nargs="+", default=[], help="model files of 'iin_a density' lines")
    parser.add_argument("--wake", help="channel run folder for the wake-up waveform")
    parser.add_argument("--noise", nargs="+", default=[], help="noise density files")
    parser.add_argument("--supply", nargs="+", default=[], help="supply run folders")
    arguments = parser.parse_args(argv)
    if not (arguments.channel or arguments.wake or arguments.noise or arguments.supply):
        parser.error("no runs given")
    if arguments.model and not arguments.channel:
        parser.error("--model needs --channel runs to plot against")

    # Load matplotlib without a display
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    os.makedirs(arguments.out, exist_ok=True)
    arguments.channel.sort(key=corner_order)
    arguments.supply.sort(key=corner_order)
    try:
        if arguments.channel:
            print(f"plot: transfer curve from {len(arguments.channel)} channel runs")
            plot_transfer(pyplot, arguments.channel, arguments.model, os.path.join(arguments.out, "transfer.png"))
        if arguments.wake:
            print(f"plot: wake-up from {arguments.wake}")
            plot_wake(pyplot, arguments.wake, os.path.join(arguments.out, "wakeup.png"))
        if arguments.noise:
            print(f"plot: noise density from {len(arguments.noise)} files")
            plot_noise(pyplot, arguments.noise, os.path.join(arguments.out, "noise.png"))
        if arguments.supply:
            print(f"plot: supply rejection from {len(arguments.supply)} runs")
            plot_supply(pyplot, arguments.supply, os.path.join(arguments.out, "supply.png"))
    except PlotError as error:
        print(f"plot: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
