#!/usr/bin/env python3
"""laisense transfer error from block figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import laisense_measure as measure  # noqa: E402
import laisense_model as model  # noqa: E402

BLOCK_KEYS = ["gain", "leakage", "ifloor", "idac", "pulse_charge", "cint", "plan_period", "loss_zero", "loss_full"]
CURRENTS_A = [10e-6, 50e-6, 90e-6]


def parameters_from(blocks):
    """Model parameters from the figures that the blocks deck printed."""
    return {
        "gain": blocks["gain"],
        "leakage_a": blocks["leakage"],
        "ifloor_a": blocks["ifloor"],
        "idac_a": blocks["idac"],
        "pulse_charge_c": blocks["pulse_charge"],
        "cint_f": blocks["cint"],
        "period_s": blocks["plan_period"],
    }


def sensed_current(source, blocks):
    """Current out of SENSE for a sense device's source current, from the losses at 0 and 100 uA."""
    loss = blocks["loss_zero"] + (blocks["loss_full"] - blocks["loss_zero"]) * source / 100e-6
    return source - loss


def transfer_errors(parameters):
    """Model density against (Iin - 5 uA)/100 uA at each test current, in %FS."""
    return [measure.transfer_error_pct(model.density(iin, parameters), iin) for iin in CURRENTS_A]


def main():
    folder = measure.run_folder("Transfer error of the laisense model on block figures")
    try:
        blocks = measure.read_plan(os.path.join(folder, "blocks.txt"), BLOCK_KEYS)
        parameters = parameters_from(blocks)
        errors = transfer_errors(parameters)
        model.write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)
    except (measure.MeasureError, model.ModelError) as problem:
        print(f"mismatch measurement failed: {problem}")
        return 1

    print(f"input stage gain {parameters['gain']:.5f}, leakage {parameters['leakage_a'] * 1e9:.2f} nA, "
          f"IFLOOR {parameters['ifloor_a'] * 1e6:.4f} uA, IDAC {parameters['idac_a'] * 1e6:.3f} uA, "
          f"pulse charge {parameters['pulse_charge_c'] * 1e15:.2f} fC, Cint {parameters['cint_f'] * 1e12:.3f} pF")
    print(f"sense device loss {blocks['loss_zero'] * 1e9:.1f} nA at 0 uA, {blocks['loss_full'] * 1e9:.1f} nA at 100 uA")
    for iin, error in zip(CURRENTS_A, errors):
        print(f"model at {iin * 1e6:.0f} uA: error {error:+.4f} %FS")
    print(f"transfer_error_pct = {abs(measure.worst_abs(errors)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
