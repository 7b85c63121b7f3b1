#!/usr/bin/env python3
# ============================================================================
# cdac_array.py   common-centroid cap_cmim array of both CDACs
# ============================================================================
"""Draws cdac_array from the kit's cmim PCell.

Run with $PYTHON_EXE and KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.
"""

import argparse
import os
import re
import sys

KLAYOUT_PATH = os.environ.get("KLAYOUT_PATH", "")
sys.path += [os.path.join(KLAYOUT_PATH, "python"),
             os.path.join(KLAYOUT_PATH, "python/pycell4klayout-api/source/python")]

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Geometry, nm
# ----------------------------------------------------------------------------
PITCH      = 7500           # unit centre to centre, leaves a 2.22 um Metal5 gap
SIDE_GAP   = 4000           # Metal5 gap to the side dummies, room for TopVia2 pads
UNIT       = 4080           # MIM side of a unit
PLATE      = 600            # Metal5 beyond the MIM (PCell)
TOP_INSET  = 150            # TopMetal1 inside the MIM (PCell)
STRAP      = 2000           # TopMetal1 strap width
SPINE      = 2000           # TopMetal2 width
COLUMNS    = 16
ROWS       = 8
TRACK      = 450            # Metal3 track pitch under a column
ROUTE      = 200            # Metal3 and Metal2 width
BUS        = 400
BUS_PITCH  = 1000
JUMPERS    = (3, 12)        # columns of the BRGM row-to-row jumpers
EXIT_COL   = 7              # column of the BRGM exit
PAD        = 4750           # TopVia2 pad centre from the outer column's centre
SHIELD_GAP = 1300           # extra gap between the TOPR and BRGR rows for a grounded TopMetal1 line
SHIELD     = 1640

LAYERS = {
    "Metal1": (8, 0),   "Via1": (19, 0),  "Metal2": (10, 0),     "Via2": (29, 0),
    "Metal3": (30, 0),  "Via3": (49, 0),  "Metal4": (50, 0),     "Via4": (66, 0),
    "Metal5": (67, 0),  "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal5": (67, 25), "TopMetal2": (134, 25)}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows 0 and 7 hold the main upper units and rows 1 and 6 the reference upper
# units. The lower segments, bridges and offset element sit in rows 2 to 5,
# with the main lower units two rows away from every TOPM and TOPR strap.
ROW_TOP = {0: "TOPM", 1: "TOPR", 2: "BRGR", 3: "BRGM", 4: "BRGM", 5: "BRGR", 6: "TOPR", 7: "TOPM"}

# Thermometer pairs from the centre outwards. Each pair is point-symmetric
# about the array centre, so a linear gradient cancels in every pair.
CENTRE_OUT = (7, 8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0, 15)

# Lower pairs (c, 3) and (15 - c, 4); column 0 holds the bridge and BM35
MAIN_LOWER = {1: "BM31", 2: "BM32", 3: "BM31", 4: "BM33", 5: "BM31", 6: "BM32", 7: "BM31",
              8: "BM34", 9: "BM31", 10: "BM32", 11: "BM31", 12: "BM33", 13: "BM31",
              14: "BM32", 15: "BM31"}

# Reference lower pairs (c, 2) and (15 - c, 5); column 15 holds the bridge
REF_LOWER = {c: ("BOFS" if c % 2 == 0 else "VREFL") for c in range(15)}

MAIN_BRIDGE = (0, 3)
REF_BRIDGE = (15, 2)


def floorplan():
    """Position -> (top net, bottom net) of every active unit, bridges apart."""
    plan = {}
    for pair, column in enumerate(CENTRE_OUT):
        plan[(column, 0)] = ("TOPM", f"BM{2 * pair}")
        plan[(15 - column, 7)] = ("TOPM", f"BM{2 * pair + 1}" if 2 * pair + 1 <= 30 else "BS")
    for column in range(COLUMNS):
        plan[(column, 1)] = ("TOPR", "VREFL")
        plan[(column, 6)] = ("TOPR", "VREFL")
    for column, net in MAIN_LOWER.items():
        plan[(column, 3)] = ("BRGM", net)
        plan[(15 - column, 4)] = ("BRGM", net)
    plan[(15, 4)] = ("BRGM", "BM35")
    for column, net in REF_LOWER.items():
        plan[(column, 2)] = ("BRGR", net)
        plan[(15 - column, 5)] = ("BRGR", net)
    plan[(0, 5)] = ("BRGR", "VREFL")
    return plan


def bridge_sides(schematic):
    """Bridge MIM sides (nm) from the schematic, so both views agree."""
    text = open(schematic).read()
    sides = {}
    for name in ("XCBM", "XCBR"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.M)
        if not match or match.group(1) != match.group(2):
            sys.exit(f"cdac_array.py: no square {name} in {schematic}")
        sides[name] = round(float(match.group(1)) * 1000)
    return sides


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Array:
    def __init__(self, layout, top, sides):
        self.layout = layout
        self.top = top
        self.sides = sides
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text = {name: layout.layer(*spec) for name, spec in TEXT.items()}
        self.cells = {}

    def x(self, column):
        if column < 0:
            return -(2 * PLATE + UNIT + SIDE_GAP)
        if column >= COLUMNS:
            return (COLUMNS - 1) * PITCH + 2 * PLATE + UNIT + SIDE_GAP
        return column * PITCH

    def y(self, row):
        return row * PITCH + SHIELD_GAP * ((row >= 2) + (row >= 6))

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(
            pya.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def via(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, net, x, y):
        self.top.shapes(self.text[layer]).insert(pya.Text(net, x, y))

    def unit(self, side, column, row):
        if side not in self.cells:
            microns = f"{side / 1000:.3f}u"
            self.cells[side] = self.layout.create_cell("cmim", "SG13_dev", {"w": microns, "l": microns})
        offset = (side // 2) // 5 * 5
        self.top.insert(pya.CellInstArray(self.cells[side].cell_index(),
                                          pya.Trans(self.x(column) - offset, self.y(row) - offset)))

    # ------------------------------------------------------------------
    # Units
    # ------------------------------------------------------------------
    def place(self, plan):
        for (column, row) in plan:
            self.unit(UNIT, column, row)
        self.unit(self.sides["XCBM"], *MAIN_BRIDGE)
        self.unit(self.sides["XCBR"], *REF_BRIDGE)
        for column in range(-1, COLUMNS + 1):
            self.unit(UNIT, column, -1)
            self.unit(UNIT, column, ROWS)
        for row in range(ROWS):
            self.unit(UNIT, -1, row)
            self.unit(UNIT, COLUMNS, row)

    # ------------------------------------------------------------------
    # Dummy ring, Metal5 and TopMetal1 joined all round
    # ------------------------------------------------------------------
    def ring(self):
        half = UNIT // 2 + PLATE
        ring = [(c, -1) for c in range(-1, COLUMNS + 1)] + [(COLUMNS, r) for r in range(ROWS + 1)]
        ring += [(c, ROWS) for c in range(COLUMNS - 1, -2, -1)] + [(-1, r) for r in range(ROWS - 1, -2, -1)]
        for (c0, r0), (c1, r1) in zip(ring, ring[1:]):
            x0, y0, x1, y1 = self.x(c0), self.y(r0), self.x(c1), self.y(r1)
            if r0 == r1:
                self.box("Metal5", x0, y0 - half, x1, y0 + half)
                self.box("TopMetal1", x0, y0 - STRAP // 2, x1, y0 + STRAP // 2)
            else:
                self.box("Metal5", x0 - half, y0, x0 + half, y1)
                self.box("TopMetal1", x0 - STRAP // 2, y0, x0 + STRAP // 2, y1)
            self.via("TopVia1", (x0 + x1) // 2, (y0 + y1) // 2, 420)
        self.label("Metal5", "VSSA", self.x(-1), self.y(-1))

    # ------------------------------------------------------------------
    # Metal4 shields in every row gap, grounded at the side dummies
    # ------------------------------------------------------------------
    def shields(self):
        half = UNIT // 2 + PLATE
        inset = -500
        left, right = self.x(-1) - 1800, self.x(COLUMNS) + 1800
        exit_x = track(EXIT_COL, None)
        for row in range(-1, ROWS):
            bottom = self.y(row) + half + inset
            top = self.y(row + 1) - half - inset
            pieces = [(left, right)]
            if row == 2:
                pieces = [(left, exit_x - 500), (exit_x + 500, right)]
            for start, end in pieces:
                self.box("Metal4", start, bottom, end, top)
            for x in (left + 400, right - 400):
                self.via("Via4", x, (bottom + top) // 2, 190)
        # Substrate tie, so the plates' substrate capacitance lands on VSSA
        tap = self.layout.create_cell("ptap1", "SG13_dev", {})
        x, y = left + 1200, (self.y(-1) + self.y(0)) // 2
        self.top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(x - 390, y - 390)))
        for metal, via in (("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3")):
            self.box(metal, x - 250, y - 250, x + 250, y + 250)
            self.via(via, x, y, 190)

        # Routes pass under both bridges, whose Metal5 is TOPM or TOPR
        for column, row in (MAIN_BRIDGE, REF_BRIDGE):
            self.box("Metal4", self.x(column) - 2300, self.y(row) - half,
                     self.x(column) + 2300, self.y(row) + half)

    # ------------------------------------------------------------------
    # Grounded Metal5 bars between a bridge plate and its active neighbours
    # ------------------------------------------------------------------
    def guards(self):
        inner, outer = 3150, 3750
        for (column, row), sides in ((MAIN_BRIDGE, "tbr"), (REF_BRIDGE, "tl")):
            x, y = self.x(column), self.y(row)
            bars = {"t": (x - outer, y + inner, x + outer, y + outer),
                    "b": (x - outer, y - outer, x + outer, y - inner),
                    "r": (x + inner, y - outer, x + outer, y + outer),
                    "l": (x - outer, y - outer, x - inner, y + outer)}
            for side in sides:
                self.box("Metal5", *bars[side])
                left, bottom, right, top = bars[side]
                for vx, vy in ((left + 300, bottom + 300), (right - 300, top - 300)):
                    self.via("Via4", vx, vy, 190)

    # ------------------------------------------------------------------
    # Top plates on TopMetal1
    # ------------------------------------------------------------------
    def straps(self):
        edge = UNIT // 2 - TOP_INSET
        half = STRAP // 2
        for row in range(ROWS):
            y = self.y(row)
            for column in range(COLUMNS - 1):
                self.box("TopMetal1", self.x(column) + edge - 10, y - half, self.x(column + 1) - edge + 10, y + half)
            # Stubs at the row ends load the end units' plates as a strap loads the others
            stub = UNIT // 2 + PLATE + (PITCH - UNIT - 2 * PLATE) // 2
            if ROW_TOP[row] in ("TOPM", "TOPR"):
                if ROW_TOP[row] == "TOPM":
                    self.box("TopMetal1", self.x(COLUMNS - 1) + edge - 10, y - half, self.x(COLUMNS - 1) + stub, y + half)
                else:
                    self.box("TopMetal1", self.x(0) - edge + 10, y - half, self.x(0) - stub, y + half)
        for column in JUMPERS:
            self.box("TopMetal1", self.x(column) - half, self.y(3) + edge - 10, self.x(column) + half, self.y(4) - edge + 10)

    # ------------------------------------------------------------------
    # Grounded TopMetal1 lines between the TOPR and BRGR rows
    # ------------------------------------------------------------------
    def shield_lines(self):
        # A TOPR plate beside a BRGR plate lies in parallel with the replica
        # bridge and enlarged the test offset by 40 %. The line in the 1-2
        # gap stops short of the replica bridge's tap in column 15.
        half = UNIT // 2 + PLATE
        for row, end in ((1, self.x(COLUMNS - 1) - 3000), (5, self.x(COLUMNS - 1) + 3000)):
            y = (self.y(row) + self.y(row + 1)) // 2
            start = self.x(0) - 3000
            self.box("TopMetal1", start, y - SHIELD // 2, end, y + SHIELD // 2)
            for x in (start + 800, (start + end) // 2, end - 800):
                self.via("TopVia1", x, y, 420)
                self.box("Metal5", x - 310, y - 310, x + 310, y + 310)
                self.via("Via4", x, y, 190)

    # ------------------------------------------------------------------
    # Spines on TopMetal2 beyond the side dummies
    # ------------------------------------------------------------------
    def pad(self, side, row, y):
        """TopMetal1 pad in a side gap with a TopVia2; returns the via centre."""
        edge = UNIT // 2 - TOP_INSET
        if side < 0:
            x = self.x(0) - PAD
            self.box("TopMetal1", x - 950, y - STRAP // 2, self.x(0) - edge + 10, y + STRAP // 2)
        else:
            x = self.x(COLUMNS - 1) + PAD
            self.box("TopMetal1", self.x(COLUMNS - 1) + edge - 10, y - STRAP // 2, x + 950, y + STRAP // 2)
        self.via("TopVia2", x, y, 900)
        return x

    def spines(self):
        half = UNIT // 2 + PLATE
        left = self.x(-1) - half - 2000 - SPINE // 2
        right_outer = self.x(COLUMNS) + half + 2000 + SPINE // 2
        right_inner = self.x(COLUMNS)

        # TOPM: rows 0 and 7 and the main bridge
        hops = [(self.pad(-1, row, self.y(row)), self.y(row)) for row in (0, 7)]
        hops.append(self.main_bridge_tap())
        for x, y in hops:
            self.box("TopMetal2", left - SPINE // 2, y - SPINE // 2, x + 950, y + SPINE // 2)
        self.box("TopMetal2", left - SPINE // 2, self.y(0) - SPINE // 2, left + SPINE // 2, self.y(7) + SPINE // 2)
        self.label("TopMetal2", "TOPM", left, self.y(3))

        # TOPR: rows 1 and 6; BRGR: rows 2 and 5
        for row in (1, 6):
            x = self.pad(1, row, self.y(row))
            self.box("TopMetal2", x - 950, self.y(row) - SPINE // 2, right_outer + SPINE // 2, self.y(row) + SPINE // 2)
        self.box("TopMetal2", right_outer - SPINE // 2, self.y(1) - SPINE // 2, right_outer + SPINE // 2, self.y(6) + SPINE // 2)
        self.label("TopMetal2", "TOPR", right_outer, self.y(3))
        for row in (2, 5):
            x = self.pad(1, row, self.y(row))
            self.box("TopMetal2", x - 950, self.y(row) - SPINE // 2, right_inner + SPINE // 2, self.y(row) + SPINE // 2)
        self.box("TopMetal2", right_inner - SPINE // 2, self.y(2) - SPINE // 2, right_inner + SPINE // 2, self.y(5) + SPINE // 2)
        self.label("TopMetal2", "BRGR", right_inner, self.y(3))
        self.ref_bridge_tap()

    def main_bridge_tap(self):
        """Main bridge bottom plate to TOPM through a pad in the left gap."""
        column, row = MAIN_BRIDGE
        x0, y0 = self.x(column), self.y(row)
        plate = self.sides["XCBM"] // 2 + PLATE
        x = x0 - PAD
        via1_y = y0 - 2000
        via2_y = y0 - 550
        self.box("TopMetal1", x - 950, via1_y - 630, x + 950, via2_y + 950)
        self.via("TopVia1", x, via1_y, 420)
        self.box("Metal5", x - 310, via1_y - 310, x0 - plate + 50, via1_y + 310)
        self.via("TopVia2", x, via2_y, 900)
        return x, via2_y

    def ref_bridge_tap(self):
        """Reference bridge bottom plate to the row 1 TOPR strap."""
        column, row = REF_BRIDGE
        x0, y0 = self.x(column), self.y(row)
        plate = self.sides["XCBR"] // 2 + PLATE
        below = self.y(row - 1) + UNIT // 2 - TOP_INSET
        stub_top = y0 - 3600
        via_y = stub_top - 630
        self.box("TopMetal1", x0 - STRAP // 2, below - 10, x0 + STRAP // 2, stub_top)
        self.via("TopVia1", x0, via_y, 420)
        self.box("Metal5", x0 - 310, via_y - 310, x0 + 310, y0 - plate + 50)

    # ------------------------------------------------------------------
    # Bottom plates to the lower edge on Metal3
    # ------------------------------------------------------------------
    def routes(self, plan):
        half = UNIT // 2 + PLATE
        buses = ["BM31", "BM32", "BM33", "BM34", "BOFS", "VREFL"]
        bus_y = {net: self.y(-1) - half - 900 - i * BUS_PITCH for i, net in enumerate(buses)}
        end = self.y(-1) - half - 900 - len(buses) * BUS_PITCH
        drops = {net: [] for net in buses}

        def route(net, x, y):
            low = bus_y.get(net, end)
            self.box("Metal3", x - ROUTE // 2, low - 150, x + ROUTE // 2, y + 150)
            if net in bus_y:
                self.via("Via2", x, low, 190)
                drops[net].append(x)
            else:
                self.label("Metal3", net, x, end)

        for (column, row), (_, net) in sorted(plan.items()):
            x = track(column, row)
            y = self.y(row)
            self.via("Via4", x, y, 190)
            self.box("Metal4", x - 250, y - 250, x + 250, y + 250)
            self.via("Via3", x, y, 190)
            route(net, x, y)

        # BRGM leaves row 3 down through the 2-3 gap, between two VREFL tracks
        x0, y0 = self.x(EXIT_COL), self.y(3)
        edge = UNIT // 2 - TOP_INSET
        stub_bottom = y0 - 3950
        via1_y = stub_bottom + 630
        x = track(EXIT_COL, None)
        self.box("TopMetal1", x - 900, stub_bottom, x + 1100, y0 - edge + 10)
        self.via("TopVia1", x, via1_y, 420)
        self.box("Metal5", x - 310, via1_y - 310, x + 310, via1_y + 310)
        self.via("Via4", x, via1_y, 190)
        self.box("Metal4", x - 250, via1_y - 250, x + 250, via1_y + 250)
        self.via("Via3", x, via1_y, 190)
        self.box("Metal3", x - ROUTE // 2, end - 150, x + ROUTE // 2, via1_y + 150)
        self.label("Metal3", "BRGM", x, end)

        for net, xs in drops.items():
            self.box("Metal2", min(xs) - 300, bus_y[net] - BUS // 2, max(xs) + 300, bus_y[net] + BUS // 2)
            self.label("Metal2", net, min(xs) - 200, bus_y[net])


def track(column, row):
    """Metal3 track under a column; slot 2, between rows 1 and 2, is the BRGM exit."""
    slot = 2 if row is None else (row if row < 2 else row + 1)
    return column * PITCH - 4 * TRACK + slot * TRACK


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws cdac_array.")
    parser.add_argument("--schematic", default="spice/cdac_array.spice")
    parser.add_argument("--gds", default="build/layout/cdac_array.gds")
    parser.add_argument("--png", help="also writes a plot of the layout")
    parser.add_argument("--plot-only", metavar="GDS", help="plots this layout and draws nothing")
    args = parser.parse_args(argv)
    if args.plot_only:
        plot(args.plot_only, args.png)
        return

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cdac_array")
    plan = floorplan()
    array = Array(layout, top, bridge_sides(args.schematic))
    array.place(plan)
    array.ring()
    array.shields()
    array.guards()
    array.straps()
    array.shield_lines()
    array.spines()
    array.routes(plan)

    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)
    if args.png:
        plot(args.gds, args.png)


def plot(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 900, 520)


if __name__ == "__main__":
    main()
