#!/usr/bin/env python3
# ============================================================================
# convert_codes.py   codes, line fit and residual of the convert bench
# ============================================================================
"""Reads the digital outputs written by a conversion bench and prints figures.

The input is an ngspice wrdata file with one time column and a header line
(set wr_singlescale, set wr_vecnames), holding dvalid and dout0 to dout9.
"""

import argparse
import math
import sys


class BenchDataError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise BenchDataError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchDataError(f"{path}:{number}: unparsed line")
        if any(math.isnan(value) for value in values):
            raise BenchDataError(f"{path}:{number}: nan")
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


def column(columns, name):
    """A column by node name; a probe inside the macro (v(xdut.xcore.topm))
    answers to its last part (topm) when no other column does."""
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    inner = [key for key in columns if key.startswith("v(") and key.endswith(f".{name})")]
    if len(inner) == 1:
        return columns[inner[0]]
    if inner:
        raise BenchDataError(f"column {name} is ambiguous: {', '.join(inner)}")
    raise BenchDataError(f"column {name} missing")


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
def extract_codes(columns, vdd):
    """One code per DVALID pulse, read from DOUT at the middle of the pulse."""
    time = column(columns, "time")
    dvalid = column(columns, "dvalid")
    bits = [column(columns, f"dout{bit}") for bit in range(10)]
    threshold = vdd / 2
    codes, times = [], []
    start = None
    for index in range(1, len(time)):
        rising = dvalid[index - 1] < threshold <= dvalid[index]
        falling = dvalid[index - 1] >= threshold > dvalid[index]
        if rising:
            start = index
        elif falling and start is not None:
            middle = (start + index) // 2
            code = sum((1 << bit) for bit in range(10) if bits[bit][middle] > threshold)
            codes.append(code)
            times.append(time[middle])
            start = None
    return codes, times


# ----------------------------------------------------------------------------
# Line fit
# ----------------------------------------------------------------------------
def line_fit(ideal, codes):
    count = len(ideal)
    if count < 2 or count != len(codes):
        raise BenchDataError("line fit needs two or more levels with one code each")
    mean_x = sum(ideal) / count
    mean_y = sum(codes) / count
    sxx = sum((x - mean_x) ** 2 for x in ideal)
    if sxx == 0:
        raise BenchDataError("levels are all equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(ideal, codes)) / sxx
    return mean_y - slope * mean_x, slope


def residuals(ideal, codes, offset, slope):
    return [code - (offset + slope * x) for x, code in zip(ideal, codes)]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def parse_levels(text):
    try:
        return [float(value) for value in text.split(",") if value.strip()]
    except ValueError:
        raise BenchDataError(f"bad level list {text!r}")


def read_level_arguments(args):
    """Fitted and further levels from --levels-file, or from --levels and
    --extra."""
    extra = getattr(args, "extra", "")
    if args.levels_file:
        if extra:
            raise BenchDataError("--extra goes with --levels, a level file holds its own")
        import convert_levels
        return convert_levels.read_levels(args.levels_file)
    return parse_levels(args.levels), parse_levels(extra)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--vdd", type=float, required=True)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--levels-file", help="level file of the testbench (benches/convert_levels.spice)")
    source.add_argument("--levels", help="fitted levels, fractions of VREFH - VREFL, in frame order")
    parser.add_argument("--extra", default="", help="further levels after them, judged against the same line")
    parser.add_argument("--skip", type=int, default=0, help="frames before the first level")
    args = parser.parse_args(argv)
    try:
        levels, extra = read_level_arguments(args)
        codes, times = extract_codes(read_table(args.data), args.vdd)
        wanted = args.skip + len(levels) + len(extra)
        if len(codes) < wanted:
            raise BenchDataError(f"{len(codes)} codes, {wanted} expected")
        codes = codes[args.skip:wanted]
        fitted = codes[:len(levels)]
        ideal = [1024 * level for level in levels]
        offset, slope = line_fit(ideal, fitted)
        errors = residuals(ideal + [1024 * level for level in extra], codes, offset, slope)
    except BenchDataError as error:
        print(f"convert_codes: {error}", file=sys.stderr)
        return 1
    for index, (level, code, error) in enumerate(zip(levels + extra, codes, errors)):
        print(f"code_{index} = {code}")
        print(f"error_{index}_lsb = {error:.3f}")
    print(f"fit_gain = {slope:.5f}")
    print(f"fit_offset_lsb = {offset:.3f}")
    print(f"residual_lsb = {max(abs(error) for error in errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
