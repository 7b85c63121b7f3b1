#!/usr/bin/env python3
# ============================================================================
# model_agreement.py   model codes against transistor codes, eight levels
# ============================================================================
"""Runs after the convert testbench. It simulates the blocks that set the
model's parameters at the same corner (scripts/model_params.py), converts
the eight levels with the model, and prints the worst difference from the
transistor codes of the same levels.

The transistor transient is noiseless, so the model runs here with both of
its noise terms at zero.
"""

import argparse
import os
import sys

import model_params
import model_run
from convert_codes import BenchDataError, extract_codes, parse_levels, read_table


def worst_difference(model, transistor):
    """Largest |model - transistor| and the index where it occurs."""
    if len(model) != len(transistor) or not model:
        raise BenchDataError(f"{len(model)} model codes against {len(transistor)} transistor codes")
    differences = [abs(m - t) for m, t in zip(model, transistor)]
    worst = max(range(len(differences)), key=lambda index: differences[index])
    return differences[worst], worst


def model_codes(rows, levels):
    """Codes of a levels run, checked against the levels asked for."""
    if len(rows) != len(levels):
        raise BenchDataError(f"the model converted {len(rows)} levels, {len(levels)} asked for")
    codes = []
    for row, level in zip(rows, levels):
        try:
            fraction, code = float(row[0]), int(row[1])
        except (ValueError, IndexError):
            raise BenchDataError(f"unparsed model line {' '.join(row)!r}")
        if abs(fraction - level) > 1e-9 or not 0 <= code <= 1023:
            raise BenchDataError(f"model line {' '.join(row)!r} does not answer level {level}")
        codes.append(code)
    return codes


def run_header(directory, output):
    """The header of the testbench's own run.sp, everything ahead of its
    cells, for a post script whose run has no header file of its own."""
    path = os.path.join(directory, "run.sp")
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error}")
    for index, line in enumerate(lines):
        if line.strip().lower().startswith(".include") and line.split()[-1] == "cells.spice":
            header = lines[1:index]
            break
    else:
        raise BenchDataError(f"{path} has no .include cells.spice")
    if not any(line.lower().startswith(".lib") for line in header):
        raise BenchDataError(f"{path} has no model library ahead of its cells")
    with open(output, "w") as handle:
        handle.write("\n".join(header) + "\n")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the convert testbench")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--levels", required=True, help="levels, fractions of VREFH - VREFL, in frame order")
    model_params.add_run_arguments(parser)
    args = parser.parse_args(argv)
    try:
        model_params.check_run_arguments(args)
        levels = parse_levels(args.levels)
        transistor, _ = extract_codes(read_table(args.data), args.vdd)
        if len(transistor) < len(levels):
            raise BenchDataError(f"{len(transistor)} transistor codes, {len(levels)} expected")
        transistor = transistor[:len(levels)]

        folder = os.path.join(args.dir, "model")
        os.makedirs(folder, exist_ok=True)
        if not os.path.exists(args.header):
            args.header = run_header(args.dir, os.path.join(folder, "header.spice"))
        params = os.path.join(folder, "almsar_model.params")
        model_params.model_file(args, folder, params)
        quiet = model_run.noiseless(params, os.path.join(folder, "noiseless.params"))
        rows = model_run.run("levels", quiet, os.path.join(folder, "levels.txt"), vrefh=args.vrefh,
                             levels=",".join(f"{level:g}" for level in levels))
        model = model_codes(rows, levels)
        worst, index = worst_difference(model, transistor)
    except BenchDataError as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    for level, (m, t) in enumerate(zip(model, transistor)):
        print(f"model_code_{level} = {m}")
    print(f"model_worst_level = {index}")
    print(f"model_error_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
