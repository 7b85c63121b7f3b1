#!/usr/bin/env python3
# ============================================================================
# offset_steps.py   test-offset step and code shift of the offset bench
# ============================================================================
"""Reads the offset bench's wrdata file and prints the offset figures.

Frames alternate between offset off and on, one pair a level. For each frame
with the offset on, the TOPR step across the OFS edge (rising edge of cycle
3) is divided by the TOPM step of the bit-4 trial (falling edge of cycle 8)
over 16, which gives the step in LSB of the same conversion.
"""

import argparse
import sys

from convert_codes import BenchDataError, column, extract_codes, read_table

BEFORE = 2e-9       # ahead of an edge, before anything moves
SETTLED = 28e-9     # after an edge, before the next one


def value_at(time, values, when):
    if not time or when < time[0] or when > time[-1]:
        raise BenchDataError(f"no sample at {when:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def step(time, values, edge):
    return value_at(time, values, edge + SETTLED) - value_at(time, values, edge - BEFORE)


def frame_figures(columns, frame_start, period, code):
    """TOPR step over the OFS edge, in LSB of the bit-4 trial of that frame."""
    time = column(columns, "time")
    topm = column(columns, "topm")
    topr = column(columns, "topr")
    ofs_edge = frame_start + 3 * period
    trial_edge = frame_start + 8.5 * period
    trial = step(time, topm, trial_edge)
    # With bit 5 cleared at the same edge, one upper unit leaves as the
    # 16-unit element arrives, so the ideal step is -16 LSB, not +16 LSB.
    expected_sign = 1 if (code >> 5) & 1 else -1
    if trial * expected_sign <= 0:
        raise BenchDataError(f"bit-4 trial step {trial:.4g} V has the wrong sign")
    lsb = abs(trial) / 16
    return step(time, topr, ofs_edge) / lsb


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first-frame", type=float, required=True, help="rising edge of cycle 0 of frame 0, s")
    parser.add_argument("--period", type=float, default=62.5e-9)
    parser.add_argument("--skip", type=int, default=1, help="frames before the first pair")
    parser.add_argument("--levels", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        columns = read_table(args.data)
        codes, _ = extract_codes(columns, args.vdd)
        dofs = column(columns, "dofs")
        wanted = args.skip + 2 * args.levels
        if len(codes) < wanted:
            raise BenchDataError(f"{len(codes)} codes, {wanted} expected")
        steps, shifts, flag_errors = [], [], 0
        time = column(columns, "time")
        for level in range(args.levels):
            off = args.skip + 2 * level
            on = off + 1
            for frame, wanted_flag in ((off, 0), (on, 1)):
                valid_middle = args.first_frame + 16 * frame * args.period + 14.5 * args.period
                flag = value_at(time, dofs, valid_middle) > args.vdd / 2
                flag_errors += flag != wanted_flag
            start = args.first_frame + 16 * on * args.period
            steps.append(frame_figures(columns, start, args.period, codes[on]))
            shifts.append(codes[on] - codes[off])
    except BenchDataError as error:
        print(f"offset_steps: {error}", file=sys.stderr)
        return 1
    for level, (size, shift) in enumerate(zip(steps, shifts)):
        print(f"step_{level}_lsb = {size:.4f}")
        print(f"shift_{level}_lsb = {shift}")
    print(f"step_min_lsb = {min(steps):.4f}")
    print(f"step_max_lsb = {max(steps):.4f}")
    print(f"step_spread_lsb = {max(steps) - min(steps):.4f}")
    print(f"shift_min_lsb = {min(shifts)}")
    print(f"shift_max_lsb = {max(shifts)}")
    print(f"dofs_errors = {flag_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
