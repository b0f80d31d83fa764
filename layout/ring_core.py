# Ring core layout

import os
import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_core.gds"
KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
PRIMITIVES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# Load the kit's PCells, which import pya
sys.modules.setdefault("pya", db)
sys.path[0:0] = [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.dbu = 0.001
devices = {}


def device(name, **params):
    """A kit PCell, made once for each set of parameters."""
    key = (name, tuple(sorted(params.items())))
    if key not in devices:
        devices[key] = layout.create_cell(name, "SG13_dev", params).cell_index()
    return devices[key]


def npn_cell():
    """The kit's fixed npn13G2 cell from sg13g2_pr.gds."""
    if "npn" not in devices:
        kit = db.Layout()
        kit.read(PRIMITIVES)
        cell = layout.create_cell("npn13G2")
        cell.copy_tree(kit.cell("npn13G2"))
        devices["npn"] = cell.cell_index()
    return devices["npn"]


def place(cell, index, x, y, rotation=db.DTrans.R0):
    return cell.insert(db.DCellInstArray(index, db.DTrans(rotation, db.DVector(x, y))))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, points, width):
    """Manhattan wire, with square ends half a width past each point."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = width / 2
        rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Kit via stack. The stack's own landings are smaller than the minimum metal areas, so Metal1 and
    every metal between the two ends get a pad."""
    place(cell, device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)
    metals = STACK[STACK.index(bottom) if bottom in STACK else 0:STACK.index(top) + 1]
    for layer in metals:
        if layer == "Metal1":
            rect(cell, layer, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        elif layer not in (bottom, top):
            rect(cell, layer, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


class Mos:
    """A kit MOSFET placed with its Activ's lower left corner at (x, y)."""

    def __init__(self, cell, kind, width, length, fingers, x, y):
        self.cell, self.x, self.y, self.length, self.fingers = cell, x, y, length, fingers
        self.height = round(width / fingers, 3)
        self.pitch = length + 0.38
        self.right = x + 0.3 + fingers * self.pitch
        place(cell, device(kind, w=f"{width}u", l=f"{length}u", ng=fingers), x, y)

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def strips(self, parity):
        return [self.strip(index) for index in range(parity, self.fingers + 1, 2)]

    def gate(self, side, contact_x):
        """Poly bar across every finger below (-1) or above (+1) the Activ, with a contact at contact_x."""
        y = self.y - 0.29 if side < 0 else self.y + self.height + 0.29
        left, right = self.x + 0.34, self.x + 0.34 + (self.fingers - 1) * self.pitch + self.length
        rect(self.cell, "GatPoly", min(left, contact_x - 0.15), y - 0.15, max(right, contact_x + 0.15), y + 0.15)
        via(self.cell, contact_x, y, "GatPoly", "Metal1")
        return y

    def bar(self, parity, y, reach=None):
        """Metal2 bar over the strips of one terminal (even strips 0, odd strips 1), with a via on each."""
        places = self.strips(parity)
        for x in places:
            via(self.cell, x, y, "Metal1", "Metal2")
        ends = places + ([reach] if reach is not None else [])
        rect(self.cell, "Metal2", min(ends) - 0.15, y - 0.15, max(ends) + 0.15, y + 0.15)


# Stage geometry (um), stage origin between the pair's emitters
# Rows and columns share one pitch, so the horizontal and vertical links have the same length.
PITCH = 56.0
EDGE = 17.3
RAIL = 5.8
LINES = {"vss": -43.5, "vdda": -44.1, "vtune": -44.7, "vtail": -45.3, "h0": -45.9, "h1": -46.5, "h2": -47.1, "h3": -47.7}
TRUNKS = {"vss": 5.2, "h3": 5.7, "h2": 6.2, "h1": 6.7, "h0": 7.2, "vdda": 7.7}
CAPS = [(3, 7.48), (2, 5.29), (1, 3.74), (0, 2.65)]
SWITCHES = {3: (24, 4), 2: (12, 2), 1: (6, 1), 0: (3, 1)}
OUT_X, IN_X, RUN_X, OUT_Y, IN_Y = 1.0, 2.0, 2.6, 1.13, -1.14
DROP = 7.6
TAIL = -19.5 - DROP
# The return from stage 4 has no crossover, so each of its wires gets a dead-end stub of this length
# to carry as much capacitance as the other outputs (about 1 fF on the extracted netlist).
STUB = 12.5


def side():
    """Right half of a stage: loads and band bank on outp. The left half is its mirror."""
    cell = layout.create_cell("ring_side")

    # draw the loads
    place(cell, device("rppd", w="1u", l="3.6u", b=0), 7.6, 0.6)
    load = Mos(cell, "pmosHV", 16, 0.45, 4, 10.4, 0.6)
    load.gate(-1, 14.37)
    via(cell, 14.37, 0.31, "Metal1", "Metal3")
    wire(cell, "Metal3", [(0, 0.31), (14.37, 0.31)], 0.3)
    load.bar(1, 1.2, reach=6.8)
    load.bar(0, 4.0)
    wire(cell, "Metal2", [(12.21, 4.0), (12.21, RAIL)], 0.3)
    place(cell, device("ntap1", w="1u", l="1u"), 15.0, 1.5)
    rect(cell, "NWell", 9.78, -0.02, 16.24, 5.22)
    via(cell, 15.5, 2.0, "Metal1", "Metal2")
    wire(cell, "Metal2", [(15.5, 2.0), (15.5, RAIL)], 0.3)
    for y in (0.32, 4.48):
        via(cell, 8.1, y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(8.1, 4.48), (8.1, RAIL)], 0.3)
    wire(cell, "Metal2", [(8.1, 0.32), (8.1, 1.2)], 0.3)

    # join the collector
    rect(cell, "Metal1", 4.5, 1.01, 7.0, 1.25)
    via(cell, 6.8, OUT_Y, "Metal1", "Metal2")

    # stack the capacitors, top plates on TopMetal1
    wire(cell, "Metal2", [(9.9, 1.2), (9.9, -1.0)], 0.3)
    via(cell, 9.9, -1.0, "Metal2", "TopMetal1")
    plates, top = {}, -2.5
    for bit, size in CAPS:
        place(cell, device("cmim", w=f"{size}u", l=f"{size}u"), 8.6, top - 0.6 - size)
        plates[bit] = (top - 1.2 - size, top)
        top -= size + 1.8
    rect(cell, "TopMetal1", 9.0, -1.0, 10.8, plates[0][0] + 1.5)

    # draw the band bank slices
    tops = {}
    y = -2.04
    for bit in (3, 2, 1, 0):
        width, fingers = SWITCHES[bit]
        switch = Mos(cell, "nmosHV", width, 0.45, fingers, 9.2, y - 0.8 - width / fingers)
        bottom = switch.y
        drain, source = switch.y + switch.height - 0.6, bottom + 0.6
        switch.bar(1, drain, reach=8.3)
        switch.bar(0, source, reach=TRUNKS["vss"])
        gate = switch.gate(-1, 8.85)
        via(cell, 8.85, gate, "Metal1", "Metal2")
        wire(cell, "Metal2", [(TRUNKS[f"h{bit}"], gate), (8.85, gate)], 0.3)

        # rise to the bit's plate
        low, high = plates[bit]
        reach = min(max(drain, low + 0.3), high - 0.3)
        if abs(reach - drain) < 0.01:
            via(cell, 8.3, drain, "Metal2", "Metal5")
        else:
            via(cell, 8.3, drain, "Metal2", "Metal3")
            wire(cell, "Metal3", [(8.3, drain), (8.3, reach)], 0.3)
            via(cell, 8.3, reach, "Metal3", "Metal5")

        # add the weak pull-up under the switch
        level = bottom - 1.9
        pullup = Mos(cell, "pmosHV", 0.3, 5, 1, 9.2, level)
        pullup_gate = pullup.gate(1, 12.0)
        via(cell, 12.0, pullup_gate, "Metal1", "Metal2")
        wire(cell, "Metal2", [(TRUNKS[f"h{bit}"], pullup_gate), (12.0, pullup_gate)], 0.3)
        rect(cell, "Metal1", 9.27, level - 0.105, 9.43, level + 0.3)
        via(cell, 9.35, level, "Metal1", "Metal3")
        wire(cell, "Metal3", [(9.35, level), (9.35, drain)], 0.3)
        via(cell, 9.35, drain, "Metal2", "Metal3")
        rect(cell, "Metal1", 14.65, level - 0.7, 14.81, level + 0.3)
        via(cell, 14.73, level - 0.6, "Metal1", "Metal2")
        place(cell, device("ntap1", w="1u", l="1u"), 16.0, level - 0.35)
        rect(cell, "NWell", 8.58, level - 0.62, 17.24, level + 0.92)
        via(cell, 16.5, level + 0.1, "Metal1", "Metal2")
        wire(cell, "Metal2", [(TRUNKS["vdda"], level - 0.6), (16.5, level - 0.6), (16.5, level + 0.1)], 0.3)

        # drop the slice's nets onto the trunks
        for net, at in (("vss", source), (f"h{bit}", gate), (f"h{bit}", pullup_gate), ("vdda", level - 0.6)):
            via(cell, TRUNKS[net], at, "Metal2", "Metal4")
            tops[net] = max(tops.get(net, at), at)
        y = level - 1.0
    rect(cell, "ThickGateOx", 8.58, -2.32, 15.5, y + 0.38)

    # run the trunks to the lines
    for net, x in TRUNKS.items():
        wire(cell, "Metal4", [(x, tops[net]), (x, LINES[net])], 0.2)
        via(cell, x, LINES[net], "Metal3", "Metal4")

    # tie the substrate
    for x in (10.0, 13.0):
        place(cell, device("ptap1"), x - 0.39, LINES["vss"] - 0.39)
        via(cell, x, LINES["vss"], "Metal1", "Metal3")
    return cell


def stage():
    """One ring stage: two npn13G2 a side and the tail in the middle, a mirrored half on each side."""
    cell = layout.create_cell("ring_stage")
    half = side()
    place(cell, half.cell_index(), 0, 0)
    place(cell, half.cell_index(), 0, 0, db.DTrans.M90)

    # place the pair, a second device under each in parallel
    for sign in (-1, 1):
        for y in (0, -DROP):
            place(cell, npn_cell(), sign * 3.6, y)
            rect(cell, "Metal1", sign * (OUT_X - 0.15), y + 1.01, sign * 2.7, y + 1.25)
            rect(cell, "Metal1", sign * (IN_X - 0.15), y - 1.26, sign * 2.7, y - 1.02)
        via(cell, sign * OUT_X, OUT_Y, "Metal1", "Metal5")
        via(cell, sign * IN_X, IN_Y, "Metal1", "Metal5")
        for x, y in ((OUT_X, OUT_Y), (IN_X, IN_Y)):
            via(cell, sign * x, y - DROP, "Metal1", "Metal2")
            wire(cell, "Metal2", [(sign * x, y), (sign * x, y - DROP)], 0.3)
        wire(cell, "Metal2", [(sign * 3.6, -0.5), (sign * 3.6, TAIL + 11.4)], 0.6)

    # draw the tail
    tail = Mos(cell, "nmosHV", 96, 1, 8, -5.67, TAIL)
    tail.bar(1, TAIL + 11.4)
    for x in tail.strips(0):
        rect(cell, "Metal1", x - 0.08, TAIL - 1.5, x + 0.08, TAIL)
    rect(cell, "Metal1", -5.6, TAIL - 1.7, 5.6, TAIL - 1.3)
    gate = tail.gate(-1, 0.69)
    via(cell, 0.69, gate, "Metal1", "Metal2")
    wire(cell, "Metal2", [(0.69, gate), (3.6, gate)], 0.3)
    via(cell, 3.6, gate, "Metal2", "Metal4")
    wire(cell, "Metal4", [(3.6, gate), (3.6, LINES["vtail"])], 0.3)
    via(cell, 3.6, LINES["vtail"], "Metal3", "Metal4")
    for x in (-3.0, 3.0):
        place(cell, device("ptap1"), x - 0.39, TAIL - 2.7)
        rect(cell, "Metal1", x - 0.25, TAIL - 2.6, x + 0.25, TAIL - 1.4)
    via(cell, 0, TAIL - 1.5, "Metal1", "Metal2")
    wire(cell, "Metal2", [(0, TAIL - 1.5), (0, LINES["vss"])], 0.3)
    via(cell, 0, LINES["vss"], "Metal2", "Metal3")

    # run vtune down the middle
    via(cell, -3.6, 0.31, "Metal3", "Metal4")
    wire(cell, "Metal4", [(-3.6, 0.31), (-3.6, LINES["vtune"])], 0.3)
    via(cell, -3.6, LINES["vtune"], "Metal3", "Metal4")

    # draw the rail and lines
    rect(cell, "Metal2", -EDGE, RAIL - 0.2, EDGE, RAIL + 0.2)
    for net, y in LINES.items():
        rect(cell, "Metal3", -EDGE, y - 0.15, EDGE, y + 0.15)
    return cell


def shifter():
    """Band bit level shifter: ratioed first stage and an inverter, all sg13_hv."""
    cell = layout.create_cell("ring_shift")
    first = Mos(cell, "nmosHV", 1, 0.45, 1, 0, 0)
    second = Mos(cell, "nmosHV", 1, 0.45, 1, 2.5, 0)
    weak = Mos(cell, "pmosHV", 0.3, 4, 1, 0, 3.5)
    pull = Mos(cell, "pmosHV", 2, 0.45, 1, 6.5, 3.5)
    first.gate(-1, -0.35)
    second.gate(-1, 2.15)
    weak.gate(-1, 2.3)
    pull.gate(-1, 6.15)

    # tie sources and the weak gate to vss
    for x in (0.15, 2.65):
        rect(cell, "Metal1", x - 0.08, -0.85, x + 0.08, 0)
    rect(cell, "Metal1", 0.07, -1.1, 4.04, -0.65)
    place(cell, device("ptap1"), 3.4, -1.7)
    via(cell, 2.3, 3.21, "Metal1", "Metal3")
    via(cell, 2.3, -0.85, "Metal1", "Metal3")
    wire(cell, "Metal3", [(2.3, 3.21), (2.3, -0.85)], 0.3)

    # join hb
    rect(cell, "Metal1", 0.9, 1.0, 1.06, 2.2)
    rect(cell, "Metal1", 0.07, 2.2, 0.23, 3.5)
    rect(cell, "Metal1", 0.07, 2.12, 1.06, 2.28)
    via(cell, 0.98, 2.2, "Metal1", "Metal2")
    wire(cell, "Metal2", [(0.98, 2.2), (6.15, 2.2), (6.15, 3.21)], 0.2)
    wire(cell, "Metal2", [(2.15, 2.2), (2.15, -0.29)], 0.2)
    for x, y in ((2.15, -0.29), (6.15, 3.21)):
        via(cell, x, y, "Metal1", "Metal2")

    # join h
    via(cell, 3.48, 0.5, "Metal1", "Metal2")
    via(cell, 7.48, 4.5, "Metal1", "Metal2")
    wire(cell, "Metal2", [(3.48, 0.5), (3.48, 1.5), (7.48, 1.5), (7.48, 4.5)], 0.2)

    # tie sources and well to vdda
    rect(cell, "Metal1", 4.45, 3.8, 4.61, 6.2)
    rect(cell, "Metal1", 6.57, 5.5, 6.73, 6.2)
    place(cell, device("ntap1", w="1u", l="1u"), 8.6, 4.0)
    rect(cell, "Metal1", 8.9, 4.5, 9.3, 6.2)
    rect(cell, "Metal1", 4.45, 6.0, 9.4, 6.4)
    rect(cell, "NWell", -0.62, 2.88, 9.84, 6.6)
    rect(cell, "ThickGateOx", -0.62, -0.52, 8.25, 6.12)
    return cell


def link(cell, points, layers):
    """Wire segments on the given layers, with a Metal4 to Metal5 via wherever the layer changes."""
    for (start, end), layer in zip(zip(points, points[1:]), layers):
        wire(cell, layer, [start, end], 0.3)
    for point, (before, after) in zip(points[1:-1], zip(layers, layers[1:])):
        if before != after:
            via(cell, *point, "Metal4", "Metal5")


def core():
    top = layout.create_cell("ring_core")
    ring_stage = stage()

    # place each stage as two copies, the second one pitch below the first
    centres = [(0, 0), (PITCH, 0), (PITCH, -2 * PITCH), (0, -2 * PITCH)]
    for x, y in centres:
        for row in (y, y - PITCH):
            place(top, ring_stage.cell_index(), x, row)

    # strap the copies' pins in parallel
    # Each strap runs straight down its pin's column, so the p and n straps have the same length at every position.
    for x, y in centres:
        for sign in (-1, 1):
            for pin_x, pin_y in ((OUT_X, OUT_Y), (IN_X, IN_Y)):
                wire(top, "Metal5", [(x + sign * pin_x, y + pin_y), (x + sign * pin_x, y + pin_y - PITCH)], 0.3)

    # label the outputs
    for number, (x, y) in enumerate(centres, 1):
        label(top, "Metal5", f"o{number}p", x + OUT_X, y + OUT_Y)
        label(top, "Metal5", f"o{number}n", x - OUT_X, y + OUT_Y)

    # link along each row, the longer wire on the lower track
    vertical, horizontal = "Metal5", "Metal4"
    for (x, y), outer, inner in (((0, 0), (-1, 1), (1, -1)), ((PITCH, -2 * PITCH), (1, -1), (-1, 1))):
        step = PITCH if x == 0 else -PITCH
        for (sign_out, sign_in), track in ((outer, 1.8), (inner, 4.8)):
            start, end = x + sign_out * OUT_X, x + step + sign_in * IN_X
            link(top, [(start, y + OUT_Y), (start, y + track), (end, y + track), (end, y + IN_Y)], [vertical, horizontal, vertical])

    # link stage 2's lower copy down to stage 3, swapping sides between the rows
    x, upper, low = PITCH, -PITCH, -2 * PITCH
    for sign, path in ((1, [(-RUN_X, -48.3, horizontal), (-RUN_X, -49.7, horizontal)]), (-1, [(RUN_X, -49.0, vertical)])):
        points = [(x + sign * OUT_X, upper + OUT_Y), (x + sign * OUT_X, upper - 3.0), (x + sign * RUN_X, upper - 3.0), (x + sign * RUN_X, upper + path[0][1])]
        layers = [vertical, horizontal, vertical]
        for across, y, layer in path:
            points.append((x + across, upper + y))
            layers.append(layer)
        points += [(points[-1][0], low), (x - sign * IN_X, low), (x - sign * IN_X, low + IN_Y)]
        layers += [vertical, horizontal, vertical]
        link(top, points, layers)

    # link stage 4 up to stage 1's lower copy, crossed by the pin order alone
    for sign in (1, -1):
        points = [(sign * OUT_X, low + OUT_Y), (sign * OUT_X, upper - 48.6), (sign * RUN_X, upper - 48.6), (sign * RUN_X, upper - 3.0), (sign * IN_X, upper - 3.0), (sign * IN_X, upper + IN_Y)]
        link(top, points, [vertical, horizontal, vertical, horizontal, vertical])
        wire(top, horizontal, [(sign * RUN_X, upper - 48.6), (sign * (RUN_X + STUB), upper - 48.6)], 0.3)

    # join rails and lines on the spines
    spines = {net: -19.0 - 0.6 * index for index, net in enumerate(["vss", "vdda", "vtune", "vtail", "h0", "h1", "h2", "h3"])}
    right = PITCH + EDGE
    for row in (0, -PITCH, -2 * PITCH, -3 * PITCH):
        rect(top, "Metal2", spines["vdda"] - 0.2, row + RAIL - 0.2, right, row + RAIL + 0.2)
        via(top, spines["vdda"], row + RAIL, "Metal2", "Metal4")
        for net, y in LINES.items():
            rect(top, "Metal3", spines[net] - 0.15, row + y - 0.15, right, row + y + 0.15)
            via(top, spines[net], row + y, "Metal3", "Metal4")
    for net, x in spines.items():
        wire(top, "Metal4", [(x, RAIL), (x, LINES[net] - 3 * PITCH)], 0.3)
        if net in ("vss", "vdda", "vtune", "vtail"):
            label(top, "Metal4", net, x, LINES[net] - PITCH / 2)

    # place the level shifters
    shift = shifter()
    for bit in range(4):
        x, y = -36.0, -8.0 - 10.0 * bit
        place(top, shift.cell_index(), x, y)
        label(top, "Metal1", f"b{bit}", x - 0.35, y - 0.29)
        for (pin_x, pin_y, bottom), net in (((7.48, 1.5, "Metal2"), f"h{bit}"), ((2.3, -0.85, "Metal3"), "vss"), ((9.1, 6.2, "Metal1"), "vdda")):
            if bottom != "Metal3":
                via(top, x + pin_x, y + pin_y, bottom, "Metal3")
            wire(top, "Metal3", [(x + pin_x, y + pin_y), (spines[net], y + pin_y)], 0.3)
            via(top, spines[net], y + pin_y, "Metal3", "Metal4")
    return top


core()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"ring_core: wrote {OUT}")
