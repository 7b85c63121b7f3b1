#!/usr/bin/env python3
# =============================================================================
# spice_netlist.py    Kit-cell SPICE netlist from the Yosys JSON
# =============================================================================
"""Writes the synthesised sequencer as a SPICE subcircuit of kit-cell
instances, followed by the kit subcircuits that it uses, and counts its cells.

Instance pins are written in the order of each kit .subckt line, matched by
name, never in the order that Yosys lists them. For the routed netlist, the
DEF adds the placed cells that have supply pins only (decaps), and the SPEF
adds each net's wire capacitance as one capacitor to VSSD.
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


def read_liberty_outputs(path):
    """Returns {cell: {output pins}}, for pins that a netlist leaves open."""
    text = Path(path).read_text()
    outputs = {}
    cells = list(re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)', text))
    for index, match in enumerate(cells):
        end = cells[index + 1].start() if index + 1 < len(cells) else len(text)
        body = text[match.end():end]
        pins = list(re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', body))
        for number, pin in enumerate(pins):
            stop = pins[number + 1].start() if number + 1 < len(pins) else len(body)
            direction = re.search(r"\bdirection\s*:\s*\"?(\w+)", body[pin.end():stop])
            if direction and direction.group(1) == "output":
                outputs.setdefault(match.group(1), set()).add(pin.group(1))
    return outputs


def read_def_components(path):
    """Returns [(instance, cell)] of the COMPONENTS section of a DEF file."""
    text = Path(path).read_text()
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise NetlistError(f"no COMPONENTS section in {path}")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M)
    if len(components) != int(section.group(1)):
        raise NetlistError(f"{path} declares {section.group(1)} components and lists {len(components)}")
    return [(name.replace("\\", ""), cell) for name, cell in components]


def read_spef_caps(path):
    """Returns {net: total capacitance in F} from the D_NET lines of a SPEF file."""
    units = {"PF": 1e-12, "FF": 1e-15, "F": 1.0}
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\d+(?:\.\d+)?)\s+(\w+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in units:
        raise NetlistError(f"no usable *C_UNIT in {path}")
    scale = float(unit.group(1)) * units[unit.group(2).upper()]

    names = {}
    if "*NAME_MAP" in text:
        table = re.split(r"^\*(?:PORTS|D_NET)\b", text.split("*NAME_MAP", 1)[1], maxsplit=1, flags=re.M)[0]
        names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", table, re.M))
    caps = {}
    for net, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        try:
            farads = float(value) * scale
        except ValueError:
            raise NetlistError(f"net {net} has capacitance {value!r} in {path}") from None
        if farads < 0:
            raise NetlistError(f"net {net} has negative capacitance {value} in {path}")
        caps[names.get(net, net).replace("\\", "")] = farads
    if not caps:
        raise NetlistError(f"no *D_NET in {path}")
    return caps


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
            if node[0].isdigit():
                node = "w" + node
            if node.lower() in taken:
                continue
            names[bit] = node
            taken.add(node.lower())
    return names


def build(module, kit, kinds, names, outputs):
    ports = list(module["ports"])
    expected = [p for p in PORTS if p not in SUPPLIES.values()]
    flat = []
    for port in ports:
        width = len(module["ports"][port]["bits"])
        flat += [port] if width == 1 else [f"{port}{i}" for i in range(width)]
    if sorted(flat) != sorted(expected):
        raise NetlistError(f"ports {sorted(set(flat) ^ set(expected))} differ from the subcircuit")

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
                if directions.get(pin) != "output" and pin not in outputs.get(kind, ()):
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


def physical_cells(components, module, kit):
    """Placed cells that the netlist leaves out because they have supply pins
    only. Decaps are written, and cells without devices (fill) stay out."""
    netlisted = set(module["cells"])
    lines = []
    used = Counter()
    for name, kind in components:
        if name in netlisted:
            continue
        if kind not in kit:
            raise NetlistError(f"placed cell {name} of type {kind} is not a kit subcircuit")
        pins, text = kit[kind]
        if not set(pins) <= set(SUPPLIES):
            raise NetlistError(f"placed cell {name} ({kind}) has signal pins but is not in the netlist")
        devices = [line for line in text.splitlines()[1:] if re.match(r"[A-Za-z]", line)]
        if not devices:
            continue
        lines.append(f"X{clean(name)} {' '.join(SUPPLIES[pin] for pin in pins)} {kind}")
        used[kind] += 1
    return lines, used


def wire_loads(module, names, caps):
    """One kit wire capacitor from each net's node to VSSD."""
    bits = {}
    for netname, info in [*module["ports"].items(), *module.get("netnames", {}).items()]:
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            bits[netname if width == 1 else f"{netname}[{index}]"] = bit
    lines = []
    for net, farads in caps.items():
        if net not in bits:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        bit = bits[net]
        if isinstance(bit, str):
            raise NetlistError(f"SPEF net {net} is tied to constant {bit}")
        if bit not in names:
            raise NetlistError(f"SPEF net {net} reaches no cell pin of the netlist")
        if farads > 0:
            lines.append(f"XW{len(lines) + 1} {names[bit]} VSSD cparasitic c={farads * 1e15:.4g}f")
    return lines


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
    parser.add_argument("--def", dest="layout", help="routed DEF, for the decap cells")
    parser.add_argument("--spef", help="extracted SPEF, for the wire capacitance")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        module = read_design(args.design)
        kit = read_kit_subcircuits(args.cells)
        kinds = read_liberty_kinds(args.liberty)
        names = name_nets(module)
        outputs = read_liberty_outputs(args.liberty)
        lines, used = build(module, kit, kinds, names, outputs)
        totals = count(used, kinds)
        placed, decaps = [], Counter()
        if args.layout:
            placed, decaps = physical_cells(read_def_components(args.layout), module, kit)
        wires, wire_farads = [], 0.0
        if args.spef:
            caps = read_spef_caps(args.spef)
            wires = wire_loads(module, names, caps)
            wire_farads = sum(caps.values())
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
    if args.layout:
        report += [f"decap_cells = {sum(decaps.values())}"]
        report += [f"{kind} = {decaps[kind]}" for kind in sorted(decaps)]
    if args.spef:
        report += [f"wire_caps = {len(wires)}", f"wire_cap_ff = {wire_farads * 1e15:.1f}"]

    sources = [Path(path).name for path in (args.design, args.layout, args.spef) if path]
    text = [
        f"* {Path(args.output).name}    generated from {', '.join(sources)}, do not edit",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
        *lines,
    ]
    if placed:
        text += ["* Decap cells of the layout", *placed]
    if wires:
        text += ["* Wire capacitance of each net from the SPEF", *wires]
    text += [f".ends {TOP}", ""]
    for kind in sorted(set(used) | set(decaps)):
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
