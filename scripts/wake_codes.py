#!/usr/bin/env python3
# ============================================================================
# wake_codes.py   first correct code after power-down release
# ============================================================================
"""Prints first_code_us: PD falling to the DVALID of the first code within
the tolerance of the steady code, which is the last code of the run."""

import argparse
import sys

from convert_codes import BenchDataError, column, extract_codes, read_table


def release_time(columns, vdd):
    time = column(columns, "time")
    pd = column(columns, "pd")
    threshold = vdd / 2
    for index in range(1, len(time)):
        if pd[index - 1] >= threshold > pd[index]:
            return time[index]
    raise BenchDataError("PD never falls")


def dvalid_rises(columns, vdd):
    time = column(columns, "time")
    dvalid = column(columns, "dvalid")
    threshold = vdd / 2
    return [time[index] for index in range(1, len(time))
            if dvalid[index - 1] < threshold <= dvalid[index]]


def first_code_time(columns, vdd, tolerance, minimum):
    released = release_time(columns, vdd)
    codes, _ = extract_codes(columns, vdd)
    rises = [rise for rise in dvalid_rises(columns, vdd) if rise > released]
    if len(codes) < minimum or len(rises) != len(codes):
        raise BenchDataError(f"{len(codes)} codes after release, {minimum} expected")
    steady = codes[-1]
    for rise, code in zip(rises, codes):
        if abs(code - steady) <= tolerance:
            return rise - released, codes
    raise BenchDataError("no code matches the steady code")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--tolerance", type=float, default=2)
    parser.add_argument("--codes", type=int, default=3, help="codes the run must hold")
    args = parser.parse_args(argv)
    try:
        delay, codes = first_code_time(read_table(args.data), args.vdd, args.tolerance, args.codes)
    except BenchDataError as error:
        print(f"wake_codes: {error}", file=sys.stderr)
        return 1
    for index, code in enumerate(codes):
        print(f"code_{index} = {code}")
    print(f"first_code_us = {delay * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
