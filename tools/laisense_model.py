"""laisense channel model: density from block figures

Charge balance on Cint over many cycles, with every current taken at SUM's level:

    gain * Iin + leakage = IFLOOR + d * (IDAC + pulse_charge / period)

so that

    d = (gain * Iin + leakage - IFLOOR) / (IDAC + pulse_charge / period)

gain and leakage describe the input stage (the current it draws out of SUM for a current
Iin out of SENSE, and what it draws at Iin = 0 beyond its own keep-alive), IFLOOR and IDAC
are the cells' currents into SUM, and pulse_charge is the charge that each IDAC pulse
gains (or loses, if negative) in switching beyond IDAC times one period.
"""

import os

PARAMETERS = ["gain", "leakage_a", "ifloor_a", "idac_a", "pulse_charge_c", "cint_f", "period_s"]


class ModelError(Exception):
    """Parameters that the model cannot use."""


def density(iin, parameters):
    """Mean density of the bitstream for a current Iin out of SENSE, before saturation."""
    feedback = parameters["idac_a"] + parameters["pulse_charge_c"] / parameters["period_s"]
    if feedback <= 0:
        raise ModelError(f"IDAC of {feedback:.3e} A per cycle cannot balance any input")
    return (parameters["gain"] * iin + parameters["leakage_a"] - parameters["ifloor_a"]) / feedback


def write_parameters(path, parameters):
    """Write parameters as 'name value' lines, one per line, for this model and the SystemVerilog one."""
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {parameters[name]:.9e}\n")


def read_parameters(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2 or fields[0] not in PARAMETERS:
                raise ModelError(f"{path}:{number}: unreadable line '{line.strip()}'")
            try:
                parameters[fields[0]] = float(fields[1])
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return parameters
