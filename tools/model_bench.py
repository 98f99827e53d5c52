#!/usr/bin/env python3
"""laisense model bench"""

import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import channel_post  # noqa: E402
import laisense_measure as measure  # noqa: E402
import laisense_model as model  # noqa: E402
import mismatch_post  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS_DECK = os.path.join(ROOT, "benches", "mismatch.sp")
CHANNEL_DECK = os.path.join(ROOT, "benches", "channel.sp")
MODEL_SOURCES = [os.path.join(ROOT, "model", "laisense_density.sv"),
                 os.path.join(ROOT, "model", "laisense_model.sv"),
                 os.path.join(ROOT, "rtl", "laisense_decimator.sv")]

# Source current of the sense device in each segment of benches/channel.sp
SEGMENT_SOURCES = {"10uA": 10e-6, "50uA": 50e-6, "90uA": 90e-6}

# With the charge left on Cint taken into the count, the model's quantization error is
# about 1/MODEL_CYCLES of full scale.
MODEL_CYCLES = 16384
CHANNEL_MINUTES = 55
BLOCKS_MINUTES = 20

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    """A run of the model bench that failed."""


def inline(path):
    """A deck's lines with every .include of the project's own files written in place."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                included = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1).strip('"')))
                if not os.path.isfile(included):
                    raise BenchError(f"{path}: included file {included} is missing")
                lines += inline(included)
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def write_deck(source, folder, header, netlist):
    """The run deck of a bench deck: its title, the corner's header and cells, then its body.

    The header's parameters are written again after the body, because a deck sets vdd for
    plain runs and the last definition is the one ngspice keeps.
    """
    os.makedirs(folder, exist_ok=True)
    lines = inline(source)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{source}: no .end line")
    with open(header) as handle:
        corner_parameters = [line for line in handle if line.lower().startswith(".param")]
    if not any(line.split()[1].startswith("vdd=") for line in corner_parameters):
        raise BenchError(f"{header}: no vdd parameter")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(lines[0])
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.writelines(lines[1:ends[-1]])
        handle.writelines(corner_parameters)
        handle.write(".end\n")
    return deck


def start_ngspice(deck):
    folder = os.path.dirname(deck)
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def wait_ngspice(name, run, minutes):
    process, log = run
    try:
        code = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    finally:
        log.close()
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}, see {log.name}")
    with open(log.name) as handle:
        text = handle.read()
    for problem in ("Error", "error:", "Timestep too small", "doAnalyses"):
        if problem in text:
            raise BenchError(f"{name}: ngspice reported '{problem}', see {log.name}")


def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, "density.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", program] + MODEL_SOURCES,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def model_density(program, parameters_path, iin):
    """Density of the SystemVerilog model for a current Iin out of SENSE."""
    result = subprocess.run(["vvp", "-n", program, f"+parameters={parameters_path}", f"+iin={iin:.9e}",
                             f"+cycles={MODEL_CYCLES}"], capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output.upper() or "ERROR" in output.upper():
        raise BenchError(f"model run at {iin * 1e6:.3f} uA failed:\n{output}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    try:
        return float(figures["density"])
    except (KeyError, ValueError):
        raise BenchError(f"model run at {iin * 1e6:.3f} uA printed no density:\n{output}") from None


def agreement(model_densities, channel_densities):
    """Largest difference of the model's density from the transistors', in %FS, over the currents."""
    if set(model_densities) != set(channel_densities) or not model_densities:
        raise BenchError("the model and the channel were not run at the same currents")
    return max(abs(model_densities[name] - channel_densities[name]) * 100 for name in model_densities)


def main():
    started = time.time()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set; it runs under signoff")
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model bench at {corner} in {folder}")

    runs = []
    try:
        # Start the channel, then the block benches beside it
        channel_folder = os.path.join(folder, "channel")
        blocks_folder = os.path.join(folder, "blocks")
        channel_run = start_ngspice(write_deck(CHANNEL_DECK, channel_folder, header, netlist))
        runs.append(channel_run)
        blocks_run = start_ngspice(write_deck(BLOCKS_DECK, blocks_folder, header, netlist))
        runs.append(blocks_run)
        print("channel and block benches started")

        # Write the parameters from the block benches
        wait_ngspice("block benches", blocks_run, BLOCKS_MINUTES)
        blocks = measure.read_plan(os.path.join(blocks_folder, "blocks.txt"), mismatch_post.BLOCK_KEYS)
        parameters = mismatch_post.parameters_from(blocks)
        parameters_path = os.path.join(folder, "model_parameters.txt")
        model.write_parameters(parameters_path, parameters)
        print(f"block figures: gain {parameters['gain']:.5f}, leakage {parameters['leakage_a'] * 1e9:.1f} nA, "
              f"IFLOOR {parameters['ifloor_a'] * 1e6:.4f} uA, IDAC {parameters['idac_a'] * 1e6:.3f} uA, "
              f"pulse charge {parameters['pulse_charge_c'] * 1e15:.2f} fC, Cint {parameters['cint_f'] * 1e12:.3f} pF, "
              f"sense loss {blocks['loss_zero'] * 1e9:.1f} and {blocks['loss_full'] * 1e9:.1f} nA")

        # Run the model at each segment's current out of SENSE
        program = compile_model(os.path.join(folder, "model"))
        model_densities = {}
        with open(os.path.join(folder, "model_points.txt"), "w") as points:
            for name, source in SEGMENT_SOURCES.items():
                iin = mismatch_post.sensed_current(source, blocks)
                model_densities[name] = model_density(program, parameters_path, iin)
                points.write(f"{iin:.6e} {model_densities[name]:.6f}\n")
                print(f"model at {source * 1e6:.0f} uA from the sense device ({iin * 1e6:.3f} uA out of SENSE): "
                      f"density {model_densities[name]:.5f}")

        # Compare with the channel's corrected density
        wait_ngspice("channel", channel_run, CHANNEL_MINUTES)
        _, _, _, segments = channel_post.cold_segments(channel_folder)
        channel_densities = {name: segments[name]["density"] for name in SEGMENT_SOURCES}
        for name in SEGMENT_SOURCES:
            difference = (model_densities[name] - channel_densities[name]) * 100
            print(f"segment {name}: channel {channel_densities[name]:.5f} at {segments[name]['iin'] * 1e6:.3f} uA, "
                  f"model {model_densities[name]:.5f}, difference {difference:+.3f} %FS")
        figure = agreement(model_densities, channel_densities)
    except (BenchError, measure.MeasureError, model.ModelError, OSError, subprocess.SubprocessError) as problem:
        print(f"model bench failed: {problem}")
        return 1
    finally:
        # Stop a simulation left running by a failure
        for process, _ in runs:
            if process.poll() is None:
                process.kill()
                process.wait()

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"agreement_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
