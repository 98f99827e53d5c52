"""Tests of the sweep's reading of signoff sim output"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import sweep  # noqa: E402

NOISE_OUTPUT = """noise tt temp=27: in_rms_na=31.291, filter_resistor_na=15.878
noise tt temp=85: in_rms_na=31.517, filter_resistor_na=15.73
row noise, met on the schematic: 31.5167 nA (at most 40) at tt temp=85; 2 values from 31.291 to 31.517
row noise_stretch, missed on the schematic: 31.5167 nA (at most 25) at tt temp=85; 2 values, 2 outside
Not a sign-off. Schematic of laisense_bias; runs in build/corners/noise_tt/spec
"""


def finished(output, code=0, bench="noise"):
    run = sweep.Run(sweep.CONFIG, bench, "tt")
    run.code, run.output = code, output
    sweep.parse_output(run)
    return run


def test_figures_by_condition():
    run = finished(NOISE_OUTPUT)
    assert run.figures["in_rms_na"] == {"tt temp=27": "31.291", "tt temp=85": "31.517"}
    assert run.figures["filter_resistor_na"]["tt temp=85"] == "15.73"
    assert len(run.rows) == 2


def test_missed_stretch_row_is_no_failure():
    assert sweep.failures_of(finished(NOISE_OUTPUT), {"noise_stretch"}) == []


def test_missed_binding_row_is_a_failure():
    problems = sweep.failures_of(finished(NOISE_OUTPUT.replace("row noise, met", "row noise, missed")),
                                 {"noise_stretch"})
    assert len(problems) == 1
    assert problems[0].startswith("row noise, missed")


def test_met_row_of_a_bench_without_corners_is_no_failure():
    output = "rtl tt: failures=0\nrow logic_bench, met: 0 (at most 0) at tt\n"
    assert sweep.failures_of(finished(output, bench="rtl"), set()) == []


def test_missed_row_of_a_bench_without_corners_is_a_failure():
    output = "rtl tt: failures=3\nrow logic_bench, missed: 3 (at most 0) at tt\n"
    assert sweep.failures_of(finished(output, bench="rtl"), set()) == ["row logic_bench, missed: 3 (at most 0) at tt"]


def test_benches_without_corners_run_once():
    runs = sweep.plan("corners")
    assert [run.corner for run in runs if run.bench == "rtl"] == ["tt"]
    assert [run.corner for run in runs if run.bench == "channel"] == sweep.CORNERS
    assert [run.samples for run in runs if run.bench == "mismatch"] == [0, 0, 0, sweep.MISMATCH_SAMPLES]


def test_unmeasured_row_is_a_failure():
    output = "channel tt: cint_pf=8.0\nrow wakeup, not measured: 1 of 1 runs gave no value\n"
    assert sweep.failures_of(finished(output, bench="channel"), set()) == ["row wakeup, not measured: "
                                                                           "1 of 1 runs gave no value"]


def test_failed_command_and_silence_are_failures():
    problems = sweep.failures_of(finished("", code=1), set())
    assert "signoff sim exited with 1" in problems
    assert "no figures printed" in problems


def test_other_bench_lines_are_not_taken():
    run = finished("sense tt: deviation_mv=3.2\n" + NOISE_OUTPUT)
    assert "deviation_mv" not in run.figures


def test_table_has_a_column_per_condition():
    lines = sweep.table([finished(NOISE_OUTPUT)])
    assert lines[0] == "| Figure | tt temp=27 | tt temp=85 |"
    assert "| in_rms_na | 31.291 | 31.517 |" in lines
    assert lines[-1].startswith("| CPU time of the run, s |")


def test_records_keep_the_envelope_section(tmp_path):
    path = tmp_path / "records.md"
    path.write_text("# Records\n\nold tables\n\n## Envelope record\n\nfloor -19.4 dBFS\n")
    sweep.write_document("records", [], {}, str(path))
    text = path.read_text()
    assert "old tables" not in text
    assert text.count("## Envelope record") == 1
    assert text.endswith("## Failures\n\nNone.\n\n## Envelope record\n\nfloor -19.4 dBFS\n")


def test_records_without_an_envelope_section(tmp_path):
    path = tmp_path / "records.md"
    path.write_text("# Records\n\nold tables\n")
    sweep.write_document("records", [], {}, str(path))
    assert path.read_text().endswith("## Failures\n\nNone.\n")
