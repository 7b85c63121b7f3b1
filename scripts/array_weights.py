#!/usr/bin/env python3
# ============================================================================
# array_weights.py   element weights, DNL and couplings of the CDAC
# ============================================================================
"""Reads the array bench's wrdata file and the extracted array netlist.

Each element steps once, at FIRST + k PERIOD for the k-th entry of ORDER.
Units 0 to 15 step down and all others up. Its weight is the settled step
of TOPM - TOPR, and the DNL is that of the ideal-comparator converter built
from these weights. The offset element of the reference-side array steps
up one period after the last element, and lowers TOPM - TOPR.
"""

import argparse
import sys

from convert_codes import BenchDataError, column, read_table
from offset_steps import value_at

ORDER = [unit for k in range(16) for unit in (k, 16 + k) if unit <= 30] + [31, 32, 33, 34, 35]
FIRST = 200e-9
PERIOD = 20e-9
BEFORE = 1e-9
SETTLED = 19e-9
OFFSET_EDGE = FIRST + len(ORDER) * PERIOD

UNARY = 31
LOWER = ["BM31", "BM32", "BM33", "BM34", "BM35"]
TOPS = ["TOPM", "TOPR"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3}


# ----------------------------------------------------------------------------
# Weights and DNL
# ----------------------------------------------------------------------------
def plates(columns):
    """Time and TOPM - TOPR of the bench's record."""
    return column(columns, "time"), [m - r for m, r in zip(column(columns, "topm"), column(columns, "topr"))]


def weights(columns):
    """Weight of each element in volts at the top plates, by element index."""
    time, difference = plates(columns)
    result = [0.0] * len(ORDER)
    for k, element in enumerate(ORDER):
        edge = FIRST + k * PERIOD
        step = value_at(time, difference, edge + SETTLED) - value_at(time, difference, edge - BEFORE)
        result[element] = -step if element < 16 else step
    for element, weight in enumerate(result):
        if weight <= 0:
            raise BenchDataError(f"element {element} steps {weight:.4g} V, the wrong way")
    return result


def offset_weight(columns):
    """Weight of the reference-side offset element in volts at the top plates."""
    time, difference = plates(columns)
    if time[-1] < OFFSET_EDGE + SETTLED:
        raise BenchDataError("the record ends before the offset step has settled")
    step = value_at(time, difference, OFFSET_EDGE + SETTLED) - value_at(time, difference, OFFSET_EDGE - BEFORE)
    if step >= 0:
        raise BenchDataError(f"the offset element steps {-step:.4g} V, the wrong way")
    return -step


def levels(weight):
    """Comparison level of every code, in volts above code 0."""
    lower = weight[UNARY:UNARY + 5]
    result = []
    for code in range(1024):
        level = sum(weight[:code >> 5])
        level += sum(lower[4 - bit] for bit in range(5) if (code >> bit) & 1)
        result.append(level)
    return result


def dnl(weight):
    """Worst |DNL| over codes 1 to 1022, in LSB of the end-point line."""
    level = levels(weight)
    lsb = (level[1023] - level[0]) / 1023
    if lsb <= 0:
        raise BenchDataError("the converter has no range")
    return max(abs((level[code + 1] - level[code]) / lsb - 1) for code in range(1, 1023)), lsb


# ----------------------------------------------------------------------------
# Couplings
# ----------------------------------------------------------------------------
def value(text):
    text = text.lower()
    try:
        return float(text)
    except ValueError:
        pass
    for suffix in ("meg", "mil"):
        if text.endswith(suffix):
            raise BenchDataError(f"unexpected capacitance {text}")
    if text and text[-1] in SUFFIX:
        try:
            return float(text[:-1]) * SUFFIX[text[-1]]
        except ValueError:
            pass
    raise BenchDataError(f"unparsed capacitance {text}")


def couplings(path, cell="cdac_array"):
    """Capacitance between each pair of nets of the cell's extracted netlist."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error}")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, found, result = False, False, {}
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, found = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise BenchDataError(f"{path}: short capacitor line {line!r}")
            pair = frozenset((fields[1], fields[2]))
            result[pair] = result.get(pair, 0.0) + value(fields[3])
    if not found:
        raise BenchDataError(f"{path}: no subcircuit {cell}")
    if inside:
        raise BenchDataError(f"{path}: {cell} has no .ends")
    return result


def coupling(caps, first, second):
    return caps.get(frozenset((first, second)), 0.0)


def worst_coupling(caps):
    """Largest lower-segment or BRGM coupling to a top plate. BRGM to TOPM
    lies in parallel with the bridge, so it counts as bridge capacitance."""
    pairs = [(net, top) for net in LOWER for top in TOPS] + [("BRGM", "TOPR")]
    return max(pairs, key=lambda pair: coupling(caps, *pair))


def parasitic(caps, net, exclude):
    """Wiring capacitance of a net, less that to the nets named."""
    return sum(v for pair, v in caps.items() if net in pair and not (pair - {net}) & set(exclude))


def bridge_node(caps, net):
    """Parasitic Cp of a bridge node: its wiring capacitance less that to its
    top plate and the plate fringe of its 31 lower units, which belongs to
    the units as it does on the upper ones. BRGR's units share VREFL with
    wiring, so their fringe is scaled from the 16 units on BOFS."""
    if net == "BRGM":
        return parasitic(caps, net, LOWER + ["TOPM"])
    return parasitic(caps, net, ["TOPR", "BOFS"]) - coupling(caps, net, "BOFS") * 15 / 16


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the array bench")
    parser.add_argument("--netlist", help="netlist with the extracted cdac_array")
    args = parser.parse_args(argv)
    try:
        columns = read_table(args.data)
        weight = weights(columns)
        offset = offset_weight(columns)
        worst, lsb = dnl(weight)
        caps = couplings(args.netlist) if args.netlist else None
    except BenchDataError as error:
        print(f"array_weights: {error}", file=sys.stderr)
        return 1

    for element, volts in enumerate(weight):
        print(f"weight_{element}_lsb = {volts / lsb:.4f}")
    print(f"offset_weight_lsb = {offset / lsb:.4f}")
    print(f"lsb_uv = {lsb * 1e6:.3f}")
    print(f"dnl_lsb = {worst:.4f}")
    if caps is not None:
        net, top = worst_coupling(caps)
        print(f"coupling: {net} to {top}")
        print(f"coupling_ff = {coupling(caps, net, top) * 1e15:.4f}")
        print(f"bridge_stray_ff = {coupling(caps, 'BRGM', 'TOPM') * 1e15:.4f}")
        print(f"brgm_cp_ff = {bridge_node(caps, 'BRGM') * 1e15:.3f}")
        print(f"brgr_cp_ff = {bridge_node(caps, 'BRGR') * 1e15:.3f}")
        print(f"topm_wiring_ff = {parasitic(caps, 'TOPM', []) * 1e15:.3f}")
        print(f"topr_wiring_ff = {parasitic(caps, 'TOPR', []) * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
