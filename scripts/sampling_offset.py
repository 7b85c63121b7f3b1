#!/usr/bin/env python3
# ============================================================================
# sampling_offset.py   top-plate offset left by the sampling instant
# ============================================================================
"""Runs benches/sampling_offset.sp on a run's header and netlist and reads
TOPM - TOPR half a CLK cycle after TRACK falls, where the first latch edge
of a frame comes. The testbench samples VIN at VREFL and leaves every
element at VREFL, where the model's equation gives zero, so the value is
the model's sampling_offset_v."""

import os

from convert_codes import BenchDataError, column, read_table
from offset_steps import value_at

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "sampling_offset.sp")
LATCH_DELAY = 31.25e-9
LARGEST = 0.01


def falling_edge(time, values):
    """First time at which values fall through half their swing."""
    threshold = (max(values) + min(values)) / 2
    if max(values) - min(values) <= 0:
        raise BenchDataError("TRACK never switches")
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before >= threshold > after:
            share = (before - threshold) / (before - after)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise BenchDataError("TRACK never falls")


def offset_from_table(columns):
    """TOPM - TOPR in volts, LATCH_DELAY after TRACK falls."""
    time = column(columns, "time")
    instant = falling_edge(time, column(columns, "track")) + LATCH_DELAY
    plates = [m - r for m, r in zip(column(columns, "topm"), column(columns, "topr"))]
    offset = value_at(time, plates, instant)
    if abs(offset) > LARGEST:
        raise BenchDataError(f"TOPM - TOPR of {offset * 1e3:.3f} mV is no sampling offset")
    return offset


def measure(header, netlist, directory):
    """Simulates the testbench in directory/sampling_offset and returns the
    offset in volts."""
    from model_params import simulate

    folder, _ = simulate("sampling_offset", DECK, header, netlist, directory)
    return offset_from_table(read_table(os.path.join(folder, "sampling_offset.dat")))
