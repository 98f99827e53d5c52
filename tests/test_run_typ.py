"""Tests of the current argument of make typ"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import run_typ  # noqa: E402


@pytest.mark.parametrize("text, amperes", [("40u", 40e-6), ("4e-5", 40e-6), ("0", 0.0), ("120u", 120e-6),
                                            ("0.05m", 50e-6), ("90uA", 90e-6)])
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
