#!/usr/bin/env python3
# ============================================================================
# datasheet.py   characteristics tables and plots of the datasheet
# ============================================================================
"""Fills the generated tables of doc/datasheet.md from the spec/table.md and
spec/values.csv that a `signoff run` wrote, and draws the datasheet's plots
from the output folders of its linearity runs.

Each generated block sits between a marker line '<!-- generated: NAME -->'
and '<!-- end: NAME -->', and everything else in the document is left as
it is.
"""

import argparse
import csv
import os
import re
import sys
import tomllib

from convert_codes import BenchDataError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VIEWS = {"schematic": "transistors", "layout": "transistors, extracted array"}


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_rows(config):
    """Rows of a configuration and the files that it includes, in order."""
    rows, seen = [], set()

    def visit(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(os.path.join(ROOT, path), "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BenchDataError(f"cannot read {path}: {error}")
        if "include" in data:
            for name in [data["include"]] if isinstance(data["include"], str) else data["include"]:
                visit(name)
        rows.extend(data.get("spec", []))

    visit(config)
    return rows


def read_table(path):
    """First cell of each line of signoff's spec/table.md (the row's about
    text) to the whole line."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error}")
    header = None
    result = {}
    for line in lines:
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        if len(cells) != len(header):
            raise BenchDataError(f"{path}: unparsed line {line!r}")
        result[cells[0]] = dict(zip(header, cells))
    for needed in ("Row", "Least", "Greatest", "Status"):
        if header is None or needed not in header:
            raise BenchDataError(f"{path}: no column {needed}")
    return result


def read_values(path):
    """Row name to [(where, value, unit, netlist)]."""
    result = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    value = float(record["value"])
                except (KeyError, TypeError, ValueError):
                    raise BenchDataError(f"{path}: unparsed record {record}")
                result.setdefault(record["row"], []).append(
                    (record["where"], value, record["unit"], record["netlist"]))
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error}")
    if not result:
        raise BenchDataError(f"{path} holds no value")
    return result


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3g}" if magnitude < 10 else f"{value:.3g}"
    return f"{value:.3g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return f"at most {number(high)}"


def typical(records):
    """The value at tt, or the mean over the tt samples."""
    nominal = [value for where, value, _, _ in records if where == "tt"]
    if nominal:
        return nominal[0]
    samples = [value for where, value, _, _ in records if where.startswith("tt sample")]
    if samples:
        return sum(samples) / len(samples)
    return None


def source(row, records):
    figure = row["figure"]
    bench = figure.split(".")[0]
    if bench == "linearity" or figure.startswith("convert.model"):
        view = "model"
    elif bench in ("logic", "flow"):
        view = "logic"
    else:
        view = VIEWS.get(records[0][3], records[0][3]) if records else ""
    samples = sum(1 for where, *_ in records if "sample" in where)
    return f"{view}, {samples} samples" if samples else view


def characteristics(rows, table, values):
    """Markdown lines of the characteristics table."""
    lines = ["| Row | Parameter | Limit | Min | Typ | Max | Unit | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        entry = table.get(name) or table.get(row.get("about", ""))
        records = values.get(name, [])
        if entry is None or not records:
            lines.append(f"| {name} | {row.get('about', '')} | {limit_text(row)} | | | | "
                         f"{row.get('unit', '')} | | not run |")
            continue
        typ = typical(records)
        least = min(value for _, value, _, _ in records)
        greatest = max(value for _, value, _, _ in records)
        status = entry["Status"]
        if row.get("stretch") and "stretch" not in status:
            status += " (stretch)"
        lines.append(f"| {name} | {row.get('about', '')} | {limit_text(row)} | {number(least)} | "
                     f"{'' if typ is None else number(typ)} | {number(greatest)} | {row.get('unit', '')} | "
                     f"{source(row, records)} | {status} |")
    return lines


def per_corner(rows, values):
    """Markdown lines of every figure at each corner, worst sample where sampled."""
    lines = ["| Row | " + " | ".join(CORNERS) + " | Unit |", "|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        records = values.get(row["name"], [])
        if not records:
            continue
        cells = []
        for corner in CORNERS:
            found = [value for where, value, _, _ in records if where.split()[0] == corner]
            places = {where for where, _, _, _ in records if where.split()[0] == corner}
            if not found:
                cells.append("")
                continue
            worst = max(found) if "max" in row else min(found)
            cells.append(number(worst) if len(places) == 1 else f"{number(worst)} ({len(places)})")
        lines.append(f"| {row['name']} | " + " | ".join(cells) + f" | {row.get('unit', '')} |")
    return lines


def fill(document, name, lines):
    pattern = re.compile(rf"(<!-- generated: {name} -->\n).*?(<!-- end: {name} -->)", re.S)
    if not pattern.search(document):
        raise BenchDataError(f"the datasheet has no block {name}")
    return pattern.sub(lambda match: match.group(1) + "\n".join(lines) + "\n" + match.group(2), document)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def columns(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error}")
    if not records:
        raise BenchDataError(f"{path} is empty")
    return {key: [float(record[key]) for record in records] for key in records[0]}


def plots(run, folder, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    os.makedirs(folder, exist_ok=True)
    density = columns(os.path.join(run, "density.csv"))
    spectrum = columns(os.path.join(run, "spectrum.csv"))
    smile = columns(os.path.join(run, "user_smile.csv"))

    figure, axes = pyplot.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    axes[0].plot(density["code"], density["dnl"], linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(density["code"], density["inl"], linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Code density, noiseless model, {label}", fontsize=9)
    for axis in axes:
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "dnl_inl.png"), dpi=90)
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6.4, 3.2))
    axis.plot([1000 * f for f in spectrum["frequency"]], spectrum["dbfs"], linewidth=0.5)
    axis.set_ylim(-140, 5)
    axis.set_xlim(0, 500)
    axis.set_xlabel("frequency (kHz) at 1 MS/s")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Spectrum, 4096 samples, -1 dBFS near Nyquist, model, {label}", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "spectrum.png"), dpi=90)
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6.4, 3.2))
    axis.plot(smile["code"], smile["inl"], linewidth=0.6, label="INL")
    axis.plot(smile["code"], smile["msb_error"], linewidth=0.8, label="MSB-segment estimate")
    axis.plot(smile["code"], smile["inl_corrected"], linewidth=0.6, label="INL after correction")
    axis.set_xlabel("code")
    axis.set_ylabel("LSB")
    axis.set_title(f"USER-SMILE estimate from offset code pairs, model, {label}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "user_smile.png"), dpi=90)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", action="append", default=[],
                        help="CONFIG=FOLDER, a configuration and the spec/ folder of its signoff run")
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--linearity", help="output folder of one linearity run, for the plots")
    parser.add_argument("--label", default="tt, sample 1")
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc", "plots"))
    args = parser.parse_args(argv)
    try:
        document = open(args.datasheet).read()
        for item in args.spec:
            config, _, folder = item.partition("=")
            if not folder:
                raise BenchDataError(f"--spec {item!r} is not CONFIG=FOLDER")
            name = os.path.splitext(os.path.basename(config))[0]
            rows = read_rows(config)
            table = read_table(os.path.join(folder, "table.md"))
            values = read_values(os.path.join(folder, "values.csv"))
            document = fill(document, f"{name} characteristics", characteristics(rows, table, values))
            document = fill(document, f"{name} corners", per_corner(rows, values))
        if args.linearity:
            plots(args.linearity, args.plots, args.label)
    except BenchDataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.datasheet, "w") as handle:
        handle.write(document)
    return 0


if __name__ == "__main__":
    sys.exit(main())
