"""Tests of the decimator's flow figures on report excerpts"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
FIGURES = os.path.join(ROOT, "flow", "figures.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run_figures(*arguments):
    return subprocess.run([sys.executable, FIGURES, *arguments], capture_output=True, text=True)


def test_slacks_of_one_corner():
    print("reading the slow corner")
    slacks = figures.read_slacks(case("flow_timing_slow.rpt"), "slow")
    assert slacks == {"setup_slack_ns": pytest.approx(4.5307), "hold_slack_ns": pytest.approx(0.6401)}


def test_negative_slack_keeps_its_sign():
    slacks = figures.read_slacks(case("flow_timing_fast.rpt"), "fast")
    assert slacks["hold_slack_ns"] == pytest.approx(-0.0213)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    print(f"corners in the order {order}")
    reports = {corner: case(f"flow_timing_{corner}.rpt") for corner in order}
    worst, _ = figures.worst_of_corners(reports)
    assert worst["setup_slack_ns"] == pytest.approx(4.5307)
    assert worst["hold_slack_ns"] == pytest.approx(-0.0213)


def test_report_of_another_corner_fails():
    with pytest.raises(figures.FigureError):
        figures.read_slacks(case("flow_timing_fast.rpt"), "slow")


@pytest.mark.parametrize("name", ["flow_timing_garbled.rpt", "flow_timing_unconstrained.rpt",
                                  "flow_timing_missing.rpt", "flow_cells.rpt"])
def test_bad_timing_report_fails(name):
    print(f"timing report {name}")
    with pytest.raises(figures.FigureError):
        figures.read_slacks(case(name), "slow")


def test_route_violations():
    assert figures.read_route_violations(case("flow_route.json")) == 3


@pytest.mark.parametrize("name", ["flow_route_truncated.json", "flow_route_no_total.json",
                                  "flow_route_missing.json"])
def test_bad_route_metrics_fail(name):
    print(f"router metrics {name}")
    with pytest.raises(figures.FigureError):
        figures.read_route_violations(case(name))


def test_cells_leave_out_fill_and_taps():
    cells = figures.read_cells(case("flow_cells.rpt"))
    assert cells["cell_count"] == 55
    assert cells["area_um2"] == pytest.approx(713.184)
    assert cells["physical"] == {"CORE_SPACER": 179, "CORE_WELLTAP": 25}


@pytest.mark.parametrize("name", ["flow_cells_garbled.rpt", "flow_cells_missing.rpt",
                                  "flow_timing_slow.rpt"])
def test_bad_cell_report_fails(name):
    print(f"cell report {name}")
    with pytest.raises(figures.FigureError):
        figures.read_cells(case(name))


def test_command_prints_the_figures():
    result = run_figures("--route", case("flow_route.json"), "--cells", case("flow_cells.rpt"),
                         "--timing", f"fast={case('flow_timing_fast.rpt')}",
                         f"slow={case('flow_timing_slow.rpt')}")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "route_violations = 3" in lines
    assert "setup_slack_ns = 4.5307" in lines
    assert "hold_slack_ns = -0.0213" in lines
    assert "cell_count = 55" in lines
    assert "area_um2 = 713.18" in lines


@pytest.mark.parametrize("timing", [["slow=" + case("flow_timing_garbled.rpt")],
                                    ["slow=" + case("flow_timing_slow.rpt"),
                                     "fast=" + case("flow_timing_missing.rpt")],
                                    [case("flow_timing_slow.rpt")]])
def test_command_fails_on_a_bad_report(timing):
    result = run_figures("--route", case("flow_route.json"), "--cells", case("flow_cells.rpt"),
                         "--timing", *timing)
    print(result.stderr)
    assert result.returncode != 0
    assert "_slack_ns =" not in result.stdout
