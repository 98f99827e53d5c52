#!/usr/bin/env python3
"""laisense bench sweeps"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/laisense.toml"
RECORDS_CONFIG = "benches/records.toml"
LIMITS = "signoff/laisense.limits.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
MISMATCH_SAMPLES = 30

# Crossings of the ranges: (name, corner, --at, what it crosses)
CROSSINGS = [
    ("slow_cold", "ss_cold_rc_nominal", None, "ss, 1.62 V, -40 C, res and cap typical"),
    ("fast_hot_low_supply", "ff_hot", "vdd=1.62", "ff, 1.62 V, 85 C, res and cap low"),
    ("slow_passives_low", "ss_rc_low", None, "ss, 1.62 V, -40 C, res and cap low"),
    ("fast_passives_high", "ff_rc_high", None, "ff, 1.98 V, 85 C, res and cap high"),
]
CROSSING_BENCHES = ["bias", "sense", "stab_rgc", "stab_int", "swing", "stab_dump", "powerdown", "channel"]

RECORDS = ["overload", "long_powerdown", "swing_step"]


class Run:
    """One signoff sim of one bench at one corner, and what it printed."""

    schematic = False

    def __init__(self, config, bench, corner, at=None, samples=None, label=None):
        self.config, self.bench, self.corner, self.at, self.samples = config, bench, corner, at, samples
        self.label = label or corner
        self.code = None
        self.cpu_s = None
        self.figures = {}
        self.rows = []
        self.output = ""

    def command(self, out):
        command = ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--out", out]
        if self.at:
            command += ["--at", self.at]
        if self.samples is not None:
            command += ["--samples", str(self.samples)]
        if self.schematic:
            command.append("--schematic")
        return command

    def folder(self, base):
        name = f"{self.bench}_{self.label}"
        return os.path.join(base, re.sub(r"[^A-Za-z0-9_.-]", "_", name))


def parse_output(run):
    """Figures and row lines as signoff sim printed them."""
    prefix = re.compile(rf"^{re.escape(run.bench)} (\S+[^:]*): (.*)$")
    for line in run.output.splitlines():
        match = prefix.match(line)
        if match:
            condition = match.group(1)
            for item in match.group(2).split(", "):
                name, separator, value = item.partition("=")
                if separator:
                    run.figures.setdefault(name.strip(), {})[condition] = value.strip()
        elif line.startswith("row "):
            run.rows.append(line.strip())


def stretch_rows(limits_path):
    with open(os.path.join(ROOT, limits_path), "rb") as handle:
        limits = tomllib.load(handle)
    return {spec["name"] for spec in limits.get("spec", []) if spec.get("stretch")}


def failures_of(run, stretch):
    """Problems of one run: a failed command, or a row that signoff did not print as met."""
    problems = []
    if run.code != 0:
        problems.append(f"signoff sim exited with {run.code}")
    if not run.figures:
        problems.append("no figures printed")
    for row in run.rows:
        match = re.match(r"row (\S+), (.*)$", row)
        if not match:
            problems.append(f"unread row line: {row}")
            continue
        name, status = match.groups()
        if re.match(r"met( on [^:]*)?: ", status) or name in stretch:
            continue
        problems.append(row)
    return problems


def execute(run, base):
    folder = run.folder(base)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    print(f"running {run.bench} at {run.label}", flush=True)

    # wait for the run with wait4, whose resource use covers the simulators it waited for
    with open(folder + ".log", "w") as handle:
        process = subprocess.Popen(run.command(folder), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    run.code = process.returncode
    run.cpu_s = usage.ru_utime + usage.ru_stime
    with open(folder + ".log") as handle:
        run.output = handle.read()
    parse_output(run)
    print(f"done {run.bench} at {run.label}: exit {run.code}", flush=True)
    return run


def plan(mode):
    """The runs of a sweep."""
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    if mode == "corners":
        # the mismatch bench runs once at each corner on the nominal draw, and 30 times at tt
        # A bench on which no corner bears runs once.
        runs = [Run(CONFIG, bench["name"], corner, samples=0 if bench["name"] == "mismatch" else None)
                for bench in benches for corner in (CORNERS[:1] if "no_corners" in bench else CORNERS)]
        runs.append(Run(CONFIG, "mismatch", "tt", samples=MISMATCH_SAMPLES, label="tt_30_samples"))
        return runs
    if mode == "crossings":
        return [Run(RECORDS_CONFIG, bench, corner, at=at, label=name)
                for name, corner, at, _ in CROSSINGS for bench in CROSSING_BENCHES]
    return [Run(RECORDS_CONFIG, bench, corner) for bench in RECORDS for corner in CORNERS]


def table(runs):
    """A markdown table of one bench's figures, a column per run."""
    names = []
    for run in runs:
        names += [name for name in run.figures if name not in names]
    columns = []
    for run in runs:
        conditions = sorted({condition for values in run.figures.values() for condition in values})
        columns += [(run, condition) for condition in conditions] or [(run, run.label)]
    lines = ["| Figure | " + " | ".join(condition for _, condition in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for name in names:
        cells = [run.figures.get(name, {}).get(condition, "") for run, condition in columns]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    # the CPU time goes under each run's first column
    cells, seen = [], set()
    for run, _ in columns:
        cells.append(f"{run.cpu_s:.0f}" if run.cpu_s is not None and id(run) not in seen else "")
        seen.add(id(run))
    lines.append("| CPU time of the run, s | " + " | ".join(cells) + " |")
    return lines


INTRODUCTIONS = {
    "corners": "This file is written by `make corners` (tools/sweep.py). It holds every figure that each "
               "bench printed at tt, ss_cold and ff_hot, and the worst of 30 mismatch samples at tt, from "
               "`signoff sim` on the schematic (or the extracted core where the configuration gives its "
               "layout). The row lines are signoff's own.",
    "crossings": "This file is written by `make crossings` (tools/sweep.py). Each block's short bench and the "
                 "channel ran once at the crossings of the ranges below, outside CI, with `signoff sim` on "
                 "benches/records.toml. The row lines are signoff's own, judged against the same limits.",
    "records": "This file is written by `make records` (tools/sweep.py). The overload steps, the wake-up "
               "after a long power-down and the swing limiter's steps are too long for CI, so they run here at tt, ss_cold and ff_hot with "
               "`signoff sim` on benches/records.toml. They are recorded and gate nothing.",
}
EXTRACTED = ("These runs simulate Magic's extraction of the drawn core, laisense_core, through its layout key in "
             "signoff/laisense.toml (which benches/records.toml includes), and every other block as a schematic. "
             "signoff's row lines read \"on the schematic\" in every `signoff sim` run; the cells that a run "
             "simulated as schematics are the ones it names after \"Schematic of\" in its log.")
KEPT_SECTIONS = ["\n## Envelope record\n"]
TITLES = {"corners": "Corner runs", "crossings": "Crossings of the ranges", "records": "Records"}


def write_document(mode, runs, stretch, path):
    lines = [f"# {TITLES[mode]}", "", INTRODUCTIONS[mode], ""]
    if Run.schematic:
        lines += ["These runs simulate the schematic of every block, the drawn core included (`--schematic`).", ""]
    else:
        lines += [EXTRACTED, ""]
    if mode == "crossings":
        lines += ["| Crossing | Corner | Conditions |", "|---|---|---|"]
        lines += [f"| {name} | {corner}{' ' + at if at else ''} | {text} |" for name, corner, at, text in CROSSINGS]
        lines.append("")
    failed = []
    for bench in dict.fromkeys(run.bench for run in runs):
        bench_runs = [run for run in runs if run.bench == bench]
        lines += [f"## {bench}", ""]
        lines += [f"Command: `{' '.join(run.command('OUT'))}`" for run in bench_runs[:1]]
        lines.append("")
        lines += table(bench_runs)
        rows = [f"- {run.label}: {row}" for run in bench_runs for row in run.rows]
        if rows:
            lines += [""] + rows
        lines.append("")
        failed += [(run, problem) for run in bench_runs for problem in failures_of(run, stretch)]
    lines += ["## Failures", ""]
    lines += [f"- {run.bench} at {run.label}: {problem}" for run, problem in failed] or ["None."]
    text = "\n".join(lines) + "\n"

    # Keep the sections that other targets write, such as make envelope's record
    if os.path.isfile(path):
        with open(path) as handle:
            old = handle.read()
        kept = [old.index(heading) for heading in KEPT_SECTIONS if heading in old]
        if kept:
            text += old[min(kept):]
    with open(path, "w") as handle:
        handle.write(text)
    return failed


def main():
    parser = argparse.ArgumentParser(description="Run laisense benches over corners, crossings or records")
    parser.add_argument("mode", choices=["corners", "crossings", "records"])
    parser.add_argument("-j", "--jobs", type=int, default=4, help="simultaneous runs")
    parser.add_argument("--doc", help="markdown file to write (default doc/MODE.md)")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of the drawn core too")
    arguments = parser.parse_args()

    Run.schematic = arguments.schematic
    runs = plan(arguments.mode)
    base = os.path.join(ROOT, "build", arguments.mode + ("_schematic" if arguments.schematic else ""))
    print(f"{arguments.mode}: {len(runs)} runs, {arguments.jobs} at a time, logs in {base}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        finished = list(pool.map(lambda run: execute(run, base), runs))

    path = arguments.doc or os.path.join(ROOT, "doc", f"{arguments.mode}.md")
    failed = write_document(arguments.mode, finished, stretch_rows(LIMITS), path)
    print(f"{arguments.mode}: wrote {path}, {len(failed)} failures", flush=True)
    for run, problem in failed:
        print(f"  {run.bench} at {run.label}: {problem}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
