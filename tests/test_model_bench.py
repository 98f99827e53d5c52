"""Tests of the model bench's comparison and decks"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import laisense_model as model  # noqa: E402
import model_bench  # noqa: E402

NOMINAL = {"gain": 1.0, "leakage_a": 0.0, "ifloor_a": 5e-6, "idac_a": 100e-6, "pulse_charge_c": 0.0,
           "cint_f": 8e-12, "period_s": 25e-9}


def test_agreement_known_answer():
    figure = model_bench.agreement({"10uA": 0.050, "50uA": 0.452, "90uA": 0.849},
                                   {"10uA": 0.049, "50uA": 0.450, "90uA": 0.850})
    assert figure == pytest.approx(0.2)


def test_agreement_takes_the_worst_in_either_order():
    assert model_bench.agreement({"a": 0.50, "b": 0.10}, {"a": 0.49, "b": 0.13}) == pytest.approx(3.0)
    assert model_bench.agreement({"a": 0.10, "b": 0.50}, {"a": 0.13, "b": 0.49}) == pytest.approx(3.0)
    assert model_bench.agreement({"a": 0.45}, {"a": 0.46}) == pytest.approx(1.0)


def test_agreement_needs_the_same_currents():
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement({"10uA": 0.05, "50uA": 0.45}, {"10uA": 0.05, "90uA": 0.85})
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement({}, {})


def write_case(folder):
    (folder / "rig.spi").write_text("VDD vdd 0 {vdd}\nR1 vdd 0 1k\n")
    (folder / "bench.sp").write_text("bench title\n.param vdd=1.8\n.include rig.spi\n.op\n.end\n")
    (folder / "header.spice").write_text("* ss\n.temp -40\n.param vdd=1.62\n")
    (folder / "cells.spice").write_text("* cells\n")


def test_deck_inlines_and_ends_with_the_corner(tmp_path):
    write_case(tmp_path)
    deck = model_bench.write_deck(str(tmp_path / "bench.sp"), str(tmp_path / "run"),
                                  str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
    lines = open(deck).read().splitlines()
    assert lines[0] == "bench title"
    assert "R1 vdd 0 1k" in lines
    assert lines[-2:] == [".param vdd=1.62", ".end"]
    assert lines.index(".param vdd=1.8") < lines.index(".param vdd=1.62")


def test_deck_with_a_missing_include_fails(tmp_path):
    write_case(tmp_path)
    os.remove(tmp_path / "rig.spi")
    with pytest.raises(model_bench.BenchError):
        model_bench.write_deck(str(tmp_path / "bench.sp"), str(tmp_path / "run"),
                               str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


def test_deck_without_an_end_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "bench.sp").write_text("bench title\n.include rig.spi\n.op\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.write_deck(str(tmp_path / "bench.sp"), str(tmp_path / "run"),
                               str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_bench.compile_model(str(tmp_path_factory.mktemp("model")))


@pytest.mark.parametrize("iin, expected", [(10e-6, 0.05), (50e-6, 0.45), (90e-6, 0.85)])
def test_model_density_known_answer(program, tmp_path, iin, expected):
    path = tmp_path / "parameters.txt"
    model.write_parameters(str(path), NOMINAL)
    assert model_bench.model_density(program, str(path), iin) == pytest.approx(expected, abs=2e-4)


def test_model_density_follows_idac(program, tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(str(path), dict(NOMINAL, idac_a=50e-6))
    assert model_bench.model_density(program, str(path), 30e-6) == pytest.approx(0.5, abs=2e-4)


def test_model_with_a_garbled_parameter_file_fails(program, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("gain 1.0\nidac_a lots\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.model_density(program, str(path), 50e-6)


def test_model_with_a_missing_parameter_file_fails(program, tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.model_density(program, str(tmp_path / "none.txt"), 50e-6)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "agreement_pct" not in result.stdout
