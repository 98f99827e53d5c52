"""Tests of the datasheet plots' readers"""

import os
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools")
sys.path.insert(0, TOOLS)

import plot_datasheet as plots  # noqa: E402

POST_LOG = """reading /some/run
Cint from the replica = 8.0389 pF
segment 50uA: Iin 49.306 uA, 29 ones in 64 cycles, density 0.44222, error -0.084 %FS, mean word 3.625
segment 90uA: Iin 89.993 uA, 54 ones in 64 cycles, density 0.85005, error +0.012 %FS, mean word 6.750
segment 10uA: Iin 10.013 uA, 4 ones in 64 cycles, density 0.05006, error -0.007 %FS, mean word 0.500
wake_ns = 445.0
"""

HEADER = " time v(bit) v(word2) v(word1) v(word0) v(ready) v(pd) v(sense)\n"


def write(folder, name, text):
    path = os.path.join(str(folder), name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_segments(tmp_path):
    write(tmp_path, "post.log", POST_LOG)
    assert plots.read_segments(str(tmp_path)) == [(10.013, 0.05006), (49.306, 0.44222), (89.993, 0.85005)]


@pytest.mark.parametrize("line", ["segment 50uA: Iin 49.3x uA, density 0.44222, error 0",
                                  "segment 50uA: Iin 49.306 uA, 29 ones in 64 cycles, error -0.084 %FS"])
def test_garbled_segment_fails(tmp_path, line):
    write(tmp_path, "post.log", POST_LOG + line + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_segments(str(tmp_path))


def test_no_segments_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_segments(str(tmp_path))
    write(tmp_path, "post.log", "wake_ns = 445.0\n")
    with pytest.raises(plots.PlotError):
        plots.read_segments(str(tmp_path))


def test_model_points_in_microamps(tmp_path):
    path = write(tmp_path, "tt.txt", "5e-05 0.4494606\n1e-05 0.0499401\n")
    points = plots.read_model_points(path)
    assert [point[0] for point in points] == pytest.approx([10.0, 50.0])
    assert [point[1] for point in points] == pytest.approx([0.0499401, 0.4494606])
    bad = write(tmp_path, "bad.txt", "5e-05 0.44 1\n")
    with pytest.raises(plots.PlotError):
        plots.read_model_points(bad)
    with pytest.raises(plots.PlotError):
        plots.read_model_points(write(tmp_path, "empty.txt", ""))


def test_ideal_density():
    assert plots.ideal_density(50.0) == pytest.approx(0.45)
    assert plots.ideal_density(5.0) == pytest.approx(0.0)


def test_wake_trace(tmp_path):
    # Release at 100 ns, word 6 (binary 110) from 300 ns, READY from 400 ns
    rows = []
    for step in range(0, 1500, 100):
        time = step * 1e-9
        word = 1.8 if step >= 300 else 0.0
        rows.append(f"{time:.3e} 0 {word} {word} 0 {1.8 if step >= 400 else 0} {1.8 if step < 100 else 0} 0.6")
    path = write(tmp_path, "channel.txt", HEADER + "\n".join(rows) + "\n")
    columns = plots.read_wrdata(path, plots.WAKE_COLUMNS)
    trace = plots.wake_trace(columns, 100e-9, 1.8)
    assert trace["time_ns"][0] == pytest.approx(-100.0)
    assert trace["time_ns"][-1] == pytest.approx(1200.0)
    assert trace["pd"][:2] == [1, 0]
    assert trace["word"][trace["time_ns"].index(pytest.approx(100.0))] == 0
    assert trace["word"][trace["time_ns"].index(pytest.approx(200.0))] == 6
    assert trace["ready"][trace["time_ns"].index(pytest.approx(200.0))] == 0
    assert trace["ready"][trace["time_ns"].index(pytest.approx(300.0))] == 1


def test_wake_run_too_short_fails(tmp_path):
    rows = [f"{step * 1e-9:.3e} 0 0 0 0 0 0 0.6" for step in range(0, 1000, 100)]
    path = write(tmp_path, "channel.txt", HEADER + "\n".join(rows) + "\n")
    with pytest.raises(plots.PlotError):
        plots.wake_trace(plots.read_wrdata(path, plots.WAKE_COLUMNS), 100e-9, 1.8)


def test_garbled_wrdata_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(write(tmp_path, "a.txt", " time v(bit)\n0 0\n1e-9 0\n"), plots.WAKE_COLUMNS)
    ragged = HEADER + "0 0 0 0 0 0 0 0.6\n1e-9 0 0 0 0 0.6\n"
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(write(tmp_path, "b.txt", ragged), plots.WAKE_COLUMNS)
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(str(tmp_path / "none.txt"), plots.WAKE_COLUMNS)


def test_supply_points(tmp_path):
    write(tmp_path, "run.log", "supply_ua_per_v_100k=  3.3e+00\nsupply_ua_per_v_2meg5 = 3.35975\n"
          "supply_ua_per_v_1meg = 6.6174\nsupply_ua_per_v = 6.6174\n")
    frequencies, values, swept = plots.read_supply(str(tmp_path))
    assert frequencies == pytest.approx([1e5, 1e6, 2.5e6])
    assert values == pytest.approx([3.3, 6.6174, 3.35975])
    assert not swept


def test_supply_sweep_is_preferred(tmp_path):
    write(tmp_path, "run.log", "supply_ua_per_v_1meg = 6.6174\n")
    write(tmp_path, "supply_sweep.txt", " 1.0e+04  2.9 \n 1.0e+05  3.3 \n")
    assert plots.read_supply(str(tmp_path)) == ([1e4, 1e5], [2.9, 3.3], True)


def test_supply_without_figures_fails(tmp_path):
    write(tmp_path, "run.log", "supply_ua_per_v = 6.6174\n")
    with pytest.raises(plots.PlotError):
        plots.read_supply(str(tmp_path))
    write(tmp_path, "run.log", "supply_ua_per_v_1meg = -1\n")
    with pytest.raises(plots.PlotError):
        plots.read_supply(str(tmp_path))


def test_spice_frequency():
    assert plots.spice_frequency("100k") == pytest.approx(1e5)
    assert plots.spice_frequency("2meg5") == pytest.approx(2.5e6)
    with pytest.raises(plots.PlotError):
        plots.spice_frequency("2m5")


def test_noise_density(tmp_path):
    path = write(tmp_path, "noise_density.txt", " 1.0e+04  4.26e-11 \n 1.12e+04  4.17e-11 \n")
    assert plots.read_noise_density(path) == ([1e4, 1.12e4], [4.26e-11, 4.17e-11])


@pytest.mark.parametrize("text", [" 1.0e+04  4.26e-11 \n 1.0e+04  4.17e-11 \n", " 1.0e+04  -4.26e-11 \n",
                                  " 1.0e+04  4.26e-11  0\n", " 1.0e+04  nan\n", ""])
def test_garbled_noise_density_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_noise_density(write(tmp_path, "noise_density.txt", text))


def test_source(tmp_path):
    extracted = tmp_path / "extracted"
    schematic = tmp_path / "schematic"
    extracted.mkdir()
    schematic.mkdir()
    write(extracted, "cells.spice", "* The cells of bench channel\n* laisense_core, extracted by Magic\n.subckt a\n")
    write(schematic, "cells.spice", "* The cells of bench channel\n.subckt a\n")
    assert plots.source_of(str(extracted)) == "extracted"
    assert plots.source_of(write(schematic, "noise_density.txt", "")) == "schematic"
    with pytest.raises(plots.PlotError):
        plots.source_of(str(tmp_path))
