#!/usr/bin/env python3
# ============================================================================
# spectrum.py   SNDR, SFDR and ENOB of a coherent sine record
# ============================================================================
"""SNDR, SFDR and ENOB of the 10-bit converter from a coherent sine record.

The input is the sine file of the model's stimulus driver, one code a line,
with # comment lines. The record holds a whole number of periods (--cycles),
coprime with the record length, so no window is applied. The signal is the
bin at --cycles. Every other bin except DC counts as noise and distortion,
and the largest of them sets the SFDR. A full-scale sine (0 dBFS) has an
amplitude of 512 LSB.
"""

import argparse
import math
import sys

import numpy

from code_density import parse_code, read_rows, write_csv
from convert_codes import BenchDataError

MIN_SAMPLES = 4096
FULL_SCALE  = 512.0     # amplitude, LSB
FLOOR_DB    = -300.0    # dBFS written for an empty bin


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_sine(path):
    return numpy.array([parse_code(path, number, fields[0]) for number, fields in read_rows(path, 1)], dtype=int)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def check_record(count, cycles):
    if count < MIN_SAMPLES:
        raise BenchDataError(f"{count} samples, at least {MIN_SAMPLES} needed")
    if not 0 < cycles < count / 2:
        raise BenchDataError(f"{cycles} cycles outside 1 to {(count - 1) // 2}")
    if math.gcd(cycles, count) != 1:
        raise BenchDataError(f"{cycles} cycles not coprime with {count} samples")


def power_spectrum(codes):
    """Power of each bin 0 to N/2 in LSB^2, the mean square of a sine in its bin."""
    count = len(codes)
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(codes, dtype=float))) ** 2 / count ** 2

    # One-sided, so every bin but DC and Nyquist carries its mirror too
    if count % 2:
        power[1:] *= 2
    else:
        power[1:-1] *= 2
    return power


def figures(codes, cycles):
    """SNDR (dB), SFDR (dB), ENOB (bits) and the power spectrum."""
    check_record(len(codes), cycles)
    power = power_spectrum(codes)
    signal = power[cycles]
    others = numpy.delete(power[1:], cycles - 1)
    noise = others.sum()
    if signal <= 0 or noise <= 0:
        raise BenchDataError("no signal or no noise in the record")
    sndr = 10 * math.log10(signal / noise)
    sfdr = 10 * math.log10(signal / others.max())
    enob = (sndr - 1.76) / 6.02
    return sndr, sfdr, enob, power


def dbfs(power):
    full = FULL_SCALE ** 2 / 2
    with numpy.errstate(divide="ignore"):
        level = 10 * numpy.log10(power / full)
    return numpy.maximum(level, FLOOR_DB)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("sine")
    parser.add_argument("--cycles", type=int, required=True, help="sine periods in the record")
    parser.add_argument("--csv", help="file for bin, frequency (fraction of fs) and level (dBFS)")
    args = parser.parse_args(argv)
    try:
        codes = read_sine(args.sine)
        sndr, sfdr, enob, power = figures(codes, args.cycles)
        if args.csv:
            bins = numpy.arange(len(power))
            write_csv(args.csv, [bins, bins / len(codes), dbfs(power)], ["bin", "frequency", "dbfs"])
    except BenchDataError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(codes)}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"enob_bits = {enob:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
