#!/usr/bin/env python3
# ============================================================================
# model_params.py   model parameters from block simulations
# ============================================================================
"""Simulates the blocks that set the real-number model's parameters, at the
corner and seed of a command bench, and writes the model's parameter file.

Each deck is a testbench of the project, run on the header and netlist that
signoff hands the command, so the corner, the seed and the extracted array
are those of the run:
  benches/array.sp             element weights and the offset element
  benches/comparator_offset.sp comparator threshold with mismatch
  benches/comparator_noise.sp  comparator noise from .noise, unit capacitance
  benches/sampling_offset.sp   top-plate offset left by the sampling instant

The kT/C noise of the two top plates, each sampled at VCM, is 2 k T / C_T
in TOPM - TOPR. The total top-plate capacitance C_T is the 32 sampling
units' capacitance over their summed weight. The 32nd unit samples VIN but
is never stepped, so it takes the mean weight of the 31 unary units, which
leaves only a gain error.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import sampling_offset
from array_weights import offset_weight, weights
from convert_codes import BenchDataError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23
UNARY = 31
SAMPLING_UNITS = 32
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def netlist_cells(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error}")
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def compose(deck, header, netlist, root=ROOT):
    """The deck on signoff's header and netlist. Its own includes of cells
    that the netlist holds are dropped, as signoff drops them."""
    try:
        lines = open(deck).read().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {deck}: {error}")
    if not lines:
        raise BenchDataError(f"{deck} is empty")
    cells = netlist_cells(netlist)
    dropped = {f".include $ROOT/spice/{cell}.spice" for cell in cells}
    body = [line.replace("$ROOT", root) for line in lines[1:] if line.strip() not in dropped]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def spiceinit(directory):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(kit, name)}" for name in OSDI]
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(name, deck, header, netlist, directory):
    """Runs one deck in a folder of its own and returns its printed figures."""
    folder = os.path.join(directory, name)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(compose(deck, header, netlist))
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, HOME=folder))
    text = open(os.path.join(folder, "run.log")).read()
    if result.returncode != 0:
        raise BenchDataError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchDataError(f"{name}: {errors[0]}")
    return folder, printed(text, name)


def printed(text, name):
    """The 'name = number' lines of a program's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchDataError(f"{name}: unparsed figure {line.strip()!r}")
    return figures


def figure(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchDataError(f"{deck} printed no {name}")
    return figures[name]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def ktc_noise(sampling, unit, kelvin):
    """Rms kT/C noise of TOPM - TOPR and the top-plate capacitance, from the
    weights of the sampling units and the capacitance of one unit."""
    if len(sampling) != SAMPLING_UNITS or min(sampling) <= 0 or unit <= 0 or kelvin <= 0:
        raise BenchDataError("kT/C needs 32 positive weights, a unit capacitance and a temperature")
    total = SAMPLING_UNITS * unit / sum(sampling)
    return math.sqrt(2 * BOLTZMANN * kelvin / total), total


def parameters(corner, seed, vrefh, header, netlist, directory):
    folder, _ = simulate("array", os.path.join(ROOT, "benches", "array.sp"), header, netlist, directory)
    columns = read_table(os.path.join(folder, "array.dat"))
    element = [volts / vrefh for volts in weights(columns)]
    offset_element = offset_weight(columns) / vrefh

    _, found = simulate("comparator_offset", os.path.join(ROOT, "benches", "comparator_offset.sp"),
                        header, netlist, directory)
    threshold = figure(found, "offset_mv", "comparator_offset.sp") * 1e-3

    _, found = simulate("comparator_noise", os.path.join(ROOT, "benches", "comparator_noise.sp"),
                        header, netlist, directory)
    noise = figure(found, "noise_v", "comparator_noise.sp")
    unit = figure(found, "unit_ff", "comparator_noise.sp") * 1e-15
    kelvin = figure(found, "kelvin", "comparator_noise.sp")

    sampling = sampling_offset.measure(header, netlist, directory)

    sample = sum(element[:UNARY]) / UNARY
    ktc, total = ktc_noise(element[:UNARY] + [sample], unit, kelvin)

    values = {"corner": corner, "seed": seed}
    values.update({f"weight_{k}": weight for k, weight in enumerate(element)})
    values.update({
        "sample_weight": sample,
        "offset_weight": offset_element,
        "comparator_offset_v": threshold,
        "comparator_noise_v": noise,
        "ktc_noise_v": ktc,
        "sampling_offset_v": sampling,
    })
    return values, total


def write(path, values, note):
    with open(path, "w") as handle:
        handle.write("# almsar_model parameters, written by scripts/model_params.py\n")
        handle.write(f"# {note}\n")
        for key, value in values.items():
            text = f"{value:.9g}" if isinstance(value, float) else str(value)
            handle.write(f"{key:<22} {text}\n")


def seed_of(text, corner):
    """The run's mismatch seed, or a fixed one for a run without samples."""
    if text:
        return int(text)
    return 1 + sum(ord(char) for char in corner)


def model_file(args, blocks, output):
    """Simulates the blocks in the folder blocks and writes the parameter
    file output. Returns the values and the top-plate capacitance."""
    values, total = parameters(args.corner, seed_of(args.seed, args.corner), args.vrefh,
                               args.header, args.netlist, blocks)
    write(output, values, f"corner {args.corner}, mismatch seed {args.seed or 'none'}")
    return values, total


# ----------------------------------------------------------------------------
# Run arguments
# ----------------------------------------------------------------------------
def add_run_arguments(parser):
    """The run's folder, header, netlist, corner, seed and VREFH, which
    signoff passes in the environment."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED"))
    parser.add_argument("--vrefh", type=float, default=float(os.environ.get("SIGNOFF_VREFH", "nan")))


def check_run_arguments(args):
    for name in ("dir", "header", "netlist", "corner"):
        if not getattr(args, name):
            raise BenchDataError(f"no {name}: run under signoff or give --{name}")
    if not args.vrefh > 0:
        raise BenchDataError("no positive --vrefh")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_run_arguments(parser)
    parser.add_argument("-o", "--output", default="almsar_model.params")
    args = parser.parse_args(argv)
    try:
        check_run_arguments(args)
        _, total = model_file(args, args.dir, os.path.join(args.dir, args.output))
    except BenchDataError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print(f"top_plate_pf = {total * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
