#!/usr/bin/env python3
# ============================================================================
# code_density.py   histogram DNL and INL from a linear ramp
# ============================================================================
"""Code-density DNL and INL of the 10-bit converter from a linear ramp.

The input is the ramp file of the model's stimulus driver. Lines starting
with # are comments, and every other line holds the ramp value in volts, the
code without the test offset and, in a ramp of code pairs, the code with it. The ramp runs past both
ends of the range, so the end codes 0 and 1023 collect the overrange and are
left out of the normalisation. Their DNL and INL are reported as 0. The
codes 1 to 1022 must hold at least 16 hits a code on average, rounded to the
nearest hit, so that a ramp of 16 values an LSB passes with a small gain
error.

DNL(k) = H(k) / mean(H(1..1022)) - 1. INL(k) is the deviation of the
transition into code k, the running sum of DNL(1) to DNL(k - 1), from its
least-squares straight line over codes 1 to 1022. The transition convention
is used because the transitions of a SAR converter follow the segments of
its CDAC exactly, which the USER-SMILE correction relies on.
"""

import argparse
import math
import re
import sys

import numpy

from convert_codes import BenchDataError

CODES    = 1024
FIRST    = 1                # end codes left out
LAST     = CODES - 2
MIN_HITS = 16               # mean over FIRST to LAST
COLUMNS  = {"without": 1, "with": 2}
INTEGER  = re.compile(r"[+-]?[0-9]+")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_rows(path, count):
    """Fields of every data line. Each must hold exactly count columns, or
    for a tuple of counts one of them, the same on every line."""
    allowed = count if isinstance(count, tuple) else (count,)
    try:
        with open(path) as handle:
            text = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchDataError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(text, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) not in allowed:
            expected = " or ".join(map(str, allowed))
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields, {expected} expected")
        if rows and len(fields) != len(rows[0][1]):
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields, {len(rows[0][1])} on the first line")
        rows.append((number, fields))
    if not rows:
        raise BenchDataError(f"{path} holds no data")
    return rows


def parse_code(path, number, field):
    if not INTEGER.fullmatch(field):
        raise BenchDataError(f"{path}:{number}: code {field!r} is not an integer")
    code = int(field)
    if not 0 <= code < CODES:
        raise BenchDataError(f"{path}:{number}: code {code} out of range")
    return code


def read_ramp(path, pairs=False):
    """Ramp values (V) and an array of codes, one column without the offset
    and, in a ramp of pairs, one with it. pairs demands the second."""
    vin, codes = [], []
    rows = read_rows(path, 3) if pairs else read_rows(path, (2, 3))
    for number, fields in rows:
        try:
            value = float(fields[0])
        except ValueError:
            raise BenchDataError(f"{path}:{number}: ramp value {fields[0]!r} unparsed")
        if not math.isfinite(value):
            raise BenchDataError(f"{path}:{number}: ramp value {fields[0]}")
        vin.append(value)
        codes.append([parse_code(path, number, field) for field in fields[1:]])
    return numpy.array(vin), numpy.array(codes, dtype=int)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def remove_line(values, first=FIRST, last=LAST):
    """values with the least-squares line over indices first to last taken
    out there, and 0 elsewhere."""
    values = numpy.asarray(values, dtype=float)
    index = numpy.arange(first, last + 1)
    slope, offset = numpy.polyfit(index, values[first:last + 1], 1)
    result = numpy.zeros_like(values)
    result[first:last + 1] = values[first:last + 1] - (offset + slope * index)
    return result


def linearity(codes):
    """Hits, DNL and INL of every code (arrays of CODES) from ramp codes."""
    codes = numpy.asarray(codes, dtype=int)
    if codes.ndim != 1 or codes.size == 0:
        raise BenchDataError("no codes")
    if codes.min() < 0 or codes.max() >= CODES:
        raise BenchDataError("code out of range")
    hits = numpy.bincount(codes, minlength=CODES)
    mean = hits[FIRST:LAST + 1].mean()
    if round(mean) < MIN_HITS:
        raise BenchDataError(f"{mean:.2f} hits a code on average, at least {MIN_HITS} needed")

    dnl = numpy.zeros(CODES)
    dnl[FIRST:LAST + 1] = hits[FIRST:LAST + 1] / mean - 1

    # Transition into code k is the sum of the widths of codes 1 to k - 1
    running = numpy.zeros(CODES)
    running[FIRST + 1:LAST + 1] = numpy.cumsum(dnl[FIRST:LAST])
    return hits, dnl, remove_line(running)


def worst(values):
    """Code of the largest |value| over codes 1 to 1022."""
    inner = numpy.abs(numpy.asarray(values)[FIRST:LAST + 1])
    return FIRST + int(numpy.argmax(inner))


def write_csv(path, columns, names):
    try:
        with open(path, "w") as handle:
            handle.write(",".join(names) + "\n")
            for row in zip(*columns):
                handle.write(",".join(format_value(value) for value in row) + "\n")
    except OSError as error:
        raise BenchDataError(f"cannot write {path}: {error}")


def format_value(value):
    if isinstance(value, (int, numpy.integer)):
        return str(int(value))
    return f"{value:.6g}"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("ramp")
    parser.add_argument("--column", choices=sorted(COLUMNS), default="without", help="code column, without or with the test offset")
    parser.add_argument("--csv", help="file for code, dnl and inl of every code")
    args = parser.parse_args(argv)
    try:
        _, codes = read_ramp(args.ramp, pairs=args.column == "with")
        hits, dnl, inl = linearity(codes[:, COLUMNS[args.column] - 1])
        if args.csv:
            write_csv(args.csv, [numpy.arange(CODES), dnl, inl], ["code", "dnl", "inl"])
    except BenchDataError as error:
        print(f"code_density: {error}", file=sys.stderr)
        return 1
    dnl_code, inl_code = worst(dnl), worst(inl)
    print(f"hits_per_code = {hits[FIRST:LAST + 1].mean():.2f}")
    print(f"dnl_code = {dnl_code}")
    print(f"dnl_lsb = {abs(dnl[dnl_code]):.4f}")
    print(f"inl_code = {inl_code}")
    print(f"inl_lsb = {abs(inl[inl_code]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
