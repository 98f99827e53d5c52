#!/usr/bin/env python3
"""laisense channel at 27 C and 1.8 V for one current"""

import argparse
import os
import re
import subprocess
import sys

TOOLS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TOOLS)
sys.path.insert(0, TOOLS)

import channel_post  # noqa: E402
import laisense_measure as measure  # noqa: E402

LEAVES = ["laisense_core", "laisense_integrator", "laisense_comparator", "laisense_bias", "laisense_clocking"]
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
PDK_NAME = "sky130A"
IIN_MAX_A = 120e-6


def parse_current(text):
    """A current in amperes from SPICE notation such as 40u or 4.5e-5."""
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munpMUNP]?)[aA]?\s*", text)
    if not match:
        raise ValueError(f"IIN={text!r} is not a current (write it as 40u or 40e-6)")
    value = float(match.group(1)) * SUFFIXES[match.group(2).lower()]
    if not 0.0 <= value <= IIN_MAX_A:
        raise ValueError(f"IIN={text} lies outside 0 to 120 uA")
    return value


def kit_root():
    """The folder that holds the kit, from PDK_ROOT."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ValueError("PDK_ROOT is not set (point it at the folder that holds sky130A, for example /opt/pdk)")
    if not os.path.isdir(os.path.join(pdk, PDK_NAME)):
        raise ValueError(f"PDK_ROOT={pdk} holds no {PDK_NAME}")
    return pdk


def compose(iin, folder, pdk):
    """Write the run deck: typical models, kit cells, the leaves and the typ bench."""
    with open(os.path.join(ROOT, "benches", "typ.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    body = re.sub(r"^\.param iin=.*$", f".param iin={iin:.6e}", body, count=1, flags=re.MULTILINE)

    # inline the rig, whose relative includes would not resolve from the run folder
    with open(os.path.join(ROOT, "benches", "channel_rig.spi")) as handle:
        rig = handle.read()
    body = body.replace(".include channel_rig.spi", rig)
    lines = ["laisense typical run",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             ".temp 27"]
    lines += [f".include {os.path.join(ROOT, 'spice', leaf + '.spice')}" for leaf in LEAVES]
    text = "\n".join(lines) + "\n" + body
    text = text.replace(".include ../spice/laisense.spice", f".include {folder}/top.spice")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(text.replace("$ROOT", ROOT))
    top = os.path.join(ROOT, "spice", "laisense.spice")
    with open(top) as handle:
        top_text = handle.read().replace("$ROOT", ROOT)
    top_text = top_text.replace(".include laisense_decimator.spice", "")
    with open(os.path.join(ROOT, "spice", "laisense_decimator.spice")) as handle:
        decimator = handle.read().replace("$ROOT", ROOT)
    with open(os.path.join(folder, "top.spice"), "w") as handle:
        handle.write(decimator + "\n" + top_text)
    return deck


def main():
    parser = argparse.ArgumentParser(description="Run the laisense channel at 27 C and 1.8 V")
    parser.add_argument("--iin", required=True, help="current out of SENSE, for example 40u")
    parser.add_argument("--check", action="store_true", help="check the current and the kit, and run nothing")
    arguments = parser.parse_args()
    try:
        iin = parse_current(arguments.iin)
        pdk = kit_root()
    except ValueError as problem:
        print(f"make typ: {problem}")
        return 2
    if arguments.check:
        print(f"make typ: Iin = {iin * 1e6:.2f} uA, kit in {pdk}")
        return 0

    folder = os.path.join(ROOT, "build", "typ")
    os.makedirs(folder, exist_ok=True)
    deck = compose(iin, folder, pdk)
    print(f"running the channel at tt with Iin = {iin * 1e6:.2f} uA in {folder}")
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"ngspice failed, see {log}")
        return 1

    try:
        plan = measure.read_plan(os.path.join(folder, "plan.txt"), channel_post.PLAN_KEYS)
        data = measure.read_wrdata(os.path.join(folder, "channel.txt"), channel_post.COLUMNS)
        cint = channel_post.replica_cint(data)
        release_edge = measure.first_edge_after(plan["plan_tedge"], plan["plan_period"], plan["plan_release_cold"])
        figures = channel_post.segment_figures(data, plan, release_edge, 5, 12, cint)
    except measure.MeasureError as problem:
        print(f"typ measurement failed: {problem}")
        return 1

    mean_word = sum(figures["words"]) / len(figures["words"])
    print(f"current out of SENSE  {figures['iin'] * 1e6:9.3f} uA")
    print(f"density               {figures['density']:9.5f}   (ideal {measure.ideal_density(figures['iin']):.5f})")
    print(f"mean word             {mean_word:9.3f}   (ideal {measure.ideal_word(figures['iin']):.3f}, "
          f"words {' '.join(str(word) for word in figures['words'])})")
    print(f"supply current        {figures['idd'] * 1e6:9.1f} uA   (sensed current excluded)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
