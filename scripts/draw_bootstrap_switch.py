# ----------------------------------------------------------------------------
# draw_bootstrap_switch.py   bootstrap_switch layout from the kit's PCells
# ----------------------------------------------------------------------------

import pya

# ============================================================================
# Devices
# ============================================================================

# name: (type, w, l, ng, drain, gate, source)
DEVICES = {
    "XSWITCH":   ("nmos", "6u",   "0.13u", 2, "IN",      "GATE",   "OUT"),
    "XCHARGE":   ("pmos", "1u",   "0.13u", 1, "TOP",     "GATE",   "VDD"),
    "XBOTTOM":   ("nmos", "6u",   "0.13u", 2, "BOTTOM",  "HOLD",   "VSS"),
    "XINPUT":    ("nmos", "0.3u", "2u",    1, "IN",      "GATE",   "BOTTOM"),
    "XPASS":     ("pmos", "4u",   "0.13u", 2, "GATE",    "PASS",   "TOP"),
    "XSTART":    ("nmos", "0.3u", "0.4u",  1, "PASS",    "EN",     "BOTTOM"),
    "XFOLLOW":   ("nmos", "0.3u", "2u",    1, "PASS",    "GATE",   "BOTTOM"),
    "XRELEASE1": ("pmos", "1u",   "0.13u", 1, "PASS",    "EN",     "RELEASE"),
    "XRELEASE2": ("pmos", "1u",   "0.13u", 1, "RELEASE", "BOTTOM", "VDD"),
    "XCASCODE":  ("nmos", "1u",   "0.13u", 1, "GATE",    "VDD",    "CASCODE"),
    "XPULLDOWN": ("nmos", "1u",   "0.13u", 1, "CASCODE", "PASS",   "BOTTOM"),
    "XPULLUP":   ("pmos", "0.5u", "0.13u", 1, "CASCODE", "EN_B",   "VDD"),
    "XHOLDP":    ("pmos", "3u",   "0.13u", 1, "HOLD",    "EN",     "VDD"),
    "XHOLDN":    ("nmos", "0.3u", "0.5u",  1, "HOLD",    "EN",     "VSS"),
}

# name: (w, l, top plate, bottom plate)
CAPACITORS = {
    "XBOOST":  ("15u", "15u", "TOP",     "BOTTOM"),
    "XTRACK":  ("4u",  "4u",  "PASS",    "BOTTOM"),
    "XDAMP":   ("8u",  "8u",  "BOTTOM",  "VSS"),
    "XSTEADY": ("6u",  "6u",  "CASCODE", "VSS"),
    "XDELAY":  ("8u",  "8u",  "HOLD",    "VSS"),
}

# ============================================================================
# Floorplan
# ============================================================================

# One row from the left. Groups in one n-well are listed together with the
# net of their well tie, and a ring is named by its net. The devices on GATE
# and TOP sit in guard rings, and the boost capacitor beside the switch device.
ROW = [
    ("caps", ["XDELAY"]),
    ("ptap", ["PTAP", "XHOLDN", "XBOTTOM", "XSTART", "XPULLDOWN"]),
    ("well", ["NTAP:VDD", "XHOLDP", "XRELEASE1", "XRELEASE2", "XPULLUP"]),
    ("caps", ["XSTEADY", "XDAMP", "XTRACK"]),
    ("ring:VSS", ["XFOLLOW", "XCASCODE", "XINPUT", "XSWITCH"]),
    ("caps", ["XBOOST"]),
    ("ring:TOP", ["XPASS", "XCHARGE"]),
]

PORTS = ["IN", "OUT", "EN", "EN_B", "VDD", "VSS"]

# Lower channel from the row down, upper channel from the row up. Long
# tracks of the floating nets coupled up to 15 fF to their neighbours
# (HOLD lifted CASCODE 0.2 V above VDD), so VSS shields run between them.
# OUT and IN come first, which keeps the switch's two verticals short.
LOWER_ORDER = ["OUT", "SHIELD", "IN", "VSS", "BOTTOM", "SHIELD", "GATE",
               "SHIELD", "TOP", "SHIELD", "PASS", "SHIELD", "CASCODE", "SHIELD",
               "HOLD", "SHIELD", "RELEASE", "VDD"]
UPPER_ORDER = ["GATE", "SHIELD", "HOLD", "SHIELD", "EN", "SHIELD", "PASS",
               "SHIELD", "BOTTOM", "SHIELD", "EN_B", "VDD"]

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

DEVICE_GAP     = 800
GROUP_GAP      = 3200     # keeps the n-wells clear of n+ active and of each other
LINE           = 200
VIA            = 190
PAD            = 290
STACK_PAD      = 400
CONTACT        = 160
POLY_PAD       = 300
TRACK_PITCH    = 1040     # wide gaps, as every track lies beside a shield
COLUMN_PITCH   = 600
TRACK_MIN      = 500      # a lone via pad is below the Metal3 area rule
CHANNEL_MARGIN = 1000
WELL_MARGIN    = 600
GATE_PAD       = 360
GATE_BAR_GAP   = 250
CAP_LIFT       = 4400
RING_WIDTH     = 500
RING_BOTTOM    = -800     # top edge of the ring's lower side
RING_CLEAR     = 600      # ring above the tallest gate pad
RING_CORNER    = 400      # sides stop short of the top and bottom
SPINE_X        = -1500    # Metal2 that ties the shields to VSS
TAP_SIZE       = {"ptap": "0.78u", "ntap": "1u"}


def nm(value):
    if isinstance(value, str):
        value = float(value.rstrip("u"))
    return int(round(value * 1000))


class Builder:

    def __init__(self, layout):
        self.layout = layout
        self.top = layout.create_cell("bootstrap_switch")
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.count = 0

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(pya.Box(left, bottom, right, top))

    def square(self, cell, layer, x, y, size):
        half = size // 2
        self.box(cell, layer, x - half, y - half, x - half + size, y - half + size)

    def via(self, cell, level, x, y, lower=PAD, upper=PAD):
        self.square(cell, f"Metal{level}", x, y, lower)
        self.square(cell, f"Via{level}", x, y, VIA)
        self.square(cell, f"Metal{level + 1}", x, y, upper)

    def stack(self, cell, x, y):
        self.via(cell, 4, x, y, lower=STACK_PAD)
        self.via(cell, 3, x, y, lower=STACK_PAD, upper=STACK_PAD)
        self.via(cell, 2, x, y, upper=STACK_PAD)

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
        gates = self.boxes(device, "GatPoly")
        right = max(b[2] for b in self.boxes(device, "Activ"))

        # poly bar over the fingers, one contact in the middle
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

        terminals = [(gate, centre, gate_y, "upper")]
        for number, strip in enumerate(strips):
            x = (strip[0] + strip[2]) // 2
            self.via(cell, 1, x, PAD // 2)
            self.box(cell, "Metal1", x - PAD // 2, PAD - GATE_PAD, x + PAD // 2, PAD)
            terminals.append((source if number % 2 == 0 else drain, x, PAD // 2, "lower"))
        return cell, right, bar_top, terminals, kind

    # ------------------------------------------------------------------------
    # Substrate and well ties
    # ------------------------------------------------------------------------

    def tap(self, kind, net):
        size = TAP_SIZE[kind]
        device = self.pcell(kind + "1", {"w": size, "l": size})
        self.count += 1
        cell = self.layout.create_cell(f"{kind}_{self.count}_unit")
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        side = nm(size)
        self.via(cell, 1, side // 2, side // 2)
        return cell, side, side, [(net, side // 2, side // 2, "lower")], kind

    # ------------------------------------------------------------------------
    # MIM capacitor with its plate taps below the plate
    # ------------------------------------------------------------------------

    def capacitor(self, name):
        width, length, top_net, bottom_net = CAPACITORS[name]
        device = self.pcell("cmim", {"w": width, "l": length, "Calculate": "w&l"})
        cell = self.layout.create_cell(f"{name}_unit")
        plate = device.bbox()
        shift = pya.Trans(-plate.left, CAP_LIFT - plate.bottom)
        cell.insert(pya.CellInstArray(device.cell_index(), shift))
        plate = plate.transformed(shift)
        span = plate.width()
        upper = pya.Box(*self.boxes(device, "TopMetal1")[0]).transformed(shift)

        # bottom plate down to Metal2
        x_bottom = span // 4
        y_bottom = plate.bottom - 800
        self.box(cell, "Metal5", x_bottom - 400, y_bottom - 400,
                 x_bottom + 400, plate.bottom + 10)
        self.stack(cell, x_bottom, y_bottom)

        # Top plate on TopMetal1 past the bottom plate's edge. The strap stays
        # inside the plate's TopMetal1 in x, as a step there breaks TM1.a.
        x_top = upper.right - 900
        y_top = plate.bottom - 2600
        self.box(cell, "TopMetal1", x_top - 900, y_top - 800, x_top + 900,
                 upper.bottom + 1000)
        self.square(cell, "TopVia1", x_top, y_top, 420)
        self.square(cell, "Metal5", x_top, y_top, 900)
        self.stack(cell, x_top, y_top)

        terminals = [(bottom_net, x_bottom, y_bottom, "lower"),
                     (top_net, x_top, y_top, "lower")]
        return cell, span, plate.top, terminals, "cmim"


def main(output):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    builder = Builder(layout)
    top = builder.top

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    placed = []
    wells = []
    rings = []
    x = 0
    for number, (kind, names) in enumerate(ROW):
        if number:
            x += GROUP_GAP
        if kind.startswith("ring"):
            x += RING_WIDTH + DEVICE_GAP
        start = x
        for position, name in enumerate(names):
            if position:
                x += DEVICE_GAP
            if name == "PTAP":
                unit = builder.tap("ptap", "VSS")
            elif name.startswith("NTAP:"):
                unit = builder.tap("ntap", name.split(":")[1])
            elif name in DEVICES:
                unit = builder.mos(name)
            else:
                unit = builder.capacitor(name)
            placed.append((unit, x))
            x += unit[1]
        if kind == "well":
            height = max(unit[2] for unit, ux in placed if start <= ux < x)
            wells.append((start, x, 0, height))
        if kind.startswith("ring"):
            rings.append((start, x, kind.split(":")[1]))
            x += DEVICE_GAP + RING_WIDTH

    for (cell, width, tall, pins, kind), ux in placed:
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(ux, 0)))

    terminals = []
    for (cell, width, tall, pins, kind), ux in placed:
        for net, px, py, side in pins:
            terminals.append((net, ux + px, py, side))

    # ------------------------------------------------------------------------
    # Guard rings
    # ------------------------------------------------------------------------

    # Four tap strips with open corners, so that no two contact rows meet.
    # Metal1 closes the corners, and one vertical takes the ring down.
    for start, end, net in rings:
        kind = "ptap" if net == "VSS" else "ntap"
        tall = max(unit[2] for unit, ux in placed if start <= ux < end)
        left = start - DEVICE_GAP - RING_WIDTH
        right = end + DEVICE_GAP + RING_WIDTH
        low = RING_BOTTOM - RING_WIDTH
        high = tall + RING_CLEAR + RING_WIDTH
        lower_end = RING_BOTTOM + RING_CORNER
        upper_end = high - RING_WIDTH - RING_CORNER
        sides = [(left, low, right, RING_BOTTOM),
                 (left, high - RING_WIDTH, right, high),
                 (left, lower_end, left + RING_WIDTH, upper_end),
                 (right - RING_WIDTH, lower_end, right, upper_end)]
        for x1, y1, x2, y2 in sides:
            device = builder.pcell(kind + "1", {"w": f"{(x2 - x1) / 1000}u",
                                                "l": f"{(y2 - y1) / 1000}u"})
            top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(x1, y1)))
        for x_side in (left + RING_WIDTH // 2, right - RING_WIDTH // 2):
            builder.box(top, "Metal1", x_side - CONTACT // 2, low + RING_WIDTH // 2,
                        x_side + CONTACT // 2, lower_end + RING_WIDTH)
            builder.box(top, "Metal1", x_side - CONTACT // 2, upper_end - RING_WIDTH,
                        x_side + CONTACT // 2, high - RING_WIDTH // 2)
        y_side = lower_end + PAD
        builder.via(top, 1, left + RING_WIDTH // 2, y_side)
        terminals.append((net, left + RING_WIDTH // 2, y_side, "lower"))
        if kind == "ntap":
            wells.append((left, right, low, high))

    for left, right, bottom, height in wells:
        builder.box(top, "NWell", left - WELL_MARGIN, bottom - WELL_MARGIN,
                    right + WELL_MARGIN, height + WELL_MARGIN)

    xs = sorted((tx, side) for net, tx, ty, side in terminals)
    for (x1, s1), (x2, s2) in zip(xs, xs[1:]):
        if s1 == s2 and x2 - x1 < 500:
            raise RuntimeError(f"verticals at {x1} and {x2} too close")

    # ------------------------------------------------------------------------
    # Channels
    # ------------------------------------------------------------------------

    mos_top = max(unit[2] for unit, ux in placed if unit[4] in ("nmos", "pmos"))
    lowest = min(ty for net, tx, ty, side in terminals)
    track_y = {}
    shields = []
    for number, net in enumerate(LOWER_ORDER):
        y = lowest - CHANNEL_MARGIN - number * TRACK_PITCH
        if net == "SHIELD":
            shields.append(y)
        else:
            track_y[(net, "lower")] = y
    for number, net in enumerate(UPPER_ORDER):
        y = mos_top + CHANNEL_MARGIN + number * TRACK_PITCH
        if net == "SHIELD":
            shields.append(y)
        else:
            track_y[(net, "upper")] = y

    reach = {}
    for net, tx, ty, side in terminals:
        left, right = reach.get((net, side), (tx, tx))
        reach[(net, side)] = (min(left, tx), max(right, tx))

    # Metal4 columns join a net's two channels, each near the middle of its
    # net's terminals and clear of the capacitors' via stacks
    columns = {}
    shared = [net for net in UPPER_ORDER
              if (net, "lower") in reach and (net, "upper") in reach]
    blocked = [tx for (cell, width, tall, pins, kind), ux in placed if kind == "cmim"
               for net, px, py, side in pins for tx in [ux + px]]
    for net in shared:
        points = sorted(tx for name, tx, ty, side in terminals if name == net)
        target = points[len(points) // 2]
        for step in range(400):
            column_x = target + (step // 2) * 100 * (1 if step % 2 else -1)
            if all(abs(column_x - other) >= COLUMN_PITCH for other in columns.values()) \
                    and all(abs(column_x - tx) >= 2 * COLUMN_PITCH for tx in blocked):
                break
        columns[net] = column_x
        for side in ("lower", "upper"):
            left, right = reach[(net, side)]
            reach[(net, side)] = (min(left, column_x), max(right, column_x))

    # ports run out to the left edge
    edge = -WELL_MARGIN - GROUP_GAP
    for net in PORTS:
        for side in ("lower", "upper"):
            if (net, side) in reach:
                left, right = reach[(net, side)]
                reach[(net, side)] = (edge, right)

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    for net, tx, ty, side in terminals:
        y = track_y[(net, side)]
        builder.box(top, "Metal2", tx - LINE // 2, min(ty, y), tx + LINE // 2, max(ty, y))
        builder.via(top, 2, tx, y)

    for (net, side), (left, right) in reach.items():
        y = track_y[(net, side)]
        right = max(right, left + TRACK_MIN)
        builder.box(top, "Metal3", left - PAD // 2, y - PAD // 2, right + PAD // 2,
                    y + PAD // 2)

    # shields over the whole channel, tied on a spine to the VSS track
    channel_right = max(right for left, right in reach.values())
    ties = shields + [track_y[("VSS", "lower")]]
    for y in shields:
        builder.box(top, "Metal3", SPINE_X - PAD // 2, y - PAD // 2,
                    channel_right + PAD // 2, y + PAD // 2)
    for y in ties:
        builder.via(top, 2, SPINE_X, y)
    builder.box(top, "Metal2", SPINE_X - LINE // 2, min(ties), SPINE_X + LINE // 2, max(ties))

    for net, cx in columns.items():
        low = track_y[(net, "lower")]
        high = track_y[(net, "upper")]
        builder.via(top, 3, cx, low)
        builder.via(top, 3, cx, high)
        builder.box(top, "Metal4", cx - PAD // 2, low, cx + PAD // 2, high)

    # ------------------------------------------------------------------------
    # Port labels on Metal3 at the left edge
    # ------------------------------------------------------------------------

    for port in PORTS:
        side = "lower" if (port, "lower") in reach else "upper"
        y = track_y[(port, side)]
        px = edge
        builder.square(top, "Metal3.pin", px, y, LINE)
        top.shapes(builder.index["Metal3.text"]).insert(pya.Text(port, px, y))

    layout.write(output)
    box = top.bbox()
    print(f"bootstrap_switch: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


main(output)  # noqa: F821 (given with -rd output=...)
