#!/usr/bin/env python3
# ============================================================================
# user_smile.py   segmented INL estimate from test-offset code pairs
# ============================================================================
"""Segmented INL estimate from code pairs without and with the test offset.

The method is USER-SMILE as described in the paper on a complete on-chip ADC
BIST solution based on the USER-SMILE segmented stimulus error
identification algorithm (section II for the model, section III.B for the
decoupled solution). The input is the ramp file that code_density.py reads,
whose second and third columns are the code pair C1 (offset off) and C2
(offset on) of one input value.

Segmentation. The paper's example splits a 16-bit code in three. Here the
INL is modelled as INL(C) = e_M(C >> 5) + e_L(C & 31), in two levels that
follow the two CDAC segments: the 32 states of the unary upper segment and
the 32 codes of the binary lower segment. Each error is fixed by the
elements that the segment switches, so no third level would add a term.

Sign convention. INL(C) is the deviation of the transition into code C, as
in code_density.py, so an input x (in LSB) converts to C1 with
x = C1 + INL(C1) + q1, and the offset input x + a to C2 with
x + a = C2 + INL(C2) + q2, where q1 and q2 lie inside the code widths. The
test offset raises the code, so C2 is about C1 + a and a is positive.
Subtracting gives equation 6 of the paper in this form:

    C1 - C2 + a = -e_M(C1 >> 5) - e_L(C1 & 31) + e_M(C2 >> 5) + e_L(C2 & 31) + noise

The offset a is the mean of C2 - C1 over the pairs where neither code is 0
or 1023, and only these pairs enter the equations. Each pair gives one row
of H (equation 7) with -1 at the segments of C1 and +1 at those of C2, so a
constant added to every e_M, or to every e_L, leaves the system unchanged.
Both are fixed by requiring a zero mean of e_M and of e_L, which the
minimum-norm least-squares solution satisfies and which is applied again
after it. The default solver is the decoupled one of section III.B, which
keeps only the diagonal blocks H_M^T H_M and H_L^T H_L of H^T H
(equations 11 to 15). The full least-squares solution of equation 8 is
available with --solver full.

The corrected INL is the code-density INL of the same ramp (codes without
offset) minus e_M(C >> 5), with its least-squares line removed again. With
--inl the INL comes from another ramp of the same converter instead, for
example one without noise, while e_M still comes from the pairs. Note
that a straight line in the INL changes C2 - C1 by nearly the same amount
for every pair, so it is taken up by the estimate of a. The slope of e_M is
therefore hardly determined, and only e_M without its line is meaningful.
"""

import argparse
import sys

import numpy

from code_density import CODES, linearity, read_ramp, remove_line, worst, write_csv
from convert_codes import BenchDataError

SEGMENT_BITS = 5
SEGMENTS     = 1 << SEGMENT_BITS
SOLVERS      = ("decoupled", "full")


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------
def valid_pairs(without, with_offset):
    without = numpy.asarray(without, dtype=int)
    with_offset = numpy.asarray(with_offset, dtype=int)
    inside = (without > 0) & (without < CODES - 1) & (with_offset > 0) & (with_offset < CODES - 1)
    if not inside.any():
        raise BenchDataError("every code pair holds a saturated code")
    return without[inside], with_offset[inside]


def estimate_offset(without, with_offset):
    """Mean code step of the test offset (LSB) over unsaturated pairs."""
    first, second = valid_pairs(without, with_offset)
    offset = float(numpy.mean(second - first))
    if offset <= 0:
        raise BenchDataError(f"offset of {offset:.3f} LSB does not raise the code, pair order reversed")
    return offset


def segment_matrices(first, second):
    """H_M and H_L of equation 9, one row a pair."""
    rows = numpy.arange(len(first))
    upper = numpy.zeros((len(first), SEGMENTS))
    lower = numpy.zeros((len(first), SEGMENTS))
    numpy.add.at(upper, (rows, first >> SEGMENT_BITS), -1.0)
    numpy.add.at(upper, (rows, second >> SEGMENT_BITS), 1.0)
    numpy.add.at(lower, (rows, first & (SEGMENTS - 1)), -1.0)
    numpy.add.at(lower, (rows, second & (SEGMENTS - 1)), 1.0)
    return upper, lower


def zero_mean_solution(matrix, vector):
    solution = numpy.linalg.lstsq(matrix, vector, rcond=None)[0]
    return solution - solution.mean()


def segment_errors(without, with_offset, offset, solver="decoupled"):
    """e_M and e_L (LSB, zero mean each) from the pairs and the offset."""
    if solver not in SOLVERS:
        raise BenchDataError(f"unknown solver {solver}")
    first, second = valid_pairs(without, with_offset)
    difference = first - second + offset
    upper, lower = segment_matrices(first, second)

    # Every upper segment must be linked to the next by pairs, else its e_M is free
    normal_upper = upper.T @ upper
    if numpy.linalg.matrix_rank(normal_upper) < SEGMENTS - 1:
        reached = sorted(set((first >> SEGMENT_BITS).tolist()) | set((second >> SEGMENT_BITS).tolist()))
        raise BenchDataError(f"code pairs do not link every upper segment (reached {len(reached)} of {SEGMENTS})")

    if solver == "decoupled":
        msb = zero_mean_solution(normal_upper, upper.T @ difference)
        lsb = zero_mean_solution(lower.T @ lower, lower.T @ difference)
        return msb, lsb
    both = numpy.hstack([upper, lower])
    solution = numpy.linalg.lstsq(both.T @ both, both.T @ difference, rcond=None)[0]
    msb, lsb = solution[:SEGMENTS], solution[SEGMENTS:]
    return msb - msb.mean(), lsb - lsb.mean()


# ----------------------------------------------------------------------------
# Correction
# ----------------------------------------------------------------------------
def corrected_inl(inl, msb):
    """INL with e_M of each code's upper segment taken out, line removed."""
    codes = numpy.arange(CODES)
    return remove_line(numpy.asarray(inl) - numpy.asarray(msb)[codes >> SEGMENT_BITS])


def estimate(pairs, solver="decoupled", codes=None):
    """Offset, e_M, e_L, INL and corrected INL from the ramp's code pairs,
    the INL from the codes given or else from the pairs' first column."""
    pairs = numpy.asarray(pairs, dtype=int)
    without, with_offset = pairs[:, 0], pairs[:, 1]
    offset = estimate_offset(without, with_offset)
    msb, lsb = segment_errors(without, with_offset, offset, solver)
    _, _, inl = linearity(without if codes is None else codes)
    return offset, msb, lsb, inl, corrected_inl(inl, msb)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("ramp")
    parser.add_argument("--solver", choices=SOLVERS, default="decoupled", help="decoupled (section III.B) or full least squares (equation 8)")
    parser.add_argument("--csv", help="file for code, inl, e_M estimate and corrected inl")
    parser.add_argument("--inl", metavar="RAMP", help="ramp whose codes without offset give the INL")
    args = parser.parse_args(argv)
    try:
        _, pairs = read_ramp(args.ramp, pairs=True)
        codes = read_ramp(args.inl)[1][:, 0] if args.inl else None
        offset, msb, _, inl, corrected = estimate(pairs, args.solver, codes)
        if args.csv:
            codes = numpy.arange(CODES)
            write_csv(args.csv, [codes, inl, msb[codes >> SEGMENT_BITS], corrected],
                      ["code", "inl", "msb_error", "inl_corrected"])
    except BenchDataError as error:
        print(f"user_smile: {error}", file=sys.stderr)
        return 1
    print(f"offset_lsb = {offset:.4f}")
    print(f"inl_lsb = {abs(inl[worst(inl)]):.4f}")
    print(f"inl_corrected_lsb = {abs(corrected[worst(corrected)]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
