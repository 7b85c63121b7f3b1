#!/usr/bin/env python3
# ============================================================================
# wake_codes.py   first correct code after power-down release
# ============================================================================
"""Prints first_code_us: PD falling to the DVALID of the first code from which
on every code lies within the tolerance of the steady code. The steady code is
the last code of the run, at least three frames after the first, and must lie
within a window of the ideal code."""

import argparse
import sys

from convert_codes import BenchDataError, column, extract_codes, read_table

FULL_SCALE = 1024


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


def first_code_time(columns, vdd, ideal, window, tolerance, steady_after):
    released = release_time(columns, vdd)
    codes, _ = extract_codes(columns, vdd)
    rises = [rise for rise in dvalid_rises(columns, vdd) if rise > released]
    if len(rises) != len(codes):
        raise BenchDataError(f"{len(rises)} DVALID pulses after release but {len(codes)} codes")
    if len(codes) < steady_after + 1:
        raise BenchDataError(f"{len(codes)} codes after release, at least {steady_after + 1} expected")

    # Steady code against the ideal one
    steady = codes[-1]
    if abs(steady - ideal) > window:
        raise BenchDataError(f"steady code {steady} is more than {window} LSB from the ideal code {ideal:.1f}")

    # First code from which on every code is settled
    settled = len(codes)
    for index in range(len(codes) - 1, -1, -1):
        if abs(codes[index] - steady) > tolerance:
            break
        settled = index
    if settled > len(codes) - 1 - steady_after:
        raise BenchDataError(f"codes settle only at code {settled}, fewer than {steady_after} frames before the last")
    return rises[settled] - released, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--level", type=float, required=True, help="input as a fraction of VREFH - VREFL")
    parser.add_argument("--window", type=float, default=30, help="steady code against the ideal code, LSB")
    parser.add_argument("--tolerance", type=float, default=2, help="settled code against the steady code, LSB")
    parser.add_argument("--steady-after", type=int, default=3, help="frames from the first code to the steady code")
    args = parser.parse_args(argv)
    if not 0 < args.level < 1:
        print(f"wake_codes: level {args.level} lies outside the input range", file=sys.stderr)
        return 1
    try:
        delay, codes = first_code_time(read_table(args.data), args.vdd, args.level * FULL_SCALE,
                                       args.window, args.tolerance, args.steady_after)
    except BenchDataError as error:
        print(f"wake_codes: {error}", file=sys.stderr)
        return 1
    for index, code in enumerate(codes):
        print(f"code_{index} = {code}")
    print(f"first_code_us = {delay * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
