# ----------------------------------------------------------------------------
# draw_comparator.py   comparator_core layout from the kit's PCells
# ----------------------------------------------------------------------------

import pya

# ============================================================================
# Devices
# ============================================================================

# name: (type, w, l, ng, drain, gate, source)
# Devices with a suffix A and B are equal halves of one schematic device,
# which the LVS merges back. They let the input pair form a common centroid
# and let the single devices on the latch and gain-stage nets sit as mirror
# images. The dummies beside the pair are tied to VSS.
DEVICES = {
    "XISON":  ("nmos", "1.2u", "0.3u",  1, "INP",  "ISO",     "GP"),
    "XISOP":  ("pmos", "8u",   "0.5u",  1, "INP",  "ISO_B",   "GP"),
    "XISNN":  ("nmos", "1.2u", "0.3u",  1, "INN",  "ISO",     "GN"),
    "XISNP":  ("pmos", "8u",   "0.5u",  1, "INN",  "ISO_B",   "GN"),
    "XSHPN":  ("nmos", "1u",   "0.5u",  1, "GP",   "SHORT",   "VCM"),
    "XSHPP":  ("pmos", "2u",   "0.5u",  1, "GP",   "SHORT_B", "VCM"),
    "XSHNN":  ("nmos", "1u",   "0.5u",  1, "GN",   "SHORT",   "VCM"),
    "XSHNP":  ("pmos", "2u",   "0.5u",  1, "GN",   "SHORT_B", "VCM"),
    "XM1A":   ("nmos", "12u",  "1u",    2, "ON1",  "GP",      "TAIL"),
    "XM1B":   ("nmos", "12u",  "1u",    2, "ON1",  "GP",      "TAIL"),
    "XM2A":   ("nmos", "12u",  "1u",    2, "OP1",  "GN",      "TAIL"),
    "XM2B":   ("nmos", "12u",  "1u",    2, "OP1",  "GN",      "TAIL"),
    "DUMA":   ("nmos", "12u",  "1u",    2, "VSS",  "VSS",     "VSS"),
    "DUMB":   ("nmos", "12u",  "1u",    2, "VSS",  "VSS",     "VSS"),
    "XMT":    ("nmos", "12u",  "2u",    6, "TAIL", "VBN",     "TAILS"),
    "XMTS":   ("nmos", "4u",   "0.13u", 1, "TAILS", "PD_B",   "VSS"),
    "XCLA":   ("nmos", "12u",  "0.5u",  1, "OP1",  "OP1",     "ON1"),
    "XCLB":   ("nmos", "12u",  "0.5u",  1, "ON1",  "ON1",     "OP1"),
    "XEQN":   ("nmos", "2u",   "0.5u",  1, "OP1",  "EQ",      "ON1"),
    "XEQP":   ("pmos", "4u",   "0.5u",  1, "OP1",  "EQ_B",    "ON1"),
    "XM5":    ("nmos", "2u",   "0.5u",  1, "YN",   "XP",      "SA"),
    "XM6":    ("nmos", "2u",   "0.5u",  1, "YP",   "XN",      "SA"),
    "XMSAA":  ("nmos", "2u",   "0.13u", 1, "SA",   "PD_B",    "VSS"),
    "XMSAB":  ("nmos", "2u",   "0.13u", 1, "SA",   "PD_B",    "VSS"),
    "XM7":    ("pmos", "4u",   "1u",    2, "YN",   "VBP",     "VDD"),
    "XM8":    ("pmos", "4u",   "1u",    2, "YP",   "VBP",     "VDD"),
    "XFP1":   ("nmos", "1u",   "0.5u",  1, "XP",   "AZ",      "TP"),
    "XFP2":   ("nmos", "1u",   "0.5u",  1, "TP",   "AZ",      "YN"),
    "XFP3":   ("nmos", "0.5u", "0.5u",  1, "TP",   "AZ_B",    "VCM"),
    "XFN1":   ("nmos", "1u",   "0.5u",  1, "XN",   "AZ",      "TN"),
    "XFN2":   ("nmos", "1u",   "0.5u",  1, "TN",   "AZ",      "YP"),
    "XFN3":   ("nmos", "0.5u", "0.5u",  1, "TN",   "AZ_B",    "VCM"),
    "XRSNA":  ("nmos", "0.5u", "0.13u", 1, "YP",   "GRST",    "YN"),
    "XRSNB":  ("nmos", "0.5u", "0.13u", 1, "YN",   "GRST",    "YP"),
    "XRSPA":  ("pmos", "1u",   "0.13u", 1, "YP",   "GRST_B",  "YN"),
    "XRSPB":  ("pmos", "1u",   "0.13u", 1, "YN",   "GRST_B",  "YP"),
    "XMLN1":  ("nmos", "2u",   "0.26u", 1, "YP",   "YN",      "SLN"),
    "XMLN2":  ("nmos", "2u",   "0.26u", 1, "YN",   "YP",      "SLN"),
    "XMLNSA": ("nmos", "1u",   "0.13u", 1, "SLN",  "LATCH",   "VSS"),
    "XMLNSB": ("nmos", "1u",   "0.13u", 1, "SLN",  "LATCH",   "VSS"),
    "XMLP1":  ("pmos", "4u",   "0.26u", 1, "YP",   "YN",      "SLP"),
    "XMLP2":  ("pmos", "4u",   "0.26u", 1, "YN",   "YP",      "SLP"),
    "XMLPSA": ("pmos", "2u",   "0.13u", 1, "SLP",  "LATCH_B", "VDD"),
    "XMLPSB": ("pmos", "2u",   "0.13u", 1, "SLP",  "LATCH_B", "VDD"),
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

# name: (type, w, l, first terminal, second terminal); a resistor stands
# upright with its first terminal at the top, and a capacitor's first
# terminal is its top plate
PASSIVES = {
    "XRL1":   ("rhigh", "0.5u", "10.5u", "VDD", "ON1"),
    "XRL2":   ("rhigh", "0.5u", "10.5u", "VDD", "OP1"),
    "XCOFP":  ("cmim",  "10u",  "10u",   "XP",  "OP1"),
    "XCOFN":  ("cmim",  "10u",  "10u",   "XN",  "ON1"),
}

# ============================================================================
# Floorplan
# ============================================================================

# Rows from the bottom up, each as (left, centre, right), both halves listed
# from the outer end inwards. The right half is the mirror image of the left,
# so its devices must pair with equal sizes. The centre holds a device
# centred on the axis, with others before and after it.
# PTAP and NTAP are substrate and well ties.
ROWS = [
    (["XRL1", "PTAP", "XSHPN", "XISON", "XCLA", "DUMA", "XM1A", "XM2A"],
     (["XMT", "PTAP"], "XEQN", ["PTAP", "XMTS"]),
     ["XRL2", "PTAP", "XSHNN", "XISNN", "XCLB", "DUMB", "XM1B", "XM2B"]),
    (["PTAP", "XHPN", "XLPN", "XMSAA", "XMLNSA", "XRSNA", "XMLN1", "XFP3",
      "XFP2", "XFP1", "XM5", "PTAP", "XCOFP"],
     ([], None, []),
     ["PTAP", "XHNN", "XLNN", "XMSAB", "XMLNSB", "XRSNB", "XMLN2", "XFN3",
      "XFN2", "XFN1", "XM6", "PTAP", "XCOFN"]),
    (["NTAP", "XSHPP", "XISOP", "XHPP", "XLPP", "XM7", "XMLP1", "XRSPA",
      "XMLPSA"],
     ([], "XEQP", []),
     ["NTAP", "XSHNP", "XISNP", "XHNP", "XLNP", "XM8", "XMLP2", "XRSPB",
      "XMLPSB"]),
    (["NTAP", "XHPR", "XIPP", "XLPH", "XS1P", "XS2P", "XS3P", "XQ1P", "XQ2P"],
     (["XPDP", "NTAP"], None, ["XDOP"]),
     ["NTAP", "XHNR", "XINP", "XLNH", "XR1P", "XR2P", "XR3P", "XQB1P", "XQB2P"]),
    (["PTAP", "XHPF", "XIPN", "XLPR", "XS1N", "XS2N", "XS3N", "XQ1N", "XQ2N"],
     (["XPDN", "PTAP"], None, ["XDON"]),
     ["PTAP", "XHNF", "XINN", "XLNR", "XR1N", "XR2N", "XR3N", "XQB1N", "XQB2N"]),
]

# nets of the two halves, which are routed as mirror images
MIRROR = {}
for first, second in [("INP", "INN"), ("GP", "GN"), ("OP1", "ON1"), ("XP", "XN"),
                      ("YP", "YN"), ("TP", "TN"), ("HP", "HN"), ("HPB", "HNB"),
                      ("HPF", "HNF"), ("LP", "LN"), ("LPH", "LNH"),
                      ("SETB", "RSTB"), ("S1", "R1"), ("S2", "R2"), ("Q", "QB"),
                      ("Q1", "QB1")]:
    MIRROR[first], MIRROR[second] = second, first

# nets whose Metal4 columns keep a free slot on either side
QUIET = {"XP", "XN", "YP", "YN", "OP1", "ON1", "GP", "GN"}

# bias lines, whose Metal3 tracks run between supply shields
BIAS = {"VBN", "VBP"}

PORTS = ["INP", "INN", "VCM", "DEC", "AZ", "AZ_B", "SHORT", "SHORT_B", "ISO",
         "ISO_B", "EQ", "EQ_B", "GRST", "GRST_B", "LATCH", "LATCH_B", "VBN",
         "VBP", "PD", "VDD", "VSS"]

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
TRACK_GAP = 250          # between track ends of two nets
TRACK_MIN = 1000
SHIELD_OVERHANG = 1000   # shield ends beyond the outermost vertical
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
        self.tap_cells = {}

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
    # Load resistor, upright
    # ------------------------------------------------------------------------

    def resistor(self, name):
        _, width, length, upper, lower = PASSIVES[name]
        device = self.pcell("rhigh", {"w": width, "l": length, "Calculate": "l",
                                      "b": "0"})
        bbox = device.bbox()
        shift = pya.Trans(-bbox.left, -bbox.bottom)
        cell = self.layout.create_cell(f"{name}_unit")
        cell.insert(pya.CellInstArray(device.cell_index(), shift))
        ends = sorted({(b.center().y, b.center().x) for b in
                       (pya.Box(*b).transformed(shift) for b in self.boxes(device, "Metal1"))})
        terminals = []
        for net, (y, x), side in zip((lower, upper), ends, ("sd", "gate")):
            self.via(cell, 1, x, y)
            terminals.append((net, x, y, side))
        return cell, bbox.width(), bbox.height(), terminals, "rhigh", 0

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

        # top plate on TopMetal1 beside the bottom plate's edge, on the side
        # away from the centre, where the gain stage is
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
        """Place every row about x = 0, as lists of (unit, x, mirrored)."""
        rows = []
        for left, centre, right in ROWS:
            items = []

            def make(name):
                if name in ("PTAP", "NTAP"):
                    if name not in self.tap_cells:
                        self.tap_cells[name] = self.unit(name)
                    return self.tap_cells[name]
                return self.unit(name)

            # centre block, its middle device centred on the axis
            before, middle, after = centre
            if middle:
                made = make(middle)
                half = made[1] // 2
                items.append((made, -half, False))
            else:
                half = CENTRE_GAP // 2 - DEVICE_GAP
            x = -half
            for name in reversed(before):
                made = make(name)
                x -= DEVICE_GAP + made[1]
                items.append((made, x, False))
            reach_left = -x
            x = half + DEVICE_GAP
            for name in after:
                made = make(name)
                items.append((made, x, False))
                x += made[1] + DEVICE_GAP
            edge = max(reach_left + DEVICE_GAP, x)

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
    top = builder.top

    rows = builder.place_rows()

    # ------------------------------------------------------------------------
    # Terminals in absolute x, by channel
    # ------------------------------------------------------------------------

    # Every source, drain and tap goes down on a Metal2 vertical into a
    # channel below its row, every gate up into a channel above. A channel
    # holds Metal3 tracks, and Metal4 columns join a net's tracks in several
    # channels.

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
    # Pieces
    # ------------------------------------------------------------------------

    # A mirror pair's net that has terminals on both sides and in several
    # channels is routed as a left and a right piece, each on a Metal4 column
    # of its own side. Only in one bridge channel does a full track join the
    # two columns, so that the pair's tracks cross the centre line only there.
    used = {}
    sides = {}
    for key, nets in sorted(channel_nets.items()):
        for net, points in nets.items():
            used.setdefault(net, []).append(key)
            sides.setdefault(net, set()).update("L" if x < 0 else "R" for x in points)

    bridge = {}
    for net in sorted(used):
        other = MIRROR.get(net, net)
        if net == other or net in bridge or sides[net] != {"L", "R"} or len(used[net]) < 2:
            continue
        keys = sorted(set(used[net]) | set(used.get(other, [])))
        weight = {key: len(channel_nets[key].get(net, [])) +
                  len(channel_nets[key].get(other, [])) for key in keys}
        bridge[net] = bridge[other] = max(keys, key=lambda key: weight[key])

    def part(net, key, x):
        if net not in MIRROR or len(used[net]) < 2 or bridge.get(net) == key:
            return "F"
        return "L" if x < 0 else "R"

    def mirror(piece):
        net, side = piece
        return MIRROR.get(net, net), {"L": "R", "R": "L", "F": "F"}[side]

    pieces = {}
    for key, nets in channel_nets.items():
        for net, points in nets.items():
            for x in points:
                pieces.setdefault(key, {}).setdefault((net, part(net, key, x)), []).append(x)

    # ------------------------------------------------------------------------
    # Metal4 columns, in mirrored slots
    # ------------------------------------------------------------------------

    reach = max(abs(x) for nets in channel_nets.values() for points in nets.values()
                for x in points) // COLUMN_PITCH + 1
    taken = set()
    column = {}              # net: x of its Metal4 columns

    # Columns that pass a capacitor row keep out from under the plates,
    # where they would couple to the plates' nets. Only those nets may pass
    # there, which adds to the capacitor itself.
    plates = [(number, x, x + unit[1], {pin[0] for pin in unit[3]})
              for number, items in enumerate(rows)
              for unit, x, _ in items if unit[4] == "cmim"]

    def blocked(net, k):
        x = k * COLUMN_PITCH
        for number, left, right, own in plates:
            if net in own or MIRROR.get(net) in own:
                continue
            below = any(row < number or (row, side) == (number, "sd") for row, side in used[net])
            above = any(row > number or (row, side) == (number, "gate") for row, side in used[net])
            near, far = sorted((abs(left), abs(right)))
            if below and above and near - PAD < x < far + PAD:
                return True
        return False

    def slot_near(points, quiet, net):
        target = (sorted(abs(x) for x in points)[len(points) // 2] // COLUMN_PITCH
                  if points else 1)
        free = [k for k in range(1, reach) if k not in taken
                and not (quiet and {k - 1, k + 1} & taken) and not blocked(net, k)]
        slot = min(free, key=lambda k: abs(k - target))
        taken.add(slot)
        if quiet:
            taken.update((slot - 1, slot + 1))
        return slot * COLUMN_PITCH

    def side_points(net, side):
        return [x for nets in channel_nets.values() for x in nets.get(net, [])
                if (x < 0) == (side == "L")]

    def order(net):
        count = sum(len(nets.get(net, [])) for nets in channel_nets.values())
        return net not in QUIET, -count, net

    for net in sorted(used, key=order):
        if net in column or len(used[net]) < 2:
            continue
        other = MIRROR.get(net, net)
        if net == other:
            x = slot_near(side_points(net, "L") + side_points(net, "R"), net in QUIET, net)
            column[net] = [-x, x]
            continue
        column[net], column[other] = [], []
        for side in sorted(sides[net]):
            x = slot_near(side_points(net, side), net in QUIET, net)
            sign = -1 if side == "L" else 1
            column[net].append(sign * x)
            column[other].append(-sign * x)

    def columns_of(piece):
        net, side = piece
        return [x for x in column.get(net, [])
                if side == "F" or (x < 0) == (side == "L")]

    # ------------------------------------------------------------------------
    # Tracks by the left-edge rule, mirror pieces together
    # ------------------------------------------------------------------------

    def span(piece, found):
        """Hull of a piece's verticals and columns and of its mirror's, mirrored."""
        xs = found[piece] + columns_of(piece)
        image = mirror(piece)
        if image in found:
            xs += [-x for x in found[image] + columns_of(image)]
        left, right = min(xs) - PAD // 2, max(xs) + PAD // 2
        if right - left < TRACK_MIN:
            left = snap((left + right) / 2 - TRACK_MIN / 2)
            right = left + TRACK_MIN
        return left, right

    def fits(track, left, right):
        return all(left > end + TRACK_GAP or right < start - TRACK_GAP
                   for start, end in track)

    # A mirror pair whose full tracks overlap cannot share a track. Its two
    # tracks are put between shield tracks on a supply, so that both nets see
    # the same neighbours and not each other. The supply's track is widened
    # to reach the ends of the shields, where they are tied to it.
    # A bias track is shielded the same way. The bias lines have little
    # decoupling, and a switching net on the next track, even one slot away,
    # kicks them by more than the comparator allows.
    tracks = {}
    for key, found in pieces.items():
        units = []
        done = set()
        for piece in sorted(found):
            if piece in done:
                continue
            members = [piece] + ([mirror(piece)] if mirror(piece) != piece
                                 and mirror(piece) in found else [])
            done.update(members)
            units.append([[span(member, found), member] for member in members])
        crossing = [unit for unit in units
                    if len(unit) == 2 and not fits([unit[0][0]], *unit[1][0])]
        shielded = crossing + [unit for unit in units if unit[0][1][0] in BIAS]

        # a channel without a supply takes one from the supply's columns
        row_supply = "VDD" if "VDD" in channel_nets.get((key[0], "sd"), {}) else "VSS"
        supply = next((net for net in ("VSS", "VDD") if (net, "F") in found), row_supply)
        if shielded and (supply, "F") not in found:
            units.append([[(-TRACK_MIN // 2, TRACK_MIN // 2), (supply, "F")]])
        shield_span = None
        if shielded:
            reach_x = max(abs(x) for piece in found for x in found[piece] + columns_of(piece))
            edge = snap(reach_x + SHIELD_OVERHANG)
            shield_span = (-edge - PAD // 2, edge + PAD // 2)
            for unit in units:
                for member in unit:
                    if member[1] == (supply, "F"):
                        member[0] = (min(member[0][0], shield_span[0]),
                                     max(member[0][1], shield_span[1]))
        units.sort(key=lambda unit: (min(m[0][0] for m in unit), unit[0][1]))

        occupied = []
        assignment = {}
        shields = []

        def free(number, interval):
            return number >= len(occupied) or fits(occupied[number], *interval)

        # a piece never runs beside its partner's on the next track
        def apart_from_partner(number, interval, piece):
            partner = MIRROR.get(piece[0])
            for (name, _), (other, left, right) in assignment.items():
                if (name == partner and abs(other - number) == 1
                        and not fits([(left, right)], *interval)):
                    return False
            return True

        def take(number, interval, piece=None):
            while len(occupied) <= number:
                occupied.append([])
            occupied[number].append(interval)
            if piece:
                assignment[piece] = (number, *interval)

        # shield, track, shield, and for a pair a second track and shield;
        # a shield already drawn can serve the next unit as well
        def shielding(number):
            return any(row == number for row, _ in shields)

        def shield_free(number):
            return shielding(number) or free(number, shield_span)

        for unit in shielded:
            number = 0
            while not (shield_free(number) and all(
                    free(number + 2 * index + 1, interval) and shield_free(number + 2 * index + 2)
                    for index, (interval, _) in enumerate(unit))):
                number += 1
            for index in range(0, 2 * len(unit) + 1, 2):
                if not shielding(number + index):
                    take(number + index, shield_span)
                    shields.append((number + index, (supply, "F")))
            for index, (interval, piece) in enumerate(unit):
                take(number + 2 * index + 1, interval, piece)

        for unit in units:
            if unit in shielded:
                continue
            apart = len(unit) == 1 or fits([unit[0][0]], *unit[1][0])
            groups = [unit] if apart else [[member] for member in unit]
            for group in groups:
                number = 0
                while not all(free(number, interval)
                              and apart_from_partner(number, interval, piece)
                              for interval, piece in group):
                    number += 1
                for interval, piece in group:
                    take(number, interval, piece)
        tracks[key] = (len(occupied), assignment, shields, shield_span)

    # ------------------------------------------------------------------------
    # Rows and channels from the bottom up
    # ------------------------------------------------------------------------

    y = 0
    row_base = []
    track_y = {}             # (row, side, piece): (y, left, right)
    shield_y = []
    for number, height in enumerate(row_heights):
        for side in ("sd", "gate"):
            count, assignment, shields, shield_span = tracks.get(
                (number, side), (0, {}, [], None))
            if side == "sd":
                base = y + 2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH
                row_base.append(base)
                first, step = base - CHANNEL_MARGIN, -TRACK_PITCH
                y = base + height
            else:
                first, step = y + CHANNEL_MARGIN, TRACK_PITCH
                y += 2 * CHANNEL_MARGIN + (count - 1) * TRACK_PITCH if count else CHANNEL_MARGIN
            for piece, (index, left, right) in assignment.items():
                track_y[(number, side, piece)] = (first + index * step, left, right)
            for index, supply in shields:
                shield_y.append((first + index * step, shield_span,
                                 track_y[(number, side, supply)][0]))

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
            piece = (net, part(net, (number, side), x))
            ty, _, _ = track_y[(number, side, piece)]
            start = base + py
            builder.box(top, "Metal2", x - LINE // 2, min(start, ty),
                        x + LINE // 2, max(start, ty))
            builder.via(top, 2, x, ty)

    for (number, side, piece), (ty, left, right) in track_y.items():
        builder.box(top, "Metal3", left, ty - PAD // 2, right, ty + PAD // 2)

    # shields, tied at both ends to their supply's track
    for ty, (left, right), supply_y in shield_y:
        builder.box(top, "Metal3", left, ty - PAD // 2, right, ty + PAD // 2)
        for x in (left + PAD // 2, right - PAD // 2):
            builder.box(top, "Metal2", x - LINE // 2, min(ty, supply_y),
                        x + LINE // 2, max(ty, supply_y))
            builder.via(top, 2, x, ty)
            builder.via(top, 2, x, supply_y)

    for net, xs in column.items():
        for x in xs:
            ys = sorted({ty for (number, side, piece), (ty, _, _) in track_y.items()
                         if piece[0] == net and x in columns_of(piece)})
            if len(ys) < 2:
                continue
            for ty in ys:
                builder.via(top, 3, x, ty)
            builder.box(top, "Metal4", x - PAD // 2, ys[0], x + PAD // 2, ys[-1])

    # ------------------------------------------------------------------------
    # Port labels on Metal3
    # ------------------------------------------------------------------------

    for port in PORTS:
        found = sorted((key, value) for key, value in track_y.items() if key[2][0] == port)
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
