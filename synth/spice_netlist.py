#!/usr/bin/env python3
# =============================================================================
# spice_netlist.py    Kit-cell SPICE netlist from the Yosys JSON
# =============================================================================
"""Writes the synthesised sequencer as a SPICE subcircuit of kit-cell
instances, followed by the kit subcircuits that it uses, and counts its cells.

Instance pins are written in the order of each kit .subckt line, matched by
name, never in the order that Yosys lists them.
"""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

TOP = "almsar_seq"
SUPPLIES = {"VDD": "VDDD", "VSS": "VSSD"}
PORTS = (
    ["VDDD", "VSSD", "clk", "rst_n", "pd", "ofs_en", "cmp",
     "en", "pre", "amp_en", "track", "top", "clkc"]
    + [f"up{i}" for i in range(36)]
    + ["ofs"]
    + [f"dout{i}" for i in range(10)]
    + ["dvalid", "dofs"]
)


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------
def read_kit_subcircuits(path):
    """Returns {cell: (pins, text)} for every .subckt of a SPICE library."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if current:
                raise NetlistError(f"nested .subckt {words[1]} in {path}")
            current = (words[1], [w for w in words[2:] if "=" not in w], [line])
        elif current:
            current[2].append(line)
            if words and words[0].lower() == ".ends":
                cells[current[0]] = (current[1], "\n".join(current[2]))
                current = None
    if current:
        raise NetlistError(f".subckt {current[0]} has no .ends in {path}")
    if not cells:
        raise NetlistError(f"no .subckt in {path}")
    return cells


def read_liberty_kinds(path):
    """Returns {cell: 'flip_flop' | 'latch' | 'clock_gate' | 'logic'}."""
    text = Path(path).read_text()
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'\bcell\s*\(\s*"?([\w]+)"?\s*\)', text)]
    if not starts:
        raise NetlistError(f"no cell group in {path}")
    kinds = {}
    for index, (start, name) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        body = text[start:end]
        if "clock_gating_integrated_cell" in body:
            kinds[name] = "clock_gate"
        elif re.search(r"\bff\s*\(", body):
            kinds[name] = "flip_flop"
        elif re.search(r"\blatch\s*\(", body):
            kinds[name] = "latch"
        else:
            kinds[name] = "logic"
    return kinds


def read_design(path):
    try:
        design = json.loads(Path(path).read_text())
        return design["modules"][TOP]
    except (OSError, ValueError, KeyError) as error:
        raise NetlistError(f"cannot read module {TOP} from {path}: {error}") from error


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_") or "n"


def name_nets(module):
    """Maps each net number to a SPICE node name, ports first."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            node = port if len(bits) == 1 else f"{port}{index}"
            if isinstance(bit, str):
                raise NetlistError(f"port {node} is tied to constant {bit}, use a tie cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} share one net")
            names[bit] = node

    taken = {n.lower() for n in names.values()} | {s.lower() for s in SUPPLIES.values()}
    public = sorted(module.get("netnames", {}).items(),
                    key=lambda item: (item[1].get("hide_name", 0), len(item[0])))
    for netname, info in public:
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            node = clean(netname) if len(bits) == 1 else f"{clean(netname)}_{index}"
            if node.lower() in taken:
                continue
            names[bit] = node
            taken.add(node.lower())
    return names


def build(module, kit, kinds):
    ports = list(module["ports"])
    expected = [p for p in PORTS if p not in SUPPLIES.values()]
    flat = []
    for port in ports:
        width = len(module["ports"][port]["bits"])
        flat += [port] if width == 1 else [f"{port}{i}" for i in range(width)]
    if sorted(flat) != sorted(expected):
        raise NetlistError(f"ports {sorted(set(flat) ^ set(expected))} differ from the subcircuit")

    names = name_nets(module)
    lines = []
    used = Counter()
    instances = set()
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} of type {kind} is not a kit subcircuit")
        pins, _ = kit[kind]
        directions = cell.get("port_directions", {})
        if cell_name.startswith("$"):
            instance = f"Xu{len(lines) + 1}"
        else:
            instance = "X" + clean(cell_name)
        while instance.lower() in instances:
            instance += "_"
        instances.add(instance.lower())

        logic_pins = {p for p in pins if p not in SUPPLIES}
        listed = set(directions) or set(cell["connections"])
        if not set(cell["connections"]) <= logic_pins or not listed <= logic_pins:
            raise NetlistError(f"{kind} pins {sorted(listed)} do not match the kit's {pins}")

        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if directions.get(pin) != "output":
                    raise NetlistError(f"input {pin} of {cell_name} ({kind}) is not connected")
                nodes.append(f"nc_{instance[1:]}_{pin}")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of {cell_name} is tied to constant {bit}, use a tie cell")
            nodes.append(names.setdefault(bit, f"n{bit}"))
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
        used[kind] += 1
    return lines, used


def count(used, kinds):
    totals = Counter()
    for kind, number in used.items():
        if kind not in kinds:
            raise NetlistError(f"cell {kind} is not in the Liberty file")
        totals[kinds[kind]] += number
    return totals


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("design", help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--liberty", required=True, help="kit Liberty file")
    parser.add_argument("--stats", help="cell counts written here")
    parser.add_argument("--max-flops", type=int)
    parser.add_argument("--max-other", type=int)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        module = read_design(args.design)
        kit = read_kit_subcircuits(args.cells)
        kinds = read_liberty_kinds(args.liberty)
        lines, used = build(module, kit, kinds)
        totals = count(used, kinds)
    except (OSError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1

    other = sum(used.values()) - totals["flip_flop"]
    report = [
        f"flip_flops = {totals['flip_flop']}",
        f"clock_gates = {totals['clock_gate']}",
        f"latches = {totals['latch']}",
        f"other_cells = {other}",
    ] + [f"{kind} = {used[kind]}" for kind in sorted(used)]

    text = [
        f"* {Path(args.output).name}    generated from {Path(args.design).name}, do not edit",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
        *lines,
        f".ends {TOP}",
        "",
    ]
    for kind in sorted(used):
        text += [kit[kind][1], ""]
    Path(args.output).write_text("\n".join(text))
    if args.stats:
        Path(args.stats).write_text("\n".join(report) + "\n")

    failures = []
    if totals["latch"]:
        failures.append(f"{totals['latch']} latches besides the clock gates")
    if args.max_flops is not None and totals["flip_flop"] > args.max_flops:
        failures.append(f"{totals['flip_flop']} flip-flops, at most {args.max_flops}")
    if args.max_other is not None and other > args.max_other:
        failures.append(f"{other} other cells, at most {args.max_other}")
    for failure in failures:
        print(f"spice_netlist: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
