# ============================================================================
# draw.py  Placement and wiring of tia_input and postamp
# ============================================================================

import math
import os
import sys

import gdstk

DEVICES = "build/devices"
OUT = "build/gds"

NWELL = (64, 20)
POLY = (66, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)
TEXT = {MET1: 5, MET2: 5, MET3: 5, MET4: 5}

# cut, cut size, lower metal and pad, upper metal and pad
VIAS = {1: (VIA1, 0.15, MET1, 0.32, MET2, 0.32),
        2: (VIA2, 0.2,  MET2, 0.4,  MET3, 0.6),
        3: (VIA3, 0.2,  MET3, 0.6,  MET4, 0.6)}


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Block:
    def __init__(self, name):
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)
        self.devices = {}
        self.routes = {}

    def device(self, name):
        if name not in self.devices:
            source = gdstk.read_gds(os.path.join(DEVICES, name + ".gds"))
            top = [c for c in source.cells if c.name == name][0]
            for cell in top.dependencies(True) + [top]:
                if cell.name not in {c.name for c in self.lib.cells}:
                    self.lib.add(cell)
            self.devices[name] = top
        return self.devices[name]

    def place(self, name, x, y, rotation=0, mirror=False):
        self.cell.add(gdstk.Reference(self.device(name), (x, y),
                                      rotation=math.radians(rotation),
                                      x_reflection=mirror))

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)),
                                      (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def route(self, name, layer, points, width):
        """Manhattan route, recorded so that matched routes can be compared."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa == xb:
                self.vline(layer, xa, min(ya, yb) - width / 2, max(ya, yb) + width / 2, width)
            else:
                self.hline(layer, min(xa, xb) - width / 2, max(xa, xb) + width / 2, ya, width)
        length = sum(abs(xb - xa) + abs(yb - ya) for (xa, ya), (xb, yb) in zip(points, points[1:]))
        self.routes[name] = self.routes.get(name, 0) + length

    def mcon(self, x, y):
        self.box(MCON, x, y, 0.17)
        self.box(MET1, x, y, 0.29)

    def via(self, level, x, y):
        cut, size, below, below_pad, above, above_pad = VIAS[level]
        self.box(cut, x, y, size)
        self.box(below, x, y, below_pad)
        self.box(above, x, y, above_pad)

    def via1(self, x, y):
        self.via(1, x, y)

    def via2(self, x, y):
        self.via(2, x, y)

    def via3(self, x, y):
        self.via(3, x, y)

    def stack(self, x, y, top):
        """Vias from met1 up to met2, met3 or met4."""
        self.via1(x, y)
        if top >= 3:
            self.via2(x, y)
        if top >= 4:
            self.via3(x, y)

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT[layer]))

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.lib.write_gds(os.path.join(OUT, self.cell.name + ".gds"))


def span(xs, margin=0.16):
    return min(xs) - margin, max(xs) + margin


# ----------------------------------------------------------------------------
# Unit rows
# ----------------------------------------------------------------------------

def short_dummy(block, x, y, half_width, half_height):
    """Tie gate, source and drain of a dummy unit to its tap ring on li1."""
    block.rect(LI, x - half_width, y - half_height, x + half_width, y + half_height)


def unit_row(block, name, pitch, roles, y, strips, nets, buses, half, mirror=False):
    """Units in a row, abutted on their shared tap rings.

    roles: 'D' for a dummy, otherwise a key of nets, which maps each strip of
    the unit to a net. buses maps a net to the y of its met2 bus, relative to
    the row. mirror turns the units upside down.
    Returns the x of each unit.
    """
    count = len(roles)
    xs = [(k - (count - 1) / 2) * pitch for k in range(count)]
    reach = {}
    for x, role in zip(xs, roles):
        block.place(name, x, y, mirror=mirror)
        if role == "D":
            short_dummy(block, x, y, *half)
            continue
        for offset, net in zip(strips, nets[role]):
            block.via1(x + offset, y + buses[net])
            reach.setdefault(net, []).append(x + offset)
    for net, points in reach.items():
        block.hline(MET2, *span(points), y + buses[net], 0.32)
    return xs, reach


def gate_lines(block, xs, roles, y, pad, lines, ends, flip=1):
    """Gates of interleaved l = 0.15 units, brought out on one side.

    Magic alternates the gate contacts of such units bottom and top, so a
    poly strap joins the first finger to the contact of the second.
    pad: (x, y) of that contact in an upright unit, the other one being its
    point reflection; flip = -1 for a mirrored row. lines maps a role to the
    y of its met2 line, relative to the row, and ends gives x that the line
    must also reach.
    """
    reach = {role: list(points) for role, points in ends.items()}
    for x, role in zip(xs, roles):
        strapped = (x + pad[0], y + flip * pad[1])
        lone = (x - pad[0], y - flip * pad[1])

        # a lone contact pad is under the met1 minimum area
        pads = [(lone, -flip)] + ([(strapped, flip)] if role == "D" else [])
        for (px, py), side in pads:
            block.rect(MET1, px - 0.145, py - side * 0.115, px + 0.145, py + side * 0.195)
        if role == "D":
            continue
        px, py = strapped
        block.rect(POLY, x - pad[0] - 0.075, py - 0.165, px + 0.165, py + 0.165)
        line = y + lines[role]
        block.vline(MET1, px, min(py, line), max(py, line), 0.29)
        block.via1(px, line)
        reach[role].append(px)
    for role, points in reach.items():
        block.hline(MET2, *span(points), y + lines[role], 0.32)



def logic_device(block, name, x, y, nets, tracks, height):
    """A one-finger switch with its terminals taken up to m3 tracks.

    nets: gate, left strip, right strip. The gate leaves its top contact on
    met1 to the left of the device, the strips rise on met2, so that no
    riser crosses another. Returns the x where each net meets its track.
    """
    gate, left, right = nets
    block.place(name, x, y)
    block.rect(MET1, x - 0.915, y + height - 0.23, x + 0.145, y + height)
    block.rect(MET1, x - 0.145, y - height - 0.1, x + 0.145, y - height + 0.23)
    points = {}
    block.vline(MET1, x - 0.8, y + height - 0.23, tracks[gate], 0.23)
    block.stack(x - 0.8, tracks[gate], 3)
    points.setdefault(gate, []).append(x - 0.8)
    for dx, dy, net in ((-0.22, 0.25, left), (0.22, -0.25, right)):
        block.via1(x + dx, y + dy)
        block.vline(MET2, x + dx, y + dy, tracks[net], 0.2)
        block.via2(x + dx, tracks[net])
        points.setdefault(net, []).append(x + dx)
    return points


def tie_ring(block, x, y):
    """Ring of a small device tied to its left strip on met1."""
    block.mcon(x - 0.79, y)
    block.rect(MET1, x - 0.935, y - 0.1, x - 0.105, y + 0.1)

# ----------------------------------------------------------------------------
# tia_input
# ----------------------------------------------------------------------------

HL_ROW = -32.0


def tia_input():
    block = Block("tia_input")

    # common-gate pair, two rows in common centroid, A = xcgp. The lower row
    # is the upper one upside down with A and B exchanged, so that each side
    # of the pair sees the same neighbours.
    nets = {"p": ["INP", "OUTP1", "INP"], "n": ["INN", "OUTN1", "INN"]}
    cg_rows = [(5.785, ["D", "p", "n", "n", "p", "D"], False,
                {"OUTP1": 1.4, "OUTN1": 0.7, "INN": -0.7, "INP": -1.4}, {"p": 3.35, "n": 3.95}),
               (0.215, ["D", "n", "p", "p", "n", "D"], True,
                {"OUTN1": -1.4, "OUTP1": -0.7, "INP": 0.7, "INN": 1.4}, {"n": -3.35, "p": -3.95})]
    riser_x = {"gatep": -7.6, "gaten": 7.6, "OUTP1": -0.945, "OUTN1": 0.945,
               "INP": 3.3, "INN": -3.3, "srcp": -1.665, "srcn": 1.665}
    cg = {}
    for y, roles, mirror, buses, lines in cg_rows:
        xs, _ = unit_row(block, "tia_cg", 2.1, roles, y, [-0.48, 0, 0.48], nets, buses,
                         (1.135, 2.87), mirror)
        ends = {"p": [riser_x["gatep"]], "n": [riser_x["gaten"]]}
        gate_lines(block, xs, roles, y, (0.24, 2.275), lines, ends, -1 if mirror else 1)
        for net, offset in buses.items():
            cg[(net, mirror)] = y + offset
        for role, offset in lines.items():
            cg[("gate" + role, mirror)] = y + offset
            block.via1(riser_x["gate" + role], y + offset)
    for net in ("gatep", "gaten"):
        block.vline(MET1, riser_x[net], cg[(net, True)], cg[(net, False)], 0.32)
    upper = {net: y for (net, mirror), y in cg.items() if not mirror}

    # coupling capacitors, mirror images with the bottom-plate strip facing the pair
    cap_x, cap_y = 13.4, 19.0
    block.place("tia_cc", -cap_x, cap_y, rotation=-90)
    block.place("tia_cc", cap_x, cap_y, rotation=-90, mirror=True)

    # y where each plate lands: top plate on its own CG gate line, bottom plate
    # on the opposite source bus, both in the upper row
    plates = {-1: (upper["gatep"], upper["INN"]),
              1: (upper["gaten"], upper["INP"])}
    opposite = {-1: "INN", 1: "INP"}

    # met4 down to a point midway between the two lines, then met3 either way,
    # so that both capacitors see equal routes
    top_middle = (upper["gatep"] + upper["gaten"]) / 2
    bottom_middle = (upper["INN"] + upper["INP"]) / 2
    for side, (top_plate, bottom_plate) in plates.items():
        block.hline(MET2, side * 6.8, side * 1.5, upper[opposite[side]], 0.32)
        block.rect(MET4, side * (cap_x - 7.0), cap_y - 6.0, side * 4.0, cap_y - 4.0)
        for name, x, start, middle, end in (("top", 4.2, cap_y - 5.0, top_middle, top_plate),
                                            ("bottom", 6.8, cap_y - 8.57, bottom_middle, bottom_plate)):
            key = f"{name}{side}"
            block.route(key, MET4, [(side * x, start), (side * x, middle)], 0.4)
            block.via3(side * x, middle)
            block.route(key, MET3, [(side * x, middle), (side * x, end)], 0.4)
            block.via2(side * x, end)

    # loads, Dm RDp RDn Dm, above the pair; risers of equal length to both rows
    rd_y = 15.4
    block.place("tia_rd", 0, rd_y)
    for x in (-2.835, 2.835):
        block.rect(LI, x - 0.705, rd_y + 4.3, x + 0.705, rd_y + 4.85)
        block.rect(LI, x - 0.705, rd_y - 4.85, x + 0.705, rd_y - 4.3)
    lowest = min(cg[("OUTP1", True)], cg[("OUTN1", True)])
    for net in ("OUTP1", "OUTN1"):
        x = riser_x[net]
        block.stack(x, rd_y - 3.5, 3)
        block.vline(MET3, x, lowest, rd_y - 3.5, 0.4)
        for mirror in (False, True):
            block.via2(x, cg[(net, mirror)])
    block.rect(MET1, -1.6, rd_y + 2.6, 1.6, rd_y + 4.3)
    block.via1(0, rd_y + 3.45)

    # the HL twins and their switches stack above RD, under the VDD bus
    twin_x, twin_y = 1.665, rd_y + 8.7
    switch_y = twin_y + 7.2
    hlb_y = switch_y + 4.0
    top = hlb_y + 1.0
    block.vline(MET2, 0, rd_y + 3.45, top, 0.6)
    block.hline(MET2, -22, 22, top, 0.8)
    block.label("VDD", MET2, 0, top)

    # sinks, two rows in common centroid. The second row mirrors the bus order
    # of the first, so that INP and INN see the same neighbours.
    sink_rows = [(-8.5, ["D", "p", "n", "n", "p", "D"],
                  {"INP": 1.2, "srcp": 0.4, "srcn": -0.4, "INN": -1.2}),
                 (-14.07, ["D", "n", "p", "p", "n", "D"],
                  {"INN": 1.2, "srcn": 0.4, "srcp": -0.4, "INP": -1.2})]
    sink_nets = {"p": ["srcp", "INP", "srcp", "INP", "srcp"],
                 "n": ["srcn", "INN", "srcn", "INN", "srcn"]}
    for y, row, sink_buses in sink_rows:
        xs, _ = unit_row(block, "tia_sink", 4.3, row, y, [-1.58, -0.79, 0, 0.79, 1.58],
                         sink_nets, sink_buses, (2.235, 2.87))
        block.rect(MET1, xs[1] - 1.415, y + 2.16, xs[-2] + 1.415, y + 2.39)
        block.stack(0, y + 2.275, 3)
        for net in sink_buses:
            block.via2(riser_x[net], y + sink_buses[net])

    # risers of equal length on both sides, to both CG rows
    lowest = HL_ROW - 1.2
    highest = max(upper["INP"], upper["INN"])
    for net in ("INP", "INN"):
        block.vline(MET3, riser_x[net], lowest, highest, 0.4)
        for mirror in (False, True):
            block.hline(MET2, 0, riser_x[net], cg[(net, mirror)], 0.32)
            block.via2(riser_x[net], cg[(net, mirror)])

    # degeneration, below the sinks
    rs_y = -23.0
    block.place("tia_rs", 0, rs_y)
    for net in ("srcp", "srcn"):
        x = riser_x[net]
        block.stack(x, rs_y + 3.1, 3)
        block.vline(MET3, x, rs_y + 3.1, sink_rows[0][0] + 0.4, 0.4)
        block.rect(MET1, x - 1.4, rs_y - 4.12, x + 1.4, rs_y - 4.6)

    # sink reference on the right, VBN line over the first sink row
    block.vline(MET3, 0, sink_rows[1][0] + 2.275, sink_rows[0][0] + 2.275, 0.4)
    ref_x, ref_y = 15.5, sink_rows[0][0]
    block.place("tia_sref", ref_x, ref_y)
    block.rect(MET1, ref_x - 0.51, ref_y + 2.0, ref_x - 0.28, ref_y + 2.435)
    block.rect(MET1, ref_x - 0.51, ref_y + 2.115, ref_x + 0.16, ref_y + 2.435)
    block.via1(ref_x, ref_y + 2.275)
    block.hline(MET2, -ref_x + 2.5, ref_x, ref_y + 2.275, 0.32)
    block.label("VBN", MET2, ref_x / 2, ref_y + 2.275)
    rsr_y = -20.0
    block.place("tia_rsr", ref_x + 0.395, rsr_y)
    block.via1(ref_x + 0.395, ref_y - 1.0)
    block.via1(ref_x + 0.395, rsr_y + 5.6)
    block.vline(MET2, ref_x + 0.395, rsr_y + 5.6, ref_y - 1.0, 0.32)
    block.vline(MET1, ref_x + 0.395, -27.5, rsr_y - 4.6, 0.25)

    # gate-bias replica on the left, above its resistor: the diode part and,
    # beside it, the part switched off in HL; sources left, drains right
    rep_x, rep_y = -18.9, 4.1
    repl_xs = [rep_x + 2.6 + 1.58 * k for k in range(3)]
    repl_x = repl_xs[0]
    block.place("tia_rep", rep_x, rep_y)
    block.rect(MET1, rep_x + 0.105, rep_y + 0.4, rep_x + 0.335, rep_y + 1.39)
    for x in [rep_x] + repl_xs:
        if x != rep_x:
            block.place("tia_rep", x, rep_y)
        block.via1(x - 0.22, rep_y - 0.25)
        block.via1(x + 0.22, rep_y + 0.25)

        # the lone contact pads are under the met1 minimum area
        block.rect(MET1, x - 0.145, rep_y - 1.55, x + 0.145, rep_y - 1.16)
    block.rect(MET1, repl_xs[0] - 0.145, rep_y + 1.16, repl_xs[-1] + 0.145, rep_y + 1.39)
    block.hline(MET2, rep_x - 0.38, repl_xs[-1] - 0.06, rep_y - 0.25, 0.32)

    # its resistor, both ends at the bottom: srep up the left, VSS on the rail
    rrep_y, rrep_end = -14.125, -28.0
    block.place("tia_rrep", rep_x, rrep_y)
    end = rep_x - 2.835
    for y in (rrep_end - 0.4, rrep_end + 0.4):
        block.mcon(end, y)
    block.rect(MET1, end - 0.3, rrep_end - 0.6, end + 0.3, rrep_end + 0.6)
    block.via1(end, rrep_end)
    block.vline(MET2, end, rrep_end, rep_y - 0.25, 0.32)
    block.hline(MET2, end, rep_x - 0.22, rep_y - 0.25, 0.32)
    for x in (rep_x + 2.4, rep_x + 3.27):
        block.mcon(x, -27.95)

    # gate resistors at the outer edges, VBCG around the bottom
    rg_x, rg_y = 25.0, -1.5
    rail = -29.5
    for side in (-1, 1):
        x = side * rg_x
        block.place("tia_rg", x, rg_y)
        block.stack(x, rg_y + 21.0, 4)
        block.hline(MET4, min(x, side * 20.5), max(x, side * 20.5), rg_y + 21.0, 0.6)
        block.via1(x, rg_y - 21.0)
        block.vline(MET2, x, rail, rg_y - 21.0, 0.32)
    block.hline(MET2, -rg_x, rg_x, rail, 0.32)
    block.hline(MET2, -rg_x, repl_xs[-1] + 0.38, rep_y + 0.25, 0.32)
    block.vline(MET2, -rg_x, rail, rep_y + 0.25, 0.32)
    block.label("VBCG", MET2, 0, rail)

    # VSS rail on the ring of the degeneration resistors
    block.hline(MET1, rep_x - 0.6, ref_x + 1.5, -27.95, 0.9)
    for x in (-3.0, -1.5, 0.0, 1.5, 3.0):
        block.mcon(x, rs_y - 4.745)
    block.label("VSS", MET1, 0, -27.95)

    # ports of the signal path
    block.label("INP", MET2, 2.0, upper["INP"])
    block.label("INN", MET2, -2.0, upper["INN"])
    block.label("OUTP1", MET3, -0.945, 3.0)
    block.label("OUTN1", MET3, 0.945, 3.0)

    # ------------------------------------------------------------------------
    # High-light mode
    # ------------------------------------------------------------------------

    # HL sinks in one row below the VSS rail, p n n p, each unit two 5 um
    # fingers on a shared drain; the row is mirrored so that the gate line
    # faces the switches
    hl_buses = {"INP": 1.2, "srchp": 0.4, "srchn": -0.4, "INN": -1.2}
    hl_nets = {"p": ["srchp", "INP", "srchp"], "n": ["srchn", "INN", "srchn"]}
    hl_riser = {"INP": 3.3, "INN": -3.3, "srchp": -1.3, "srchn": 1.3}
    hl_roles = ["D", "p", "n", "n", "p", "D"]
    xs, _ = unit_row(block, "tia_sinkh", 2.1, hl_roles, HL_ROW, [-0.48, 0, 0.48], hl_nets,
                     hl_buses, (1.135, 3.37), mirror=True)
    gatehl_y = HL_ROW - 3.85
    gate_lines(block, xs, hl_roles, HL_ROW, (0.24, 2.775), {"p": -3.85, "n": -3.85},
               {"p": [0.0], "n": [0.0]}, -1)
    for net, offset in hl_buses.items():
        block.hline(MET2, min(hl_riser[net], 0), max(hl_riser[net], 0), HL_ROW + offset, 0.32)
        block.via2(hl_riser[net], HL_ROW + offset)
    block.via2(0, gatehl_y)
    block.via3(0, gatehl_y)

    # their degeneration, p n n p, bottoms on the ring
    rsh_y = -40.0
    block.place("tia_rsh", 0, rsh_y)
    for net, xs_net, dy in (("srchp", (-4.995, 4.995), 2.2), ("srchn", (-1.665, 1.665), 1.2)):
        for x in xs_net:
            block.via1(x, rsh_y + dy)
        block.hline(MET2, xs_net[0] - 0.16, xs_net[1] + 0.16, rsh_y + dy, 0.32)
        block.via2(hl_riser[net], rsh_y + dy)
    block.vline(MET3, hl_riser["srchp"], rsh_y + 2.2, HL_ROW + 0.4, 0.4)
    block.vline(MET3, hl_riser["srchn"], rsh_y + 1.2, HL_ROW - 0.4, 0.4)
    block.rect(MET1, -6.4, rsh_y - 3.43, 6.4, rsh_y - 2.0)
    for x in (-6.0, -3.0, 0.0, 3.0, 6.0):
        block.mcon(x, rsh_y - 3.345)

    # mode switches in one row, tracks above them on m3
    logic_y = -66.0
    order = ["gatehl", "VSS", "HLB", "HL", "VBN", "VBCG", "gatell", "VDD"]
    tracks = {net: logic_y + 2.4 + 0.9 * k for k, net in enumerate(order)}
    switches = [("tia_logn", ("HL", "VSS", "HLB")), ("tia_logn", ("HL", "VBN", "gatehl")),
                ("tia_logn", ("HLB", "VSS", "gatehl")), ("tia_logn", ("HLB", "VBCG", "gatell")),
                ("tia_logn", ("HL", "VSS", "gatell"))]
    xs = [-8.0 + 2.6 * k for k in range(len(switches))]
    xs += [xs[-1] + 3.6 + 1.58 * k for k in range(3)]
    switches += [("tia_logp", ("HL", "VDD", "HLB")), ("tia_logp", ("HLB", "VBN", "gatehl")),
                 ("tia_logp", ("HL", "VBCG", "gatell"))]
    reach = {net: [] for net in order}
    for x, (name, nets) in zip(xs, switches):
        height = 0.89 if name == "tia_logn" else 0.935
        for net, points in logic_device(block, name, x, logic_y, nets, tracks, height).items():
            reach[net] += points
    tie_ring(block, xs[0], logic_y)
    tie_ring(block, xs[5], logic_y)

    # exits: gatehl up to the HL sinks, VBN to its rail, VBCG down from its
    # rail, and VDD, HLB and gatell up the left edge
    exits = {"gatehl": 0.0, "VBN": 14.0, "VBCG": -rg_x, "VDD": -27.0, "HLB": -28.0,
             "gatell": -26.0, "VSS": -19.0}
    for net, points in reach.items():
        ends = points + ([exits[net]] if net in exits else [])
        block.hline(MET3, min(ends) - 0.3, max(ends) + 0.3, tracks[net], 0.4)
    for net in ("gatehl", "VBN", "VDD", "HLB", "gatell"):
        block.via3(exits[net], tracks[net])
    block.vline(MET4, 0, tracks["gatehl"], gatehl_y, 0.4)
    block.vline(MET2, -rg_x, tracks["VBCG"], rail, 0.32)
    block.via2(-rg_x, tracks["VBCG"])
    vbn_y = sink_rows[0][0] + 2.275
    block.vline(MET4, exits["VBN"], tracks["VBN"], vbn_y, 0.4)
    block.via3(exits["VBN"], vbn_y)
    block.via2(exits["VBN"], vbn_y)
    block.label("HL", MET3, xs[0], tracks["HL"])

    # VSS of the switches and of the HL degeneration joined in metal to the rail
    vss_x = -19.0
    block.via3(vss_x, tracks["VSS"])
    block.vline(MET4, vss_x, tracks["VSS"] - 0.2, -27.95, 0.4)
    block.stack(vss_x, -27.95, 4)
    block.hline(MET4, vss_x, -6.0, rsh_y - 2.7, 0.4)
    block.stack(-6.0, rsh_y - 2.7, 4)

    # replica part gate
    gatell_y = rep_y + 3.1
    block.route("gatell", MET4, [(exits["gatell"], tracks["gatell"]), (exits["gatell"], gatell_y),
                                 (repl_x, gatell_y)], 0.4)
    block.vline(MET1, repl_x, rep_y + 1.16, gatell_y, 0.23)
    block.stack(repl_x, gatell_y, 4)

    # VDD from the left edge onto the top bus
    block.vline(MET4, exits["VDD"], tracks["VDD"], top, 0.4)
    block.hline(MET2, exits["VDD"] - 0.2, -22, top, 0.8)
    block.via2(exits["VDD"], top)
    block.via3(exits["VDD"], top)

    # RD twins right above RD, their switches above them. Each riser leaves
    # the RD contact outwards, so the two stay 5 um apart and short.
    block.place("tia_rt", 0, twin_y)
    for net, side in (("OUTP1", -1), ("OUTN1", 1)):
        x = riser_x[net]
        block.route(net + "_twin", MET3, [(x, rd_y - 3.5), (side * 2.6, rd_y - 3.5),
                                          (side * 2.6, twin_y - 1.3)], 0.4)
        block.stack(side * 2.6, twin_y - 1.3, 3)
    block.vline(MET2, 0, top, switch_y + 0.7, 0.6)
    block.hline(MET2, -twin_x - 0.64, twin_x + 0.64, switch_y + 0.7, 0.32)
    # one well under both switches, which sit closer than the well spacing
    block.rect(NWELL, -twin_x - 1.315, switch_y - 3.595, twin_x + 1.315, switch_y + 3.595)
    gates = []
    for x in (-twin_x, twin_x):
        block.place("tia_sw", x, switch_y)
        for dx in (-0.48, 0.48):
            block.via1(x + dx, switch_y + 0.7)
        block.via1(x, switch_y - 1.3)
        block.vline(MET2, x, twin_y + 1.3, switch_y - 1.3, 0.32)
        block.via1(x, twin_y + 1.3)

        # gates of both fingers joined round the left, the ring on the sources
        gx = x - 0.9
        gates.append(gx)
        block.rect(MET1, gx - 0.115, switch_y - 2.935, x - 0.095, switch_y - 2.705)
        block.rect(MET1, gx - 0.115, switch_y + 2.705, x + 0.385, switch_y + 2.935)
        block.vline(MET1, gx, switch_y - 2.935, hlb_y, 0.23)
        block.stack(gx, hlb_y, 3)
        block.mcon(x + 1.05, switch_y)
        block.rect(MET1, x + 0.365, switch_y - 0.15, x + 1.2, switch_y + 0.15)
    block.vline(MET4, exits["HLB"], tracks["HLB"], hlb_y, 0.4)
    block.via3(exits["HLB"], hlb_y)
    block.hline(MET3, exits["HLB"] - 0.3, max(gates) + 0.3, hlb_y, 0.4)

    for first, second in (("top-1", "top1"), ("bottom-1", "bottom1")):
        if abs(block.routes[first] - block.routes[second]) > 1e-6:
            print(f"draw.py: warning: routes {first} and {second} differ in length",
                  file=sys.stderr)
    block.write()
    return block


# ----------------------------------------------------------------------------
# postamp
# ----------------------------------------------------------------------------

def postamp():
    block = Block("postamp")

    # input pair, Dm A B B A A B B A Dm, A = xinp; each drain shared by two fingers
    roles = ["D", "p", "n", "n", "p", "p", "n", "n", "p", "D"]
    nets = {"p": ["tail", "OUTN", "tail"], "n": ["tail", "OUTP", "tail"]}
    buses = {"OUTN": 1.05, "OUTP": 0.35, "tail": -0.85}
    xs, _ = unit_row(block, "pa_pair", 2.1, roles, 0, [-0.48, 0, 0.48], nets, buses,
                     (1.135, 2.37))
    lines = {"p": 2.85, "n": 3.45}
    gate_lines(block, xs, roles, 0, (0.24, 1.775), lines, {"p": [-1.0], "n": [1.0]})
    block.label("INP", MET2, -1.0, lines["p"])
    block.label("INN", MET2, 1.0, lines["n"])

    # loads, Dm RLp RLn Dm
    rl_y = 8.4
    block.place("pa_rl", 0, rl_y)
    for x in (-2.835, 2.835):
        block.rect(LI, x - 0.705, rl_y + 3.6, x + 0.705, rl_y + 4.2)
        block.rect(LI, x - 0.705, rl_y - 4.2, x + 0.705, rl_y - 3.6)
    for x, net in ((-0.945, "OUTP"), (0.945, "OUTN")):
        block.stack(x, rl_y - 2.6, 3)
        block.vline(MET3, x, buses[net], rl_y - 2.6, 0.4)
        block.via2(x, buses[net])
        block.label(net, MET3, x, 2.0)
    block.rect(MET1, -1.6, rl_y + 2.0, 1.6, rl_y + 3.65)
    block.label("VDD", MET1, 0, rl_y + 2.8)

    # tail, one row of 35 fingers, and its reference on the right
    tail_y = -6.0
    block.place("pa_tail", 0, tail_y)
    strips = [-13.825 + 0.79 * k for k in range(36)]
    for k, x in enumerate(strips):
        block.via1(x, tail_y + (0.6 if k % 2 else -0.6))
    block.hline(MET2, strips[1] - 0.16, strips[-1] + 0.16, tail_y + 0.6, 0.32)
    block.hline(MET2, -14.395, 14.395, tail_y - 0.6, 0.32)
    for x in (-2.1, 2.1):
        block.via2(x, tail_y + 0.6)
        block.vline(MET3, x, tail_y + 0.6, buses["tail"], 0.4)
        block.via2(x, buses["tail"])

    ref_x = 16.5
    block.place("pa_ref", ref_x, tail_y)
    block.rect(MET1, -13.66, tail_y + 2.16, ref_x + 0.23, tail_y + 2.39)
    block.rect(MET1, ref_x - 0.51, tail_y + 2.0, ref_x - 0.28, tail_y + 2.39)
    block.rect(LI, ref_x + 0.31, tail_y - 0.3, ref_x + 1.05, tail_y + 0.3)
    block.label("VBN", MET1, ref_x - 2.0, tail_y + 2.275)

    # VSS on the bottom of the tail ring and up its sides to the source bus
    rail = tail_y - 2.785
    block.hline(MET1, -14.565, ref_x + 1.05, rail, 0.23)
    for x in [-13.0 + 2.0 * k for k in range(14)] + [ref_x - 0.5, ref_x + 0.5]:
        block.mcon(x, rail)
    for x in (-14.395, 14.395):
        block.via1(x, tail_y - 0.6)
        block.vline(MET1, x, rail, tail_y - 0.6, 0.32)
        block.mcon(x, tail_y - 1.4)
    block.label("VSS", MET1, 0, rail)

    block.write()
    return block


if __name__ == "__main__":
    tia_input()
    postamp()
