#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_cdac.py   cdac array layout from the kit's cap_cmim
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import klayout.db as db

# ============================================================================
# Array
# ============================================================================

# Inner columns and rows are numbered 1 to 32, and the dummy ring sits at
# 0 and 33.
UNITS = 32
PLACES = UNITS + 2
CENTRE = (UNITS + 1) / 2
UNIT = "2u"

BITS = ["B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BD"]

# the bit lines under each centre column, west to east
CENTRE_BITS = ["B5", "B4", "B3", "B2", "B1", "B0", "BD"]

# ============================================================================
# Layers and rules, nm
# ============================================================================

LAYERS = {
    "Metal3": (30, 0), "Metal3.text": (30, 25), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.text": (50, 25), "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.text": (67, 25), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "TopMetal2.text": (134, 25),
}

PITCH = 4400             # leaves TopMetal1 room between the rows and the ring
PLATE = 3200             # the PCell's Metal5 bottom plate
ROW = 2200               # TopMetal1 rows of the top plate, wide enough for TopVia2
ROW_END = 1900           # rows beyond the outer units' centres
RING = 1640              # TopMetal1 strip over the dummies
LINE = 240               # Metal4 bit line
LINE_PITCH = 460         # bit lines under a centre column
VIA = 190                # Via3 and Via4
VIA_DROP = 1300          # Via4 below a unit's centre, in the plate's margin outside the MIM
END = 200                # line end beyond its last via
TOP_VIA = 420
TOP_VIA2 = 900
BUS = 300                # Metal3 bus of a bit
BUS_PITCH = 800
BUS_GAP = 1000           # between the ring's plates and the first bus
BUS_MARGIN = 300         # bus beyond its outermost line
PORT_LENGTH = 1500       # port stubs below the last bus
TOP_WIDTH = 2000         # TopMetal2 spines and exit of the top plate
TOP_REACH = 1000         # TopMetal2 beyond the ring's plates


# ============================================================================
# Placement
# ============================================================================

def column_bit(column):
    """Bit of an outer column, a ruler sequence of the distance from the axis."""
    distance = column - UNITS // 2 if column > UNITS // 2 else UNITS // 2 + 1 - column
    distance -= 1
    for bit, step in (("B9", 2), ("B8", 4), ("B7", 8), ("B6", 16)):
        if distance % step == step // 2:
            return bit
    return None


def centre_bit(column, row):
    """Bit of a unit in the two centre columns, point-symmetric about the array's centre."""
    west = column == UNITS // 2
    upper = row > UNITS // 2
    distance = row - UNITS // 2 - 1 if upper else UNITS // 2 - row
    side = 0 if west == upper else 1
    slot = 2 * distance + side
    if slot == 0:
        return "B0" if west else "BD"
    if slot == 1:
        return "B1"
    turn = slot - 1
    if turn % 2 == 1 or turn == 16:
        return "B5"
    for bit, step in (("B4", 4), ("B3", 8), ("B2", 16)):
        if turn % step == step // 2:
            return bit
    raise ValueError(f"no bit for slot {slot}")


def assignment():
    """Bit of every inner unit, keyed by (column, row)."""
    placed = {}
    for column in range(1, UNITS + 1):
        bit = column_bit(column)
        for row in range(1, UNITS + 1):
            placed[column, row] = bit or centre_bit(column, row)
    return placed


def line_offset(column, bit):
    """Bit line's x offset from its column's centre."""
    if column_bit(column):
        return 0
    index = CENTRE_BITS.index(bit)
    return (index - (len(CENTRE_BITS) - 1) // 2) * LINE_PITCH


# ============================================================================
# Drawing
# ============================================================================

class Drawing:

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cdac")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".text"]).insert(db.Text(text, x, y))

    def unit_cell(self):
        device = self.layout.create_cell("cmim", "SG13_dev",
                                         {"w": UNIT, "l": UNIT, "Calculate": "w&l"})
        if device is None:
            raise RuntimeError("PCell cmim not found in SG13_dev")
        plate = device.bbox()
        if plate.width() != PLATE or plate.height() != PLATE:
            raise RuntimeError(f"unexpected cmim plate {plate}")
        return device, plate.center()

    def place_units(self):
        device, middle = self.unit_cell()
        shift = db.Trans(-middle.x, -middle.y)
        for column in range(PLACES):
            for row in range(PLACES):
                self.top.insert(db.CellInstArray(
                    device.cell_index(), db.Trans(column * PITCH, row * PITCH) * shift))


def main():
    parser = argparse.ArgumentParser(description="Draw the cdac array.")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    arguments = parser.parse_args()

    # The kit's PCell library imports pya, which the klayout module provides
    # outside the application too.
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path += [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401

    drawing = Drawing()
    drawing.place_units()
    placed = assignment()
    half_plate = PLATE // 2
    far = (PLACES - 1) * PITCH

    # ------------------------------------------------------------------------
    # Top plate: TopMetal1 rows joined on TopMetal2
    # ------------------------------------------------------------------------

    # The rows are joined by TopMetal2 spines over the two outer columns
    # rather than by TopMetal1 columns. Columns, or a spine on the axis, lie
    # over the bit lines between the plates and add to the small bits.
    axis = (UNITS // 2) * PITCH + PITCH // 2
    first, last = PITCH - ROW_END, UNITS * PITCH + ROW_END
    for number in range(1, UNITS + 1):
        centre = number * PITCH
        drawing.box("TopMetal1", first, centre - ROW // 2, last, centre + ROW // 2)
        for x in (PITCH, UNITS * PITCH):
            drawing.square("TopVia2", x, centre, TOP_VIA2)

    half = TOP_WIDTH // 2
    for x in (PITCH, UNITS * PITCH):
        drawing.box("TopMetal2", x - half, PITCH - half, x + half, UNITS * PITCH + half)

    # exit to the north edge on the axis, over the dummies
    north = far + half_plate + TOP_REACH
    drawing.square("TopVia2", axis, UNITS * PITCH, TOP_VIA2)
    drawing.box("TopMetal2", axis - half, UNITS * PITCH - half, axis + half, north)
    drawing.label("TopMetal2", "TOP", axis, north - half)

    # ------------------------------------------------------------------------
    # Dummy ring: both plates on VSS
    # ------------------------------------------------------------------------

    for low, high in ((0, 0), (far, far)):
        drawing.box("Metal5", -half_plate, low - half_plate, far + half_plate, high + half_plate)
        drawing.box("Metal5", low - half_plate, -half_plate, high + half_plate, far + half_plate)
        drawing.box("TopMetal1", -RING // 2, low - RING // 2, far + RING // 2, high + RING // 2)
        drawing.box("TopMetal1", low - RING // 2, -RING // 2, high + RING // 2, far + RING // 2)
    for number in range(PLACES - 1):
        middle = number * PITCH + PITCH // 2
        for x, y in ((middle, 0), (middle, far), (0, middle), (far, middle)):
            drawing.square("TopVia1", x, y, TOP_VIA)
    drawing.label("Metal5", "VSS", -half_plate + 100, far // 2)

    # ------------------------------------------------------------------------
    # Bit lines: Metal4 under the columns, down to a Metal3 bus for each bit
    # ------------------------------------------------------------------------

    bus_y = {bit: -half_plate - BUS_GAP - number * BUS_PITCH for number, bit in enumerate(BITS)}
    port_x = {bit: (UNITS // 2 - len(BITS) // 2 + number) * PITCH + PITCH // 2
              for number, bit in enumerate(BITS)}
    reach = {bit: [port_x[bit], port_x[bit]] for bit in BITS}

    for column in range(1, UNITS + 1):
        bits = [column_bit(column)] if column_bit(column) else CENTRE_BITS
        for bit in bits:
            x = column * PITCH + line_offset(column, bit)
            rows = [row for row in range(1, UNITS + 1) if placed[column, row] == bit]
            if not rows:
                continue
            top_via = max(rows) * PITCH - VIA_DROP
            drawing.box("Metal4", x - LINE // 2, bus_y[bit] - BUS // 2,
                        x + LINE // 2, top_via + END)
            for row in rows:
                drawing.square("Via4", x, row * PITCH - VIA_DROP, VIA)
            drawing.square("Via3", x, bus_y[bit], VIA)
            reach[bit][0] = min(reach[bit][0], x)
            reach[bit][1] = max(reach[bit][1], x)

    south = bus_y[BITS[-1]] - BUS // 2 - PORT_LENGTH
    for bit in BITS:
        left, right = reach[bit]
        y = bus_y[bit]
        drawing.box("Metal3", left - BUS_MARGIN, y - BUS // 2, right + BUS_MARGIN, y + BUS // 2)
        x = port_x[bit]
        drawing.square("Via3", x, y, VIA)
        drawing.box("Metal4", x - LINE // 2, south, x + LINE // 2, y + BUS // 2)
        drawing.label("Metal4", bit, x, south + LINE // 2)

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(arguments.output))
    box = drawing.top.bbox()
    print(f"cdac: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"unit pitch {PITCH / 1000:.2f} um")


if __name__ == "__main__":
    main()
