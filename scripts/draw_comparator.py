# ----------------------------------------------------------------------------
# draw_comparator.py   comparator_core layout from the kit's PCells
# ----------------------------------------------------------------------------

import argparse
import os
import sys

KIT = os.environ.get("KLAYOUT_PATH") or os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python/pycell4klayout-api/source/python")]

import klayout.db as db                      # noqa: E402
import sg13g2_pycell_lib                     # noqa: E402,F401  registers SG13_dev

# ============================================================================
# Devices
# ============================================================================

# name: (type, w, l, ng, drain, gate, source)
# A and B are equal halves of one schematic device, which the LVS merges
# back. Dummies are shorted to their bulk, so the LVS drops them.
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
    "DUMA":   ("nmos", "6u",   "1u",    1, "VSS",  "VSS",     "VSS"),
    "DUMB":   ("nmos", "6u",   "1u",    1, "VSS",  "VSS",     "VSS"),
    "XMT":    ("nmos", "12u",  "2u",    6, "TAIL", "VBN",     "TAILS"),
    "XMTS":   ("nmos", "4u",   "0.13u", 1, "TAILS", "PD_B",   "VSS"),
    "XCLAA":  ("nmos", "6u",   "0.5u",  1, "OP1",  "OP1",     "ON1"),
    "XCLAB":  ("nmos", "6u",   "0.5u",  1, "OP1",  "OP1",     "ON1"),
    "XCLBA":  ("nmos", "6u",   "0.5u",  1, "ON1",  "ON1",     "OP1"),
    "XCLBB":  ("nmos", "6u",   "0.5u",  1, "ON1",  "ON1",     "OP1"),
    "DUMCA":  ("nmos", "6u",   "0.5u",  1, "VSS",  "VSS",     "VSS"),
    "DUMCB":  ("nmos", "6u",   "0.5u",  1, "VSS",  "VSS",     "VSS"),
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
    "XMLN1A": ("nmos", "1u",   "0.26u", 1, "YP",   "YN",      "SLN"),
    "XMLN1B": ("nmos", "1u",   "0.26u", 1, "YP",   "YN",      "SLN"),
    "XMLN2A": ("nmos", "1u",   "0.26u", 1, "YN",   "YP",      "SLN"),
    "XMLN2B": ("nmos", "1u",   "0.26u", 1, "YN",   "YP",      "SLN"),
    "DUMLNA": ("nmos", "1u",   "0.26u", 1, "VSS",  "VSS",     "VSS"),
    "DUMLNB": ("nmos", "1u",   "0.26u", 1, "VSS",  "VSS",     "VSS"),
    "XMLNSA": ("nmos", "1u",   "0.13u", 1, "SLN",  "LATCH",   "VSS"),
    "XMLNSB": ("nmos", "1u",   "0.13u", 1, "SLN",  "LATCH",   "VSS"),
    "XMLP1A": ("pmos", "2u",   "0.26u", 1, "YP",   "YN",      "SLP"),
    "XMLP1B": ("pmos", "2u",   "0.26u", 1, "YP",   "YN",      "SLP"),
    "XMLP2A": ("pmos", "2u",   "0.26u", 1, "YN",   "YP",      "SLP"),
    "XMLP2B": ("pmos", "2u",   "0.26u", 1, "YN",   "YP",      "SLP"),
    "DUMLPA": ("pmos", "2u",   "0.26u", 1, "VDD",  "VDD",     "VDD"),
    "DUMLPB": ("pmos", "2u",   "0.26u", 1, "VDD",  "VDD",     "VDD"),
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

# name: (type, w, l, first terminal, second terminal); a resistor's first
# terminal is at its top, a capacitor's first terminal is its top plate
PASSIVES = {
    "XRL1":   ("rhigh", "0.5u", "10.5u", "VDD", "ON1"),
    "XRL2":   ("rhigh", "0.5u", "10.5u", "VDD", "OP1"),
    "XCOFP":  ("cmim",  "10u",  "10u",   "XP",  "OP1"),
    "XCOFN":  ("cmim",  "10u",  "10u",   "XN",  "ON1"),
}

# ============================================================================
# Floorplan
# ============================================================================

# Rows from the bottom up. Each half is listed from the outer end inwards,
# and the right half is drawn as the mirror image of the left. A row may
# hold a centre group (before, middle, after) whose middle device sits on
# the axis. Flipped rows have their gates below and their sources and
# drains above, and a ring row has a ptap ring about it. GAP is empty space
# that also ends a well, PTAP a substrate tie.
ROWS = [
    {"left":  ["XISOP", "GAP", "GAP", "XSHPP", "GAP", "PTAP", "XSHPN", "XISON"],
     "right": ["XISNP", "GAP", "GAP", "XSHNP", "GAP", "PTAP", "XSHNN", "XISNN"], "flip": True},
    {"left":  ["DUMA", "XM1A", "XM2A"],
     "right": ["DUMB", "XM1B", "XM2B"], "flip": True, "ring": True, "gap": 1500},
    {"left":  ["XRL1", "PTAP"],
     "centre": (["XEQN", "PTAP", "XMTS"], "XMT", ["PTAP", "GAP", "XEQP", "GAP"]),
     "right": ["XRL2", "PTAP"]},
    {"left":  ["PTAP", "DUMCA", "XCLAA", "XCLBA"],
     "right": ["PTAP", "DUMCB", "XCLAB", "XCLBB"], "gap": 800},
    {"left":  ["XCOFP"], "right": ["XCOFN"], "gap": 2400},
    {"left":  ["PTAP", "XMLNSA", "XMSAA", "XFP3", "XFP2", "XFP1", "XM5", "XRSNA"],
     "right": ["PTAP", "XMLNSB", "XMSAB", "XFN3", "XFN2", "XFN1", "XM6", "XRSNB"]},
    {"left":  ["DUMLNA", "XMLN1A", "XMLN2A"],
     "right": ["DUMLNB", "XMLN1B", "XMLN2B"], "ring": True, "gap": 800},
    {"left":  ["XRSPA", "XM7", "XMLPSA", "DUMLPA", "XMLP1A", "XMLP2A"],
     "right": ["XRSPB", "XM8", "XMLPSB", "DUMLPB", "XMLP1B", "XMLP2B"], "gap": 1840},
    {"left":  ["XHPP", "XLPP", "XHPR", "XIPP", "XLPH", "XS1P", "XS2P", "XS3P",
               "XQ1P", "XQ2P"],
     "centre": (["XPDP"], None, ["XDOP"]),
     "right": ["XHNP", "XLNP", "XHNR", "XINP", "XLNH", "XR1P", "XR2P", "XR3P",
               "XQB1P", "XQB2P"]},
    {"left":  ["PTAP", "XHPN", "XLPN", "XHPF", "XIPN", "XLPR", "XS1N", "XS2N",
               "XS3N", "XQ1N", "XQ2N"],
     "centre": (["XPDN", "PTAP"], None, ["XDON"]),
     "right": ["PTAP", "XHNN", "XLNN", "XHNF", "XINN", "XLNR", "XR1N", "XR2N",
               "XR3N", "XQB1N", "XQB2N"]},
]

# ============================================================================
# Tracks
# ============================================================================

# Metal3 tracks of each channel from the bottom up. Channel k lies below
# row k. A name alone is one track mirrored about the axis, and "P|N" puts P
# on the left half and N on the right half of one track. A pair that needs
# two full tracks sits between supply tracks, so that both nets see the same
# neighbours, and its nets take turns on the lower track. VSS tracks keep
# INP and INN apart from everything else.
TRACKS = [
    ["ISO_B", "SHORT_B", "VSS", "SHORT", "ISO"],
    ["VDD", "VSS", "INP|INN", "VSS", "VCM", "VSS", "GP", "GN", "VSS", "GN", "GP", "VSS"],
    ["VSS", "TAIL", "VSS", "ON1", "OP1", "VSS", "TAILS", "VDD"],
    ["VSS", "VBN", "VSS", "PD_B", "EQ", "EQ_B", "VDD", "VSS", "OP1", "ON1", "VSS"],
    ["VSS", "ON1", "OP1", "VSS", "XP|XN"],
    ["VSS", "VCM", "SLN", "SA", "TP|TN", "XP|XN", "VSS", "YN", "YP", "VSS"],
    ["PD_B", "LATCH", "AZ_B", "AZ", "GRST", "VSS", "XP|XN", "VSS", "YP", "YN", "VSS", "SLN"],
    ["VSS", "YN", "YP", "VDD", "SLP"],
    ["GRST_B", "VDD", "VBP", "VDD", "LATCH_B", "VSS", "YP", "YN", "VDD",
     "HPB|HNB", "HP|HN", "LPH|LNH", "LP|LN", "SETB|RSTB", "Q|QB", "PD_B", "DEC"],
    ["VDD", "YP|YN", "VDD", "LATCH", "LATCH_B", "HP|HN", "PD", "HPB|HNB", "VSS", "LP", "LN",
     "VSS", "QB", "Q", "VSS", "SETB", "RSTB", "VSS", "HPF|HNF", "S1|R1", "S2|R2", "Q1|QB1",
     "DEC", "PD_B"],
    ["VSS", "YP|YN", "VSS", "LATCH", "LATCH_B", "HPB|HNB", "HP|HN", "VSS", "LN", "LP",
     "VSS", "RSTB", "SETB", "VSS", "Q", "QB", "VSS", "PD"],
]

# Metal4 columns, um; each joins every track of its net. A pair's columns
# are mirrored, and a net of its own has one on each side.
COLUMNS = {
    "VSS": [40.0], "VDD": [41.2], "VCM": [30.0], "SLN": [2.0], "PD_B": [31.2], "PD": [32.4],
    "LATCH": [33.6], "LATCH_B": [34.8], "DEC": [36.0],
    "OP1": [-16.0], "ON1": [16.0], "GP": [-8.2], "GN": [8.2],
    "XP": [-13.0], "XN": [13.0], "YP": [-1.2], "YN": [1.2],
    "HPB": [-4.0], "HNB": [4.0], "LP": [-5.2], "LN": [5.2],
    "SETB": [-6.4], "RSTB": [6.4], "Q": [-7.6], "QB": [7.6],
    "HP": [-8.8], "HN": [8.8],
}

PAIRS = [("INP", "INN"), ("GP", "GN"), ("OP1", "ON1"), ("XP", "XN"), ("YP", "YN"),
         ("TP", "TN"), ("HP", "HN"), ("HPB", "HNB"), ("HPF", "HNF"), ("LP", "LN"),
         ("LPH", "LNH"), ("SETB", "RSTB"), ("S1", "R1"), ("S2", "R2"),
         ("Q", "QB"), ("Q1", "QB1")]
MIRROR = {}
for first, second in PAIRS:
    MIRROR[first], MIRROR[second] = second, first

# ports and the cell edge their track runs out to
PORTS = {"INP": "L", "INN": "R", "VCM": "L", "DEC": "R", "AZ": "L", "AZ_B": "L",
         "SHORT": "L", "SHORT_B": "L", "ISO": "L", "ISO_B": "L", "EQ": "L",
         "EQ_B": "L", "GRST": "L", "GRST_B": "L", "LATCH": "L", "LATCH_B": "L",
         "VBN": "L", "VBP": "L", "PD": "L", "VDD": "L", "VSS": "L"}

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
EMPTY = 1000             # width of a GAP
CENTRE_GAP = 3000        # between mirrored halves with nothing between
LINE = 200               # Metal2 verticals
VIA = 190                # Via1 to Via4
PAD = 290                # metal around a via, and the width of a track
STACK_PAD = 400          # lone Metal3 and Metal4 pads, for the area rule
CONTACT = 160
POLY_PAD = 300
GATE_PAD = 360           # lone Metal1 pads, for the area rule
GATE_BAR_GAP = 250       # gate bar above the active area
TRACK_PITCH = 520
TRACK_GAP = 300          # between the ends of two tracks on one row
TRACK_MIN = 1000
VERTICAL_GAP = 220       # between the pads of two Metal2 verticals
CHANNEL_MARGIN = 900     # between a row and its nearest track
WELL_MARGIN = 600
RING = 780               # ptap ring and n-tap strip width
RING_MARGIN = 800        # between a ring and the devices inside it
STRIP = 1000             # ntap1 1 um wide for NBL.a
STRIP_GAP = 700          # between an n-tap strip and its row
STRIP_END = 1000         # n-tap strip beyond the last device, for its vias
EDGE_MARGIN = 1500       # between the outermost column and the cell edge


def nm(value):
    """Microns, as a string like '0.5u' or a number, to nm."""
    if isinstance(value, str):
        value = float(value.rstrip("u"))
    return int(round(value * 1000))


class Builder:

    def __init__(self, layout):
        self.layout = layout
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.made = {}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def square(self, cell, layer, x, y, size):
        half = size // 2
        self.box(cell, layer, x - half, y - half, x - half + size, y - half + size)

    def via(self, cell, level, x, y, lower=PAD, upper=PAD):
        """A via between Metal(level) and Metal(level + 1) with its pads."""
        self.square(cell, f"Metal{level}", x, y, lower)
        self.square(cell, f"Via{level}", x, y, VIA)
        self.square(cell, f"Metal{level + 1}", x, y, upper)

    def stack(self, cell, x, y):
        """Metal5 down to Metal2, with pads large enough on their own."""
        self.via(cell, 4, x, y, lower=STACK_PAD)
        self.via(cell, 3, x, y, lower=STACK_PAD, upper=STACK_PAD)
        self.via(cell, 2, x, y, upper=STACK_PAD)

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found in SG13_dev")
        return cell

    def boxes(self, cell, layer):
        found = set()
        shapes = cell.begin_shapes_rec(self.index[layer])
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            found.add((box.left, box.bottom, box.right, box.top))
            shapes.next()
        return sorted(found)

    def wrap(self, name, device, trans=db.Trans()):
        cell = self.layout.create_cell(name)
        cell.insert(db.CellInstArray(device.cell_index(), trans))
        return cell

    # ------------------------------------------------------------------------
    # Units: (cell, width, height, terminals, kind), terminals (net, x, y, side)
    # ------------------------------------------------------------------------

    def mos(self, name):
        kind, width, length, fingers, drain, gate, source = DEVICES[name]
        device = self.pcell(kind, {"w": width, "l": length, "ng": str(fingers)})
        cell = self.wrap(f"{name}_unit", device)

        finger = nm(width) // fingers
        strips = [b for b in self.boxes(device, "Metal1") if b[3] - b[1] == finger]
        gates = self.boxes(device, "GatPoly")
        right = max(b[2] for b in self.boxes(device, "Activ"))

        # poly bar over the fingers with one contact in the middle
        bar_bottom = finger + GATE_BAR_GAP
        bar_top = bar_bottom + POLY_PAD
        centre = right // 2
        bar_left = min(gates[0][0], centre - POLY_PAD // 2)
        bar_right = max(gates[-1][2], centre + POLY_PAD // 2)
        for left, _, gate_right, top in gates:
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
        return cell, right, bar_top, terminals, kind

    def tap(self, name):
        device = self.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
        cell = self.wrap(f"{name.lower()}_unit", device)
        self.via(cell, 1, RING // 2, RING // 2)
        return cell, RING, RING, [("VSS", RING // 2, RING // 2, "sd")], "ptap"

    def gap(self, name):
        return None, EMPTY, 0, [], "gap"

    def resistor(self, name):
        _, width, length, upper, lower = PASSIVES[name]
        device = self.pcell("rhigh", {"w": width, "l": length, "Calculate": "l", "b": "0"})
        bbox = device.bbox()
        shift = db.Trans(-bbox.left, -bbox.bottom)
        cell = self.wrap(f"{name}_unit", device, shift)
        ends = sorted({(b.center().y, b.center().x) for b in
                       (db.Box(*b).transformed(shift) for b in self.boxes(device, "Metal1"))})
        terminals = []
        for net, (y, x), side in zip((lower, upper), ends, ("sd", "gate")):
            self.via(cell, 1, x, y)
            terminals.append((net, x, y, side))
        return cell, bbox.width(), bbox.height(), terminals, "rhigh"

    def capacitor(self, name):
        _, width, length, top_net, bottom_net = PASSIVES[name]
        device = self.pcell("cmim", {"w": width, "l": length, "Calculate": "w&l"})
        plate = device.bbox()                       # Metal5 bottom plate
        lift = 4400
        cell = self.wrap(f"{name}_unit", device,
                         db.Trans(-plate.left, lift - plate.bottom))
        plate = plate.moved(-plate.left, lift - plate.bottom)
        span = plate.width()

        # bottom plate down to Metal2
        x_bottom = span // 4
        y_bottom = plate.bottom - 800
        self.box(cell, "Metal5", x_bottom - 400, y_bottom - 400, x_bottom + 400,
                 plate.bottom + 10)
        self.stack(cell, x_bottom, y_bottom)

        # top plate on TopMetal1 beside the bottom plate's edge, on the outer side
        x_top = 3 * span // 4
        y_top = plate.bottom - 2600
        self.box(cell, "TopMetal1", x_top - 900, y_top - 800, x_top + 900,
                 plate.bottom + 1000)
        self.square(cell, "TopVia1", x_top, y_top, 420)
        self.square(cell, "Metal5", x_top, y_top, 900)
        self.stack(cell, x_top, y_top)

        terminals = [(bottom_net, x_bottom, y_bottom, "sd"), (top_net, x_top, y_top, "sd")]
        return cell, span, plate.top, terminals, "cmim"

    def unit(self, name):
        if name not in self.made:
            if name == "PTAP":
                self.made[name] = self.tap(name)
            elif name == "GAP":
                self.made[name] = self.gap(name)
            elif name in DEVICES:
                self.made[name] = self.mos(name)
            elif PASSIVES[name][0] == "rhigh":
                self.made[name] = self.resistor(name)
            else:
                self.made[name] = self.capacitor(name)
        return self.made[name]

    # ------------------------------------------------------------------------
    # Rows: devices about x = 0, then ring, wells and n-tap strips
    # ------------------------------------------------------------------------

    def place(self, row):
        """Units of a row as (unit, x, mirrored), left to right."""
        items = []
        before, middle, after = row.get("centre", ([], None, []))
        if middle:
            made = self.unit(middle)
            half = made[1] // 2
            items.append((made, -half, False))
        else:
            half = row.get("gap", CENTRE_GAP) // 2 - DEVICE_GAP
        x = -half
        for name in reversed(before):
            made = self.unit(name)
            x -= DEVICE_GAP + made[1]
            items.append((made, x, False))
        reach = -x
        x = half + DEVICE_GAP
        for name in after:
            made = self.unit(name)
            items.append((made, x, False))
            x += made[1] + DEVICE_GAP
        x = max(reach + DEVICE_GAP, x)
        for left, right in zip(reversed(row["left"]), reversed(row["right"])):
            left_made, right_made = self.unit(left), self.unit(right)
            if left_made[1] != right_made[1]:
                raise RuntimeError(f"{left} and {right} differ in width")
            items.append((right_made, x, False))
            items.append((left_made, -x - left_made[1], True))
            x += left_made[1] + DEVICE_GAP
        return sorted(items, key=lambda item: item[1])

    def row(self, number, row):
        """A row cell in its own frame, sources at y = 0, and its terminals."""
        cell = self.layout.create_cell(f"row{number}")
        items = self.place(row)
        terminals = []
        height = 0
        for (unit, width, tall, pins, kind), x, mirrored in items:
            if kind == "gap":
                continue
            trans = db.Trans(db.Trans.M90, x + width, 0) if mirrored else db.Trans(x, 0)
            cell.insert(db.CellInstArray(unit.cell_index(), trans))
            height = max(height, tall)
            for net, px, py, side in pins:
                terminals.append((net, x + width - px if mirrored else x + px, py, side))

        # ptap ring about the whole row, tied down on both sides
        if row.get("ring"):
            left = min(x for _, x, _ in items) - RING_MARGIN - RING
            right = -left
            bottom, top = -RING_MARGIN - RING, height + RING_MARGIN
            for x, y, w, h in [(left, bottom, right - left, RING),
                               (left, top, right - left, RING),
                               (left, bottom + RING, RING, top - bottom - RING),
                               (right - RING, bottom + RING, RING, top - bottom - RING)]:
                strip = self.pcell("ptap1", {"w": f"{w / 1000}u", "l": f"{h / 1000}u"})
                cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(x, y)))
            inner = db.Box(left + RING // 2 - 250, bottom + RING // 2 - 250,
                           right - RING // 2 + 250, top + RING // 2 + 250)
            frame = db.Region(inner) - db.Region(inner.enlarged(-500, -500))
            cell.shapes(self.index["Metal1"]).insert(frame)
            for x in (left + RING // 2, right - RING // 2):
                self.via(cell, 1, x, bottom + RING // 2)
                terminals.append(("VSS", x, bottom + RING // 2, "sd"))

        # one well about every run of PMOS, an n-tap strip below it
        runs = []
        for (unit, width, tall, pins, kind), x, _ in items:
            if kind == "pmos" and runs and runs[-1][2] == "pmos":
                runs[-1][1] = x + width
            else:
                runs.append([x, x + width, kind])
        for left, right, kind in runs:
            if kind != "pmos":
                continue
            left, right = left - STRIP_END, right + STRIP_END
            strip_top = -STRIP_GAP
            strip = self.pcell("ntap1", {"w": f"{(right - left) / 1000}u",
                                         "l": f"{STRIP / 1000}u"})
            cell.insert(db.CellInstArray(strip.cell_index(),
                                         db.Trans(left, strip_top - STRIP)))
            self.box(cell, "NWell", left - WELL_MARGIN, strip_top - STRIP - WELL_MARGIN,
                     right + WELL_MARGIN, height + WELL_MARGIN)
            for x in (left + STRIP // 2, right - STRIP // 2):
                self.via(cell, 1, x, strip_top - STRIP // 2)
                terminals.append(("VDD", x, strip_top - STRIP // 2, "sd"))
        return cell, terminals


# ============================================================================
# Assembly
# ============================================================================

def main(output):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    builder = Builder(layout)
    top = layout.create_cell("comparator_core")
    rows = [builder.row(number, row) for number, row in enumerate(ROWS)]

    # ------------------------------------------------------------------------
    # Rows and channels from the bottom up
    # ------------------------------------------------------------------------

    # A row's sources and drains go down into the channel below it and its
    # gates up into the channel above, the other way round in a flipped row.
    y = 0
    track_y = []             # per channel, y of each track
    verticals = []           # (net, x, y from, channel)
    for number, (cell, terminals) in enumerate(rows):
        box = cell.bbox()
        track_y.append([y + CHANNEL_MARGIN + index * TRACK_PITCH
                        for index in range(len(TRACKS[number]))])
        y += 2 * CHANNEL_MARGIN + (len(TRACKS[number]) - 1) * TRACK_PITCH
        flip = ROWS[number].get("flip", False)
        if flip:
            trans = db.Trans(db.Trans.M0, 0, y + box.top)
        else:
            trans = db.Trans(0, y - box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        for net, x, py, side in terminals:
            point = trans * db.Point(x, py)
            down = (side == "sd") != flip
            verticals.append((net, point.x, point.y, number if down else number + 1))
        y += box.height()
    track_y.append([y + CHANNEL_MARGIN + index * TRACK_PITCH
                    for index in range(len(TRACKS[-1]))])

    # ------------------------------------------------------------------------
    # Track spans, mirrored
    # ------------------------------------------------------------------------

    columns = {net: [nm(x) for x in xs] for net, xs in COLUMNS.items()}
    for net in list(columns):
        if net not in MIRROR:
            columns[net] = sorted({-x for x in columns[net]} | set(columns[net]))

    points = {}
    for net, x, _, channel in verticals:
        points.setdefault((channel, net), []).append(x)

    edge = max(abs(x) for xs in columns.values() for x in xs) + EDGE_MARGIN
    edge = max(edge, max(abs(b) for cell, _ in rows
                         for b in (cell.bbox().left, cell.bbox().right)) + EDGE_MARGIN)
    ported = set()
    tracks = []              # (channel, index, net, left, right)
    for channel, entries in enumerate(TRACKS):
        for index, entry in enumerate(entries):
            split = "|" in entry
            for side, net in enumerate(entry.split("|")):
                xs = points.get((channel, net), []) + columns.get(net, [])
                if not split:
                    partner = MIRROR.get(net, net)
                    xs += [-x for x in points.get((channel, partner), [])
                           + columns.get(partner, [])]
                if net in PORTS and net not in ported:
                    ported.add(net)
                    xs.append(-edge if PORTS[net] == "L" else edge)
                    if not split and net not in MIRROR:
                        xs.append(-xs[-1])
                if not xs:
                    raise RuntimeError(f"{net} has no terminal in channel {channel}")
                left, right = min(xs) - PAD // 2, max(xs) + PAD // 2
                if right - left < TRACK_MIN:
                    middle = (left + right) // 2
                    left, right = middle - TRACK_MIN // 2, middle + TRACK_MIN // 2
                left, right = max(10 * (left // 10), -edge), min(-10 * (-right // 10), edge)
                tracks.append((channel, index, net, left, right))

    # ------------------------------------------------------------------------
    # Checks of the written tracks
    # ------------------------------------------------------------------------

    problems = []
    placed = {(channel, net) for channel, _, net, _, _ in tracks}
    for channel, net in sorted(points):
        if (channel, net) not in placed:
            problems.append(f"{net} has no track in channel {channel}")
    for first in tracks:
        for second in tracks:
            if (first[:2] == second[:2] and first[2] < second[2]
                    and first[3] < second[4] + TRACK_GAP and second[3] < first[4] + TRACK_GAP):
                problems.append(f"{first[2]} and {second[2]} overlap on track "
                                f"{first[1]} of channel {first[0]}")
    missing = set(PORTS) - ported
    if missing:
        problems.append(f"ports without a track: {sorted(missing)}")

    # a vertical ends on the nearest track of its net
    def track_of(channel, net, x, start):
        ys = [track_y[channel][found[1]] for found in tracks
              if found[0] == channel and found[2] == net and found[3] <= x <= found[4]]
        return min(ys, key=lambda ty: abs(ty - start)) if ys else None

    wires = []
    for net, x, start, channel in verticals:
        end = track_of(channel, net, x, start)
        if end is None:
            problems.append(f"{net} at x = {x} has no track in channel {channel}")
            continue
        wires.append((net, x, min(start, end) - PAD // 2, max(start, end) + PAD // 2))
    for number, first in enumerate(wires):
        for second in wires[number + 1:]:
            if (first[1] != second[1] and abs(first[1] - second[1]) < PAD + VERTICAL_GAP
                    and first[2] < second[3] and second[2] < first[3]):
                problems.append(f"verticals of {first[0]} and {second[0]} meet at "
                                f"x = {first[1]}, {second[1]}")
    if problems:
        raise RuntimeError("\n".join(problems))

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    for net, x, bottom, top_y in wires:
        builder.box(top, "Metal2", x - LINE // 2, bottom + PAD // 2, x + LINE // 2,
                    top_y - PAD // 2)
    for net, x, start, channel in verticals:
        builder.via(top, 2, x, track_of(channel, net, x, start))

    for channel, index, net, left, right in tracks:
        ty = track_y[channel][index]
        builder.box(top, "Metal3", left, ty - PAD // 2, right, ty + PAD // 2)

    for net, xs in columns.items():
        for x in xs:
            ys = sorted(track_y[channel][index] for channel, index, name, left, right in tracks
                        if name == net and left <= x <= right)
            if len(ys) < 2:
                continue
            for ty in ys:
                builder.via(top, 3, x, ty)
            builder.box(top, "Metal4", x - PAD // 2, ys[0], x + PAD // 2, ys[-1])

    # ------------------------------------------------------------------------
    # Port labels at the cell edge
    # ------------------------------------------------------------------------

    for channel, index, net, left, right in tracks:
        if net in PORTS and (left == -edge or right == edge):
            x = -edge + PAD // 2 if PORTS[net] == "L" else edge - PAD // 2
            ty = track_y[channel][index]
            builder.box(top, "Metal3.pin", x - PAD // 2, ty - PAD // 2, x + PAD // 2,
                        ty + PAD // 2)
            top.shapes(builder.index["Metal3.text"]).insert(db.Text(net, x, ty))

    layout.write(output)
    box = top.bbox()
    print(f"comparator_core: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if "output" in globals():
    main(output)  # noqa: F821 (given with klayout -rd output=...)
else:
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", required=True)
    main(parser.parse_args().output)
