# ----------------------------------------------------------------------------
# draw_comparator.py   comparator_core layout from the kit's PCells
# ----------------------------------------------------------------------------
#
# klayout -zz -rd output=build/gds/comparator_core.gds -r scripts/draw_comparator.py
# with KLAYOUT_PATH pointing at the kit's klayout folder.
#
# Devices stand in rows. Every source, drain and tap goes down on a Metal2
# vertical into a channel below its row, every gate up into a channel above.
# A channel holds one Metal3 track for each net it serves, and nets that use
# more than one channel are joined by a Metal4 column of their own.

import pya

# ============================================================================
# Devices
# ============================================================================

# name: (type, w, l, ng, drain, gate, source)
# The input pair is split into two equal halves of each device (A and B),
# which the LVS merges back, and the dummies beside it are tied to VSS.
DEVICES = {
    "XISON":  ("nmos", "1.2u", "0.3u",  1, "INP",  "ISO",     "GP"),
    "XISOP":  ("pmos", "8u",   "0.5u",  1, "INP",  "ISO_B",   "GP"),
    "XISNN":  ("nmos", "1.2u", "0.3u",  1, "INN",  "ISO",     "GN"),
    "XISNP":  ("pmos", "8u",   "0.5u",  1, "INN",  "ISO_B",   "GN"),
    "XSHPN":  ("nmos", "1u",   "0.5u",  1, "GP",   "SHORT",   "VCM"),
    "XSHPP":  ("pmos", "2u",   "0.5u",  1, "GP",   "SHORT_B", "VCM"),
    "XSHNN":  ("nmos", "1u",   "0.5u",  1, "GN",   "SHORT",   "VCM"),
    "XSHNP":  ("pmos", "2u",   "0.5u",  1, "GN",   "SHORT_B", "VCM"),
    "XM1A":   ("nmos", "10u",  "1u",    2, "ON1",  "GP",      "TAIL"),
    "XM1B":   ("nmos", "10u",  "1u",    2, "ON1",  "GP",      "TAIL"),
    "XM2A":   ("nmos", "10u",  "1u",    2, "OP1",  "GN",      "TAIL"),
    "XM2B":   ("nmos", "10u",  "1u",    2, "OP1",  "GN",      "TAIL"),
    "DUMA":   ("nmos", "10u",  "1u",    2, "VSS",  "VSS",     "VSS"),
    "DUMB":   ("nmos", "10u",  "1u",    2, "VSS",  "VSS",     "VSS"),
    "XMT":    ("nmos", "6u",   "2u",    3, "TAIL", "VBN",     "TAILS"),
    "XMTS":   ("nmos", "4u",   "0.13u", 1, "TAILS", "PD_B",   "VSS"),
    "XCLA":   ("nmos", "2u",   "0.5u",  1, "OP1",  "OP1",     "ON1"),
    "XCLB":   ("nmos", "2u",   "0.5u",  1, "ON1",  "ON1",     "OP1"),
    "XEQN":   ("nmos", "2u",   "0.5u",  1, "OP1",  "EQ",      "ON1"),
    "XEQP":   ("pmos", "4u",   "0.5u",  1, "OP1",  "EQ_B",    "ON1"),
    "XM5":    ("nmos", "2u",   "0.5u",  1, "YN",   "XP",      "SA"),
    "XM6":    ("nmos", "2u",   "0.5u",  1, "YP",   "XN",      "SA"),
    "XMSA":   ("nmos", "4u",   "0.13u", 1, "SA",   "PD_B",    "VSS"),
    "XM7":    ("pmos", "8u",   "2u",    2, "YN",   "VBP",     "VDD"),
    "XM8":    ("pmos", "8u",   "2u",    2, "YP",   "VBP",     "VDD"),
    "XFP1":   ("nmos", "0.5u", "0.5u",  1, "XP",   "AZ",      "TP"),
    "XFP2":   ("nmos", "0.5u", "0.5u",  1, "TP",   "AZ",      "YN"),
    "XFP3":   ("nmos", "0.5u", "0.5u",  1, "TP",   "AZ_B",    "VCM"),
    "XFN1":   ("nmos", "0.5u", "0.5u",  1, "XN",   "AZ",      "TN"),
    "XFN2":   ("nmos", "0.5u", "0.5u",  1, "TN",   "AZ",      "YP"),
    "XFN3":   ("nmos", "0.5u", "0.5u",  1, "TN",   "AZ_B",    "VCM"),
    "XRSN":   ("nmos", "1u",   "0.13u", 1, "YP",   "EQ",      "YN"),
    "XRSP":   ("pmos", "2u",   "0.13u", 1, "YP",   "EQ_B",    "YN"),
    "XMLN1":  ("nmos", "1u",   "0.13u", 1, "YP",   "YN",      "SLN"),
    "XMLN2":  ("nmos", "1u",   "0.13u", 1, "YN",   "YP",      "SLN"),
    "XMLNS":  ("nmos", "2u",   "0.13u", 1, "SLN",  "LATCH",   "VSS"),
    "XMLP1":  ("pmos", "2u",   "0.13u", 1, "YP",   "YN",      "SLP"),
    "XMLP2":  ("pmos", "2u",   "0.13u", 1, "YN",   "YP",      "SLP"),
    "XMLPS":  ("pmos", "4u",   "0.13u", 1, "SLP",  "LATCH_B", "VDD"),
    "XHPP":   ("pmos", "1.5u", "0.13u", 1, "HPB",  "YP",      "VDD"),
    "XHPN":   ("nmos", "0.3u", "0.5u",  1, "HPB",  "YP",      "HPF"),
    "XHPF":   ("nmos", "0.6u", "0.13u", 1, "HPF",  "LATCH",   "VSS"),
    "XHPR":   ("pmos", "0.3u", "0.13u", 1, "HPB",  "LATCH",   "VDD"),
    "XHNP":   ("pmos", "1.5u", "0.13u", 1, "HNB",  "YN",      "VDD"),
    "XHNN":   ("nmos", "0.3u", "0.5u",  1, "HNB",  "YN",      "HNF"),
    "XHNF":   ("nmos", "0.6u", "0.13u", 1, "HNF",  "LATCH",   "VSS"),
    "XHNR":   ("pmos", "0.3u", "0.13u", 1, "HNB",  "LATCH",   "VDD"),
    "XIPP":   ("pmos", "0.6u", "0.13u", 1, "HP",   "HPB",     "VDD"),
    "XIPN":   ("nmos", "0.3u", "0.13u", 1, "HP",   "HPB",     "VSS"),
    "XINP":   ("pmos", "0.6u", "0.13u", 1, "HN",   "HNB",     "VDD"),
    "XINN":   ("nmos", "0.3u", "0.13u", 1, "HN",   "HNB",     "VSS"),
    "XLPP":   ("pmos", "0.3u", "0.5u",  1, "LP",   "YP",      "LPH"),
    "XLPH":   ("pmos", "0.6u", "0.13u", 1, "LPH",  "LATCH_B", "VDD"),
    "XLPN":   ("nmos", "1u",   "0.13u", 1, "LP",   "YP",      "VSS"),
    "XLPR":   ("nmos", "0.3u", "0.13u", 1, "LP",   "LATCH_B", "VSS"),
    "XLNP":   ("pmos", "0.3u", "0.5u",  1, "LN",   "YN",      "LNH"),
    "XLNH":   ("pmos", "0.6u", "0.13u", 1, "LNH",  "LATCH_B", "VDD"),
    "XLNN":   ("nmos", "1u",   "0.13u", 1, "LN",   "YN",      "VSS"),
    "XLNR":   ("nmos", "0.3u", "0.13u", 1, "LN",   "LATCH_B", "VSS"),
    "XS1P":   ("pmos", "0.6u", "0.13u", 1, "SETB", "LATCH",   "VDD"),
    "XS2P":   ("pmos", "0.6u", "0.13u", 1, "SETB", "HP",      "VDD"),
    "XS3P":   ("pmos", "0.6u", "0.13u", 1, "SETB", "LN",      "VDD"),
    "XS1N":   ("nmos", "0.9u", "0.13u", 1, "SETB", "LATCH",   "S1"),
    "XS2N":   ("nmos", "0.9u", "0.13u", 1, "S1",   "HP",      "S2"),
    "XS3N":   ("nmos", "0.9u", "0.13u", 1, "S2",   "LN",      "VSS"),
    "XR1P":   ("pmos", "0.6u", "0.13u", 1, "RSTB", "LATCH",   "VDD"),
    "XR2P":   ("pmos", "0.6u", "0.13u", 1, "RSTB", "HN",      "VDD"),
    "XR3P":   ("pmos", "0.6u", "0.13u", 1, "RSTB", "LP",      "VDD"),
    "XR1N":   ("nmos", "0.9u", "0.13u", 1, "RSTB", "LATCH",   "R1"),
    "XR2N":   ("nmos", "0.9u", "0.13u", 1, "R1",   "HN",      "R2"),
    "XR3N":   ("nmos", "0.9u", "0.13u", 1, "R2",   "LP",      "VSS"),
    "XQ1P":   ("pmos", "0.6u", "0.13u", 1, "Q",    "SETB",    "VDD"),
    "XQ2P":   ("pmos", "0.6u", "0.13u", 1, "Q",    "QB",      "VDD"),
    "XQ1N":   ("nmos", "0.6u", "0.13u", 1, "Q",    "SETB",    "Q1"),
    "XQ2N":   ("nmos", "0.6u", "0.13u", 1, "Q1",   "QB",      "VSS"),
    "XQB1P":  ("pmos", "0.6u", "0.13u", 1, "QB",   "RSTB",    "VDD"),
    "XQB2P":  ("pmos", "0.6u", "0.13u", 1, "QB",   "Q",       "VDD"),
    "XQB1N":  ("nmos", "0.6u", "0.13u", 1, "QB",   "RSTB",    "QB1"),
    "XQB2N":  ("nmos", "0.6u", "0.13u", 1, "QB1",  "Q",       "VSS"),
    "XDOP":   ("pmos", "2u",   "0.13u", 1, "DEC",  "QB",      "VDD"),
    "XDON":   ("nmos", "1u",   "0.13u", 1, "DEC",  "QB",      "VSS"),
    "XPDP":   ("pmos", "1u",   "0.13u", 1, "PD_B", "PD",      "VDD"),
    "XPDN":   ("nmos", "0.5u", "0.13u", 1, "PD_B", "PD",      "VSS"),
}

# name: (type, w, l, first terminal, second terminal)
PASSIVES = {
    "XRL1":   ("rhigh", "0.5u", "19.5u", "VDD", "ON1"),
    "XRL2":   ("rhigh", "0.5u", "19.5u", "VDD", "OP1"),
    "XCOFP":  ("cmim",  "10u",  "10u",   "XP",  "OP1"),
    "XCOFN":  ("cmim",  "10u",  "10u",   "XN",  "ON1"),
}

# ============================================================================
# Floorplan
# ============================================================================

# Rows from the bottom up, each as (left, centre, right). The right side is
# the mirror image of the left, so its devices must pair with equal sizes.
# PTAP and NTAP are substrate and well ties.
ROWS = [
    (["PTAP", "XSHPN", "XISON", "XCLA", "DUMA", "XM1A", "XM2A"],
     ["PTAP"],
     ["PTAP", "XSHNN", "XISNN", "XCLB", "DUMB", "XM1B", "XM2B"]),
    (["PTAP", "XFP3", "XFP1", "XFP2", "XM5", "XMLN1"],
     ["XEQN", "XMT", "PTAP", "XMTS", "XMSA", "XRSN", "XMLNS"],
     ["PTAP", "XFN3", "XFN1", "XFN2", "XM6", "XMLN2"]),
    (["PTAP", "XHPN", "XHPF", "XIPN", "XLPN", "XLPR", "XS1N", "XS2N",
      "XS3N", "XQ1N", "XQ2N"],
     ["XPDN", "PTAP", "XDON"],
     ["PTAP", "XHNN", "XHNF", "XINN", "XLNN", "XLNR", "XR1N", "XR2N",
      "XR3N", "XQB1N", "XQB2N"]),
    (["NTAP", "XHPP", "XHPR", "XIPP", "XLPP", "XLPH", "XS1P", "XS2P",
      "XS3P", "XQ1P", "XQ2P"],
     ["XPDP", "NTAP", "XDOP"],
     ["NTAP", "XHNP", "XHNR", "XINP", "XLNP", "XLNH", "XR1P", "XR2P",
      "XR3P", "XQB1P", "XQB2P"]),
    (["NTAP", "XSHPP", "XISOP", "XM7", "XMLP1"],
     ["XEQP", "XRSP", "XMLPS"],
     ["NTAP", "XSHNP", "XISNP", "XM8", "XMLP2"]),
    (["XRL1"], [], ["XRL2"]),
    (["XCOFP"], [], ["XCOFN"]),
]

PORTS = ["INP", "INN", "VCM", "DEC", "AZ", "AZ_B", "SHORT", "SHORT_B", "ISO",
         "ISO_B", "EQ", "EQ_B", "LATCH", "LATCH_B", "VBN", "VBP", "PD",
         "VDD", "VSS"]

# ============================================================================
# Layers and rules, nm
# ============================================================================

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}

DEVICE_GAP = 800         # between neighbouring devices in a row
LINE = 200               # Metal2 verticals; tracks and columns are as wide as a pad
VIA = 190                # Via1 to Via4
PAD = 290                # metal around a via
STACK_PAD = 400          # lone Metal3 and Metal4 pads, for the area rule
CONTACT = 160
POLY_PAD = 300
TRACK_PITCH = 520
TRACK_GAP = 400          # between track ends of two nets
TRACK_MIN = 1000
COLUMN_PITCH = 600
VERTICAL_PITCH = 500     # between Metal2 verticals of one channel
CHANNEL_MARGIN = 1000
WELL_MARGIN = 600
CENTRE_GAP = 3000        # between mirrored halves with nothing between
GATE_PAD = 360           # lone Metal1 pads, for the area rule
GATE_BAR_GAP = 250       # gate bar above the active area
TAP_SIZE = {"PTAP": "0.78u", "NTAP": "1u"}   # ntap1 1 um wide for NBL.a


def nm(value):
    """Microns, as a string like '0.5u' or a number, to nm."""
    if isinstance(value, str):
        value = float(value.rstrip("u"))
    return int(round(value * 1000))


def snap(value, grid=10):
    return grid * round(value / grid)


class Builder:

    def __init__(self, layout):
        self.layout = layout
        self.top = layout.create_cell("comparator_core")
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.channels = {}       # channel key: list of (net, x, y)
        self.row_extent = []

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(pya.Box(left, bottom, right, top))

    def square(self, cell, layer, x, y, size):
        half = size // 2
        self.box(cell, layer, x - half, y - half, x - half + size, y - half + size)

    def via(self, cell, level, x, y, lower=PAD, upper=PAD):
        """A via between Metal(level) and Metal(level + 1) with its pads."""
        self.square(cell, f"Metal{level}", x, y, lower)
        self.square(cell, f"Via{level}", x, y, VIA)
        self.square(cell, f"Metal{level + 1}", x, y, upper)

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found; is KLAYOUT_PATH set?")
        return cell

    def boxes(self, cell, layer):
        found = set()
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon():
                box = shape.bbox().transformed(iterator.trans())
                found.add((box.left, box.bottom, box.right, box.top))
            iterator.next()
        return sorted(found)

    # ------------------------------------------------------------------------
    # Transistor with its gate bar and via pads
    # ------------------------------------------------------------------------

    def mos(self, name):
        kind, width, length, fingers, drain, gate, source = DEVICES[name]
        device = self.pcell(kind, {"w": width, "l": length, "ng": str(fingers)})
        cell = self.layout.create_cell(f"{name}_unit")
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

        finger = nm(width) // fingers
        strips = [b for b in self.boxes(device, "Metal1") if b[3] - b[1] == finger]
        gates = [b for b in self.boxes(device, "GatPoly")]
        active = self.boxes(device, "Activ")
        right = max(b[2] for b in active)

        # poly bar over the fingers with one contact in the middle
        bar_bottom = finger + GATE_BAR_GAP
        bar_top = bar_bottom + POLY_PAD
        centre = right // 2
        bar_left = min(gates[0][0], centre - POLY_PAD // 2)
        bar_right = max(gates[-1][2], centre + POLY_PAD // 2)
        for left, bottom, gate_right, top in gates:
            self.box(cell, "GatPoly", left, top - 10, gate_right, bar_bottom + 10)
        self.box(cell, "GatPoly", bar_left, bar_bottom, bar_right, bar_top)
        gate_y = bar_bottom + POLY_PAD // 2
        self.square(cell, "Cont", centre, gate_y, CONTACT)
        self.via(cell, 1, centre, gate_y)
        self.box(cell, "Metal1", centre - PAD // 2, gate_y - GATE_PAD // 2,
                 centre + PAD // 2, gate_y + GATE_PAD // 2)

        terminals = [(gate, centre, gate_y, "gate")]
        for number, strip in enumerate(strips):
            x = (strip[0] + strip[2]) // 2
            self.via(cell, 1, x, PAD // 2)
            self.box(cell, "Metal1", x - PAD // 2, PAD - GATE_PAD, x + PAD // 2, PAD)
            terminals.append((source if number % 2 == 0 else drain, x, PAD // 2, "sd"))
        return cell, right, bar_top, terminals, kind, finger

    # ------------------------------------------------------------------------
    # Taps
    # ------------------------------------------------------------------------

    def tap(self, kind):
        size = TAP_SIZE[kind]
        device = self.pcell(kind.lower() + "1", {"w": size, "l": size})
        cell = self.layout.create_cell(f"{kind.lower()}_unit")
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        side = nm(size)
        self.via(cell, 1, side // 2, side // 2)
        net = "VSS" if kind == "PTAP" else "VDD"
        return cell, side, side, [(net, side // 2, side // 2, "sd")], kind.lower(), side

    # ------------------------------------------------------------------------
    # Load resistor, lying along the row
    # ------------------------------------------------------------------------

    def resistor(self, name):
        _, width, length, first, second = PASSIVES[name]
        device = self.pcell("rhigh", {"w": width, "l": length, "Calculate": "l",
                                      "b": "0"})
        bbox = device.bbox()
        turn = pya.Trans(pya.Trans.R90)
        turned = bbox.transformed(turn)
        shift = pya.Trans(-turned.left, -turned.bottom) * turn
        cell = self.layout.create_cell(f"{name}_unit")
        cell.insert(pya.CellInstArray(device.cell_index(), shift))
        ends = sorted(pya.Box(*b).transformed(shift) for b in self.boxes(device, "Metal1"))
        ends = sorted({(b.center().x, b.center().y) for b in ends})
        terminals = []
        for net, (x, y) in zip((first, second), ends):
            self.via(cell, 1, x, y)
            terminals.append((net, x, y, "sd"))
        size = bbox.transformed(shift)
        return cell, size.width(), size.height(), terminals, "rhigh", 0

    # ------------------------------------------------------------------------
    # Offset storage capacitor with its plate taps
    # ------------------------------------------------------------------------

    def capacitor(self, name):
        _, width, length, top_net, bottom_net = PASSIVES[name]
        device = self.pcell("cmim", {"w": width, "l": length, "Calculate": "w&l"})
        cell = self.layout.create_cell(f"{name}_unit")
        plate = device.bbox()                       # Metal5 bottom plate
        lift = 4400
        cell.insert(pya.CellInstArray(device.cell_index(),
                                      pya.Trans(-plate.left, lift - plate.bottom)))
        plate = plate.moved(-plate.left, lift - plate.bottom)
        span = plate.width()

        # bottom plate down to Metal2
        x_bottom = span // 4
        y_bottom = plate.bottom - 800
        self.box(cell, "Metal5", x_bottom - 400, y_bottom - 400,
                 x_bottom + 400, plate.bottom + 10)
        self.stack(cell, x_bottom, y_bottom)

        # top plate on TopMetal1 beside the bottom plate's edge
        x_top = 3 * span // 4
        y_top = plate.bottom - 2600
        self.box(cell, "TopMetal1", x_top - 900, y_top - 800, x_top + 900,
                 plate.bottom + 1000)
        self.square(cell, "TopVia1", x_top, y_top, 420)
        self.square(cell, "Metal5", x_top, y_top, 900)
        self.stack(cell, x_top, y_top)

        terminals = [(bottom_net, x_bottom, y_bottom, "sd"),
                     (top_net, x_top, y_top, "sd")]
        return cell, span, plate.top, terminals, "cmim", 0

    def stack(self, cell, x, y):
        """Metal5 down to Metal2, with pads large enough on their own."""
        self.via(cell, 4, x, y, lower=STACK_PAD)
        self.via(cell, 3, x, y, lower=STACK_PAD, upper=STACK_PAD)
        self.via(cell, 2, x, y, upper=STACK_PAD)

    def unit(self, name):
        if name in ("PTAP", "NTAP"):
            return self.tap(name)
        if name in DEVICES:
            return self.mos(name)
        if PASSIVES[name][0] == "rhigh":
            return self.resistor(name)
        return self.capacitor(name)

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def place_rows(self):
        """Place every row about x = 0; return the row contents and terminals."""
        rows = []
        for number, (left, centre, right) in enumerate(ROWS):
            items = []

            def make(name):
                if name in ("PTAP", "NTAP"):
                    if name not in self.tap_cells:
                        self.tap_cells[name] = self.unit(name)
                    return self.tap_cells[name]
                return self.unit(name)

            # centre block
            made = [make(name) for name in centre]
            total = sum(m[1] for m in made) + DEVICE_GAP * max(len(made) - 1, 0)
            start = snap(-total // 2)
            x = start
            for m in made:
                items.append((m, x, False))
                x += m[1] + DEVICE_GAP
            edge = max(-start, start + total) + DEVICE_GAP if made else CENTRE_GAP // 2

            # mirrored halves, from the centre outwards
            x = edge
            for left_name, right_name in zip(reversed(left), reversed(right)):
                left_made = make(left_name)
                right_made = make(right_name)
                if left_made[1] != right_made[1]:
                    raise RuntimeError(f"{left_name} and {right_name} differ in width")
                items.append((right_made, x, False))
                items.append((left_made, -x - left_made[1], True))
                x += left_made[1] + DEVICE_GAP
            rows.append(items)
        return rows


def main(output):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    builder = Builder(layout)
    builder.tap_cells = {}
    top = builder.top

    rows = builder.place_rows()

    # ------------------------------------------------------------------------
    # Terminals in absolute x, by channel
    # ------------------------------------------------------------------------

    row_terminals = []
    row_heights = []
    for items in rows:
        terminals = []
        height = 0
        for (cell, width, tall, pins, kind, active), x, mirrored in items:
            height = max(height, tall)
            for net, px, py, side in pins:
                ax = x + width - px if mirrored else x + px
                terminals.append((net, ax, py, side))
        row_terminals.append(terminals)
        row_heights.append(height)

    channel_nets = {}
    for number, terminals in enumerate(row_terminals):
        for net, x, y, side in terminals:
            channel_nets.setdefault((number, side), {}).setdefault(net, []).append(x)

    for key, nets in channel_nets.items():
        xs = sorted((x, net) for net, points in nets.items() for x in points)
        for (x1, net1), (x2, net2) in zip(xs, xs[1:]):
            if x2 - x1 < VERTICAL_PITCH:
                raise RuntimeError(f"verticals of {net1} and {net2} too close in {key}")

    # ------------------------------------------------------------------------
    # Metal4 columns of nets that span channels
    # ------------------------------------------------------------------------

    spread = {}
    for key, nets in channel_nets.items():
        for net, points in nets.items():
            spread.setdefault(net, []).append((key, points))
    all_x = [x for nets in channel_nets.values() for p in nets.values() for x in p]
    low, high = min(all_x), max(all_x)
    slots = list(range(low - low % COLUMN_PITCH, high + COLUMN_PITCH, COLUMN_PITCH))
    taken = set()
    column = {}
    multi = [net for net, uses in spread.items() if len(uses) > 1]
    multi.sort(key=lambda net: -sum(len(p) for _, p in spread[net]))
    for net in multi:
        points = sorted(x for _, p in spread[net] for x in p)
        middle = points[len(points) // 2]
        slot = min((s for s in slots if s not in taken), key=lambda s: abs(s - middle))
        taken.add(slot)
        column[net] = slot

    # ------------------------------------------------------------------------
    # Tracks by the left-edge rule
    # ------------------------------------------------------------------------

    tracks = {}
    for key, nets in channel_nets.items():
        spans = []
        for net, points in nets.items():
            xs = points + ([column[net]] if net in column else [])
            left, right = min(xs) - PAD // 2, max(xs) + PAD // 2
            if right - left < TRACK_MIN:
                left = snap((left + right) // 2 - TRACK_MIN // 2)
                right = left + TRACK_MIN
            spans.append((left, right, net))
        spans.sort()
        ends = []
        assignment = {}
        for left, right, net in spans:
            for number, end in enumerate(ends):
                if left > end + TRACK_GAP:
                    ends[number] = right
                    break
            else:
                number = len(ends)
                ends.append(right)
            assignment[net] = (number, left, right)
        tracks[key] = (len(ends), assignment)

    # ------------------------------------------------------------------------
    # Rows and channels from the bottom up
    # ------------------------------------------------------------------------

    y = 0
    row_base = []
    track_y = {}
    for number, height in enumerate(row_heights):
        count = tracks.get((number, "sd"), (0, {}))[0]
        base = y + 2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH
        row_base.append(base)
        for net, (index, left, right) in tracks.get((number, "sd"), (0, {}))[1].items():
            track_y[(number, "sd", net)] = (base - CHANNEL_MARGIN - index * TRACK_PITCH,
                                            left, right)
        y = base + height
        count = tracks.get((number, "gate"), (0, {}))[0]
        for net, (index, left, right) in tracks.get((number, "gate"), (0, {}))[1].items():
            track_y[(number, "gate", net)] = (y + CHANNEL_MARGIN + index * TRACK_PITCH,
                                              left, right)
        if count:
            y += 2 * CHANNEL_MARGIN + (count - 1) * TRACK_PITCH
        else:
            y += CHANNEL_MARGIN

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    for number, items in enumerate(rows):
        base = row_base[number]
        wells = []
        for (cell, width, tall, pins, kind, active), x, mirrored in items:
            if mirrored:
                trans = pya.Trans(pya.Trans.M90, x + width, base)
            else:
                trans = pya.Trans(x, base)
            top.insert(pya.CellInstArray(cell.cell_index(), trans))
            if kind in ("pmos", "ntap"):
                wells.append((x, x + width, active))
        if wells:
            left = min(w[0] for w in wells) - WELL_MARGIN
            right = max(w[1] for w in wells) + WELL_MARGIN
            height = max(w[2] for w in wells)
            builder.box(top, "NWell", left, base - WELL_MARGIN, right,
                        base + height + WELL_MARGIN)

        for net, x, py, side in row_terminals[number]:
            ty, _, _ = track_y[(number, side, net)]
            start = base + py
            builder.box(top, "Metal2", x - LINE // 2, min(start, ty),
                        x + LINE // 2, max(start, ty))
            builder.via(top, 2, x, ty)

    for (number, side, net), (ty, left, right) in track_y.items():
        builder.box(top, "Metal3", left, ty - PAD // 2, right, ty + PAD // 2)

    for net, x in column.items():
        ys = [ty for (number, side, name), (ty, _, _) in track_y.items() if name == net]
        for ty in ys:
            builder.via(top, 3, x, ty)
        builder.box(top, "Metal4", x - PAD // 2, min(ys), x + PAD // 2, max(ys))

    # ------------------------------------------------------------------------
    # Port labels on Metal3
    # ------------------------------------------------------------------------

    for port in PORTS:
        found = sorted((key, value) for key, value in track_y.items() if key[2] == port)
        if not found:
            raise RuntimeError(f"port {port} has no track")
        (_, _, _), (ty, left, right) = found[0]
        x = left + PAD // 2
        builder.square(top, "Metal3.pin", x, ty, LINE)
        top.shapes(builder.index["Metal3.text"]).insert(pya.Text(port, x, ty))

    layout.write(output)
    box = top.bbox()
    print(f"comparator_core: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


main(output)  # noqa: F821 (given with -rd output=...)
