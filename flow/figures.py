"""laisense decimator flow figures"""

import argparse
import json
import math
import re
import sys

ROUTE_METRIC = "detailedroute__route__drc_errors"

# Fill and well taps are physical only, so they are left out of the cell count
PHYSICAL_CLASSES = ("CORE_SPACER", "CORE_WELLTAP", "ENDCAP")

# A slack this large means that no path was constrained
LARGEST_SLACK_NS = 1e6


class FigureError(Exception):
    pass


def read_route_violations(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FigureError(f"cannot read router metrics {path}: {error}")
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{path}: no count under {ROUTE_METRIC}")
    return value


def read_slacks(path, corner):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read timing report {path}: {error}")
    if f"corner {corner}" not in lines:
        raise FigureError(f"{path}: not a report of corner {corner}")

    # Take exactly one value of each slack
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = [line.split()[1:] for line in lines if line.split()[:1] == [name]]
        if len(found) != 1 or len(found[0]) != 1:
            raise FigureError(f"{path}: expected one line '{name} VALUE'")
        try:
            value = float(found[0][0])
        except ValueError:
            raise FigureError(f"{path}: {name} is not a number: {found[0][0]}")
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FigureError(f"{path}: {name} of {found[0][0]} means no constrained path")
        slacks[name] = value
    return slacks


def read_cells(path):
    pattern = re.compile(r"class (\S+) count (\d+) area_um2 ([0-9.]+)$")
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise FigureError(f"cannot read cell report {path}: {error}")
    if not lines:
        raise FigureError(f"{path}: no cells")

    # Sum every class but the physical ones
    count = 0
    area = 0.0
    physical = {}
    for line in lines:
        match = pattern.match(line)
        if not match:
            raise FigureError(f"{path}: cannot parse '{line}'")
        name, number, size = match.group(1), int(match.group(2)), float(match.group(3))
        if name.startswith(PHYSICAL_CLASSES):
            physical[name] = number
        else:
            count += number
            area += size
    if count == 0:
        raise FigureError(f"{path}: no standard cells besides fill and taps")
    return {"cell_count": count, "area_um2": area, "physical": physical}


def worst_of_corners(reports):
    corners = list(reports)
    if not corners:
        raise FigureError("no corner was timed")
    slacks = {corner: read_slacks(path, corner) for corner, path in reports.items()}
    return {
        name: min(slacks[corner][name] for corner in corners)
        for name in ("setup_slack_ns", "hold_slack_ns")
    }, slacks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the decimator's flow figures")
    parser.add_argument("--route", required=True, help="router metrics (5_2_route.json)")
    parser.add_argument("--cells", required=True, help="cell report written by flow/cells.tcl")
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=REPORT",
                        help="timing report written by flow/sta.tcl, one for each corner")
    args = parser.parse_args(argv)

    try:
        reports = {}
        for item in args.timing:
            corner, separator, path = item.partition("=")
            if not separator or not corner or not path or corner in reports:
                raise FigureError(f"bad timing argument '{item}'")
            reports[corner] = path
        worst, slacks = worst_of_corners(reports)
        violations = read_route_violations(args.route)
        cells = read_cells(args.cells)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    # Print each corner, then the figures that are judged
    for corner, values in slacks.items():
        print(f"corner {corner}: setup slack {values['setup_slack_ns']:.4f} ns, "
              f"hold slack {values['hold_slack_ns']:.4f} ns")
    physical = ", ".join(f"{name} {number}" for name, number in sorted(cells["physical"].items()))
    print(f"not counted as cells: {physical or 'none'}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"cell_count = {cells['cell_count']}")
    print(f"area_um2 = {cells['area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
