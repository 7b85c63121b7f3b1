#!/usr/bin/env python3
# ============================================================================
# model_agreement.py   model codes and residues against the transistors
# ============================================================================
"""Runs after the convert testbench. It simulates the blocks that set the
model's parameters at the same corner (scripts/model_params.py), converts
the fitted levels with the model, and prints the worst difference from the
transistor codes of the same levels. It also prints, at each level, TOPM -
TOPR at the last rising edge of the latch clock before DVALID against the
model's residue at its last decision, in LSB at the top plates, and the
worst of these differences.

The transistor transient is noiseless, so the model runs here with both of
its noise terms at zero.
"""

import argparse
import os
import sys

import model_params
import model_run
from convert_codes import BenchDataError, column, extract_codes, read_level_arguments, read_table
from offset_steps import value_at


def worst_difference(model, transistor):
    """Largest |model - transistor| and the index where it occurs."""
    if len(model) != len(transistor) or not model:
        raise BenchDataError(f"{len(model)} model codes against {len(transistor)} transistor codes")
    differences = [abs(m - t) for m, t in zip(model, transistor)]
    worst = max(range(len(differences)), key=lambda index: differences[index])
    return differences[worst], worst


def worst_residue(differences):
    """Largest |difference| and the index where it occurs."""
    if not differences:
        raise BenchDataError("no residues to compare")
    worst = max(range(len(differences)), key=lambda index: abs(differences[index]))
    return abs(differences[worst]), worst


def crossings(time, values, threshold, rising=True):
    """Times at which values cross threshold in one direction, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before >= threshold > after):
            share = (threshold - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def transistor_residues(columns, vdd, count):
    """TOPM - TOPR at the last rising edge of the latch clock before each of
    the first count rising edges of DVALID."""
    time = column(columns, "time")
    plates = [m - r for m, r in zip(column(columns, "topm"), column(columns, "topr"))]
    valid = crossings(time, column(columns, "dvalid"), vdd / 2)
    latch = crossings(time, column(columns, "clkc"), vdd / 2)
    if len(valid) < count:
        raise BenchDataError(f"{len(valid)} DVALID pulses, {count} expected")
    residues, previous = [], time[0]
    for frame, edge in enumerate(valid[:count]):
        inside = [moment for moment in latch if previous < moment < edge]
        if not inside:
            raise BenchDataError(f"no latch edge ahead of DVALID of frame {frame}")
        residues.append(value_at(time, plates, inside[-1]))
        previous = edge
    return residues


def top_plate_lsb(params, vrefh):
    """One input LSB at the top plates from the model's weights: the upper
    units and the sampling unit, which together take VIN."""
    try:
        lines = open(params).read().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {params}: {error}")
    values = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and not fields[0].startswith("#"):
            values[fields[0]] = fields[1]
    keys = [f"weight_{k}" for k in range(31)] + ["sample_weight"]
    try:
        total = sum(float(values[key]) for key in keys)
    except (KeyError, ValueError):
        raise BenchDataError(f"{params} lacks a readable upper weight or sample_weight")
    if not total > 0 or not vrefh > 0:
        raise BenchDataError("the top-plate LSB needs positive weights and VREFH")
    return vrefh / 1024 * total


def model_residues(rows):
    try:
        return [float(row[2]) for row in rows]
    except (ValueError, IndexError):
        raise BenchDataError("a model line lacks its residue")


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
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--levels-file", help="level file of the testbench; its fitted levels are compared")
    source.add_argument("--levels", help="levels, fractions of VREFH - VREFL, in frame order")
    model_params.add_run_arguments(parser)
    args = parser.parse_args(argv)
    try:
        model_params.check_run_arguments(args)
        levels, _ = read_level_arguments(args)
        columns = read_table(args.data)
        transistor, _ = extract_codes(columns, args.vdd)
        if len(transistor) < len(levels):
            raise BenchDataError(f"{len(transistor)} transistor codes, {len(levels)} expected")
        transistor = transistor[:len(levels)]
        plates = transistor_residues(columns, args.vdd, len(levels))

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
        lsb = top_plate_lsb(quiet, args.vrefh)
        residues = model_residues(rows)
        differences = [(t - m) / lsb for t, m in zip(plates, residues)]
        residue_worst, residue_index = worst_residue(differences)
    except BenchDataError as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    for level, m in enumerate(model):
        print(f"model_code_{level} = {m}")
    for level, (t, m, difference) in enumerate(zip(plates, residues, differences)):
        print(f"top_residue_{level}_lsb = {t / lsb:.4f}")
        print(f"model_top_residue_{level}_lsb = {m / lsb:.4f}")
        print(f"model_residue_{level}_lsb = {difference:.4f}")
    print(f"model_worst_level = {index}")
    print(f"model_error_lsb = {worst}")
    print(f"model_residue_worst_level = {residue_index}")
    print(f"model_residue_lsb = {residue_worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
