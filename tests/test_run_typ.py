"""Tests of the current argument of make typ"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import run_typ  # noqa: E402


@pytest.mark.parametrize("text, amperes", [("40u", 40e-6), ("4e-5", 40e-6), ("0", 0.0), ("120u", 120e-6),
                                            ("0.05m", 50e-6), ("90uA", 90e-6),
                                            ("40U", 40e-6), ("0.05M", 50e-6), ("90UA", 90e-6)])
def test_currents_in_range(text, amperes):
    assert run_typ.parse_current(text) == pytest.approx(amperes)


@pytest.mark.parametrize("text", ["150u", "-5u", "121u", "0.2m"])
def test_currents_out_of_range(text):
    with pytest.raises(ValueError, match="outside"):
        run_typ.parse_current(text)


@pytest.mark.parametrize("text", ["abc", "", "40 u", "4O u", "40x"])
def test_malformed_currents(text):
    with pytest.raises(ValueError, match="not a current"):
        run_typ.parse_current(text)


def run_check(iin, environment):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "run_typ.py"), f"--iin={iin}", "--check"],
                          capture_output=True, text=True, env=environment)


def test_missing_kit_is_named():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_check("40u", environment)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stdout


def test_wrong_kit_folder_is_named(tmp_path):
    result = run_check("40u", dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert result.returncode == 2
    assert "holds no sky130A" in result.stdout


def test_bad_current_is_refused_before_the_kit():
    result = run_check("40x", dict(os.environ, PDK_ROOT="/nonexistent"))
    assert result.returncode == 2
    assert "not a current" in result.stdout


def test_make_checks_before_it_builds():
    # the first command of make typ is the check, ahead of the decimator build
    result = subprocess.run(["make", "-n", "--no-print-directory", "-C", ROOT, "typ", "IIN=40u"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    commands = [line for line in result.stdout.splitlines() if line.strip()]
    assert "--check" in commands[0]
