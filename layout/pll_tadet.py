"""Layout of the time-amplified detector, drawn on the SKY130 layers with klayout.db."""

import argparse
import math
import pathlib
import sys

import klayout.db as db

# time amplifier capacitors in MIM units for each channel
NODE_B_BASE = 24
NODE_B_SEGMENTS = [10, 12, 15, 16, 21, 24, 30]
NODE_A_UNITS = 16
ARRAY_ROWS = 14
ARRAY_UNIT = 1.62
SWITCH_PER_UNIT = 0.25

GRID = 0.005
MIN_WIDTH = 0.42
FOLD_ERROR = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "poly_res": (66, 13), "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# wells and implants
IMPLANT = 0.125
NWELL_PDIFF = 0.18

# poly and contacts
POLY_END = 0.13
POLY_SPACE = 0.21
CONTACT = 0.17
CONTACT_SPACE = 0.17
LICON_DIFF = 0.06
LICON_GATE = 0.055
LICON_TAP = 0.12
POLY_PAD = (0.27, 0.33)
NPC_LICON = 0.1
LI_WIDTH = 0.17
LI_END = 0.08
SD_END = 0.29
SD_INNER = 0.28
RAIL = 0.48
RES_W = 0.35

# cuts: size, spacing, pad below, pad above (square pads, sized for enclosure and area)
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.25, 0.29),
    "via": ("met1", "met2", 0.15, 0.17, 0.32, 0.32),
    "via2": ("met2", "met3", 0.20, 0.20, 0.37, 0.49),
    "via3": ("met3", "met4", 0.20, 0.20, 0.49, 0.49),
}
STACK = ["li", "met1", "met2", "met3", "met4"]

# metal-insulator-metal capacitor
CAPM_MET3 = 0.14
CAPM_VIA3 = 0.14
BOTTOM_SPACE = 1.2
MIM_UNIT = 2.3

# gate cells
TAP_HEIGHT = 0.41
TAP_GAP = 0.29
GATE_GAP = 0.8
PAD_RISE = 0.365
GATE_SD = POLY_PAD[0] + POLY_SPACE - 0.15
# The output crosses the input pads' row on met1 at the left end, so its region is long
# enough to keep that wire a met1 space from the first pad.
OUTPUT_SD = 0.5


def fold(width, most):
    """Fewest fingers of one width on a 0.01 um grid, no wider than most, that make up width.

    Where no such fold keeps a finger at MIN_WIDTH or more, the total may miss width by up to
    FOLD_ERROR, which LVS accepts, rather than draw fingers that Magic refuses.
    """
    for error in (0, FOLD_ERROR):
        for fingers in range(math.ceil(round(width / most, 6)), 200):
            finger = round(width / fingers, 2)
            if finger < MIN_WIDTH - 1e-9:
                break
            if finger <= most + 1e-9 and abs(finger * fingers - width) <= error * width + 1e-9:
                return fingers, finger
    raise ValueError(f"no fold of {width} um into fingers of {MIN_WIDTH} to {most} um")


def grid(value):
    units = round(value * 1000)
    if units % round(GRID * 1000):
        raise ValueError(f"{value:.4f} um is off the {GRID} um grid")
    return units / 1000


def snap(value):
    return math.floor(round(value * 1000) / (GRID * 1000)) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {}

    def layer(self, key):
        if key not in self.index:
            self.index[key] = self.layout.layer(*key)
        return self.index[key]

    def cell(self, name):
        return self.layout.create_cell(name)


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((grid(x1), grid(x2)))
    y1, y2 = sorted((grid(y1), grid(y2)))
    cell.shapes(DRAW.layer(LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def centred(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, layer, points, width):
    """Manhattan path with square ends half a width past its end points."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{layer} wire bends off axis at ({x2}, {y2})")
        box(cell, layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
            max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def via(cell, name, x, y, below=True, above=True):
    lower, upper, size, _, pad_below, pad_above = CUTS[name]
    centred(cell, name, x, y, size)
    if below:
        centred(cell, lower, x, y, pad_below)
    if above:
        centred(cell, upper, x, y, pad_above)


def stack(cell, x, y, bottom, top):
    """Cuts from one routing layer up to another, with every pad between."""
    cuts = [name for name, spec in CUTS.items()
            if STACK.index(bottom) <= STACK.index(spec[0]) < STACK.index(top)]
    for name in cuts:
        via(cell, name, x, y)


def port(cell, layer, name, x, y, size=0.14):
    centred(cell, layer, x, y, size)
    text = db.DText(name, db.DTrans(db.DVector(grid(x), grid(y))))
    cell.shapes(DRAW.layer(LABELS[layer])).insert(text)
    cell.shapes(DRAW.layer(PINS[layer])).insert(text)
    half = size / 2
    cell.shapes(DRAW.layer(PINS[layer])).insert(db.DBox(grid(x - half), grid(y - half),
                                                        grid(x + half), grid(y + half)))


def row(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, int(round(stop - start - size, 6) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2) + size / 2
    return [first + index * (size + space) for index in range(count)]


# devices

def mos(cell, kind, x, y, w, l, fingers=1, sd=None, contacts=None, poly_below=POLY_END,
        poly_above=POLY_END):
    """MOS device of fingers of width w each, diffusion from (x, y) to the right.

    sd gives the length of each source or drain region, ends first and last.
    Returns the gate centres, the region centres and the diffusion box.
    """
    finger = grid(w)
    sd = sd or [SD_END] + [SD_INNER] * (fingers - 1) + [SD_END]
    contacts = contacts or [True] * (fingers + 1)
    if len(sd) != fingers + 1 or len(contacts) != fingers + 1:
        raise ValueError("one region length and contact flag for each source and drain")

    gates, columns = [], []
    edge = x
    for index, length in enumerate(sd):
        if index == 0:
            columns.append(edge + SD_END - LICON_GATE - CONTACT / 2)
        elif index == fingers:
            columns.append(edge + length - SD_END + LICON_GATE + CONTACT / 2)
        else:
            columns.append(edge + length / 2)
        edge += length
        if index < fingers:
            gates.append(edge + l / 2)
            edge += l
    right = edge

    box(cell, "diff", x, y, right, y + finger)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + finger + IMPLANT)
    if kind == "p":
        box(cell, "nwell", x - NWELL_PDIFF, y - NWELL_PDIFF, right + NWELL_PDIFF,
            y + finger + NWELL_PDIFF)
    for gate in gates:
        box(cell, "poly", gate - l / 2, y - poly_below, gate + l / 2, y + finger + poly_above)

    licons = row(y + LICON_DIFF, y + finger - LICON_DIFF, CONTACT, CONTACT_SPACE)
    for column, contacted in zip(columns, contacts):
        if not contacted:
            continue
        for centre in licons:
            centred(cell, "licon", column, centre, CONTACT)
        box(cell, "li", column - LI_WIDTH / 2, licons[0] - CONTACT / 2 - LI_END,
            column + LI_WIDTH / 2, licons[-1] + CONTACT / 2 + LI_END)
    return {"gates": gates, "columns": columns, "box": (x, y, right, y + finger),
            "li": (licons[0] - CONTACT / 2 - LI_END, licons[-1] + CONTACT / 2 + LI_END)}


def poly_pads(cell, xs, y, l=0.15):
    """Gate contacts centred on (x, y) for each x, under one npc band."""
    width, height = max(POLY_PAD[0], l), POLY_PAD[1]
    for x in xs:
        centred(cell, "poly", x, y, width, height)
        centred(cell, "licon", x, y, CONTACT)
        centred(cell, "li", x, y, LI_WIDTH, CONTACT + 2 * LI_END)
    reach = CONTACT / 2 + NPC_LICON
    box(cell, "npc", min(xs) - reach, y - reach, max(xs) + reach, y + reach)


def tap_strip(cell, kind, x1, x2, y, height=TAP_HEIGHT):
    """Substrate (p) or well (n) tap from x1 to x2, bottom at y, contacted to met1."""
    box(cell, "tap", x1, y, x2, y + height)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + height + IMPLANT)
    if kind == "n":
        box(cell, "nwell", x1 - NWELL_PDIFF, y - NWELL_PDIFF, x2 + NWELL_PDIFF,
            y + height + NWELL_PDIFF)
    middle = y + height / 2
    licons = row(x1 + LICON_TAP, x2 - LICON_TAP, CONTACT, CONTACT_SPACE)
    for centre in licons:
        centred(cell, "licon", centre, middle, CONTACT)
    box(cell, "li", licons[0] - CONTACT / 2 - LI_END, middle - CONTACT / 2 - LI_END / 2,
        licons[-1] + CONTACT / 2 + LI_END, middle + CONTACT / 2 + LI_END / 2)
    for centre in row(licons[0] - CONTACT / 2, licons[-1] + CONTACT / 2, CONTACT,
                      CUTS["mcon"][3]):
        via(cell, "mcon", centre, middle, below=False, above=False)
    box(cell, "met1", x1, middle - RAIL / 2, x2, middle + RAIL / 2)
    return middle


def guard_ring(cell, kind, x1, y1, x2, y2, width=TAP_HEIGHT):
    """Tap ring whose inner edge is the box (x1, y1, x2, y2), met1 over it."""
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    tap_strip(cell, kind, outer[0], outer[2], outer[1], width)
    tap_strip(cell, kind, outer[0], outer[2], y2, width)
    for left in (outer[0], x2):
        box(cell, "tap", left, y1, left + width, y2)
        middle = left + width / 2
        licons = row(y1 + LICON_TAP, y2 - LICON_TAP, CONTACT, CONTACT_SPACE)
        for centre in licons:
            centred(cell, "licon", middle, centre, CONTACT)
        box(cell, "li", middle - CONTACT / 2 - LI_END / 2, y1 - width / 2,
            middle + CONTACT / 2 + LI_END / 2, y2 + width / 2)
        for centre in row(y1 + 0.2, y2 - 0.2, CONTACT, CUTS["mcon"][3]):
            via(cell, "mcon", middle, centre, below=False, above=False)
        box(cell, "met1", middle - RAIL / 2, y1, middle + RAIL / 2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    for left in (outer[0], x2):
        box(cell, implant, left - IMPLANT, y1, left + width + IMPLANT, y2)
    return outer


def mim(cell, x, y, side=MIM_UNIT):
    """cap_mim_m3_1 of side by side um, capm from (x, y); met3 bottom, met4 top."""
    box(cell, "capm", x, y, x + side, y + side)
    box(cell, "met3", x - CAPM_MET3, y - CAPM_MET3, x + side + CAPM_MET3, y + side + CAPM_MET3)
    size, space = CUTS["via3"][2], CUTS["via3"][3]
    centres = row(x + CAPM_VIA3, x + side - CAPM_VIA3, size, space)
    for cx in centres:
        for cy in row(y + CAPM_VIA3, y + side - CAPM_VIA3, size, space):
            centred(cell, "via3", cx, cy, size)
    box(cell, "met4", x, y, x + side, y + side)
    return {"centre": (x + side / 2, y + side / 2)}


def mim_row(cell, x, y, count, side=MIM_UNIT, tab=0.9):
    """A row of MIM units with one met4 top plate and a met3 tab below each bottom plate.

    Returns the top plate's strap box and the centre of each bottom plate's via2.
    """
    pitch = side + 2 * CAPM_MET3 + BOTTOM_SPACE
    bottoms = []
    for index in range(count):
        left = x + index * pitch
        mim(cell, left, y, side)
        middle = left + side / 2
        pad = CUTS["via2"][5]
        box(cell, "met3", middle - pad / 2, y - CAPM_MET3 - tab, middle + pad / 2, y - CAPM_MET3)
        via(cell, "via2", middle, y - CAPM_MET3 - tab + pad / 2)
        bottoms.append((middle, y - CAPM_MET3 - tab + pad / 2))
    strap = (x, y + side / 2 - 0.5, x + (count - 1) * pitch + side, y + side / 2 + 0.5)
    box(cell, "met4", *strap)
    return {"strap": strap, "bottoms": bottoms, "right": x + (count - 1) * pitch + side}


# logic rows

# Every gate sits in a row of one height: nfets grow up from the substrate tap, pfets down from
# the well tap, and a gate wider than a row's finger is folded into fingers of equal width.
N_MAX = 1.5
P_MAX = 3.0
Y_N = TAP_HEIGHT + TAP_GAP
Y_PAD = Y_N + N_MAX + PAD_RISE
Y_P_TOP = Y_N + N_MAX + GATE_GAP + P_MAX
Y_NTAP = Y_P_TOP + TAP_GAP
ROW_HEIGHT = Y_NTAP + TAP_HEIGHT
VSS_RAIL = TAP_HEIGHT / 2
VDD_RAIL = Y_NTAP + TAP_HEIGHT / 2
GATE_MARGIN = 0.3

# row routing: met2 stubs from the pins up or down to met3 tracks
TRACK_WIDTH = 0.33
TRACK_SPACE = 0.3
TRACK_PITCH = 0.65
STUB_WIDTH = 0.14
# A track's met3 is at least 0.75 um long for met3's minimum area. A stub shorter than
# STUB_NOTCH would leave a slot under met2's spacing between its two cut pads, so it is drawn as
# wide as the pads.
TRACK_LEAST = 0.42
STUB_NOTCH = 0.49
STUB_FILL = 0.26


def gate_spec(nmos, pmos, inputs, wn, wp, l=0.15):
    """One gate of a row.

    nmos and pmos name the net of each source or drain region, left to right, with None for a
    region left uncontacted; both have the output y at the left end, where it crosses on met1.
    inputs names the input of each finger, and wn and wp are the widths of each finger.
    """
    for width, most in ((wn, N_MAX), (wp, P_MAX)):
        if grid(width) > most:
            raise ValueError(f"a finger of {width} um is wider than the row's {most} um")
    return {"nmos": nmos, "pmos": pmos, "inputs": inputs, "wn": grid(wn), "wp": grid(wp),
            "l": l}


def inverter(wn=0.42, wp=0.84, l=0.15):
    fingers = max(math.ceil(round(wn / N_MAX, 6)), math.ceil(round(wp / P_MAX, 6)))
    nmos = ["y" if index % 2 == 0 else "vss" for index in range(fingers + 1)]
    pmos = ["y" if index % 2 == 0 else "vdd" for index in range(fingers + 1)]
    return gate_spec(nmos, pmos, ["a"] * fingers, wn / fingers, wp / fingers, l)


def nand2(wn=0.84, wp=0.84):
    return gate_spec(["y", None, "vss"], ["y", "vdd", "y"], ["a", "b"], wn, wp)


def nand3(wn=1.26, wp=0.84):
    return gate_spec(["y", None, None, "vss"], ["y", "vdd", "y", "vdd"], ["a", "b", "c"], wn, wp)


def nor3(wn=0.84, wp=3):
    return gate_spec(["y", "vss", "y", "vss"], ["y", None, None, "vdd"], ["a", "b", "c"], wn, wp)


def draw_gate(cell, x, spec):
    """Devices, gate contacts and output of one gate with its left edge at x.

    Returns the gate's right edge and the place of each pin on met1.
    """
    nmos, pmos, inputs = spec["nmos"], spec["pmos"], spec["inputs"]
    wn, wp, l = spec["wn"], spec["wp"], spec["l"]
    fingers = len(inputs)
    sd = [OUTPUT_SD] + [GATE_SD] * (fingers - 1) + [SD_END]
    x0 = x + GATE_MARGIN
    y_p = Y_P_TOP - wp
    n = mos(cell, "n", x0, Y_N, wn, l, fingers, sd, [net is not None for net in nmos])
    p = mos(cell, "p", x0, y_p, wp, l, fingers, sd, [net is not None for net in pmos])
    for gate in n["gates"]:
        box(cell, "poly", gate - l / 2, Y_N + wn, gate + l / 2, y_p)

    # inputs, fingers of one input joined by a poly bar
    pins = {}
    for net in dict.fromkeys(inputs):
        index = [i for i, name in enumerate(inputs) if name == net]
        if index != list(range(index[0], index[-1] + 1)):
            raise ValueError(f"the fingers of input {net} are not side by side")
        gates = [n["gates"][i] for i in index]
        if len(gates) > 1:
            box(cell, "poly", gates[0] - l / 2, Y_PAD - POLY_PAD[1] / 2, gates[-1] + l / 2,
                Y_PAD + POLY_PAD[1] / 2)
        pins[net] = (gates[0], Y_PAD)
    contacts = [x_pin for x_pin, _ in pins.values()]
    poly_pads(cell, contacts, Y_PAD, l)
    for x_pin in contacts:
        via(cell, "mcon", x_pin, Y_PAD, below=False)

    # rails and output
    n_mid = Y_N + wn / 2
    p_mid = y_p + wp / 2
    for column, net in zip(n["columns"], nmos):
        if net == "vss":
            box(cell, "li", column - LI_WIDTH / 2, VSS_RAIL, column + LI_WIDTH / 2, n["li"][1])
        elif net == "y":
            via(cell, "mcon", column, n_mid, below=False)
    for column, net in zip(p["columns"], pmos):
        if net == "vdd":
            box(cell, "li", column - LI_WIDTH / 2, p["li"][0], column + LI_WIDTH / 2, VDD_RAIL)
        elif net == "y":
            via(cell, "mcon", column, p_mid, below=False)
    out = [c for c, net in zip(n["columns"], nmos) if net == "y"]
    out_p = [c for c, net in zip(p["columns"], pmos) if net == "y"]
    wire(cell, "met1", [(out[0], n_mid), (out[0], p_mid)], 0.23)
    if len(out) > 1:
        wire(cell, "met1", [(out[0], n_mid), (out[-1], n_mid)], 0.29)
    if len(out_p) > 1:
        wire(cell, "met1", [(out_p[0], p_mid), (out_p[-1], p_mid)], 0.29)
    pins["y"] = (out[0], p_mid)
    return {"right": n["box"][2] + GATE_MARGIN, "pins": pins}


def narrow_via(cell, name, x, y):
    """A cut with pads no wider than the rules need across a vertical met2 stub."""
    lower, upper, size, _, _, _ = CUTS[name]
    across, along = {"via": ((0.055, 0.085), (0.055, 0.085)),
                     "via2": ((0.04, 0.085), (0.065, 0.065))}[name]
    centred(cell, name, x, y, size)
    centred(cell, lower, x, y, size + 2 * across[0], size + 2 * across[1])
    centred(cell, upper, x, y, size + 2 * along[0], size + 2 * along[1])


def route_row(cell, nets, height):
    """Join the pins of each net: via1 on each pin, a met2 stub to the net's met3 track.

    Tracks are handed out left edge first; a net on a track ends a met3 space before the next.
    """
    route_lines(cell, nets, height, {}, margin=0)


def logic_row(name, gates, ports):
    """A row of gates side by side on shared rails and implants, routed over the cells.

    gates lists (spec, pins) with pins giving the net of each of the gate's pins.
    """
    cell = DRAW.cell(name)
    x = 0.0
    nets = {}
    for spec, connect in gates:
        drawn = draw_gate(cell, x, spec)
        if set(connect) != set(drawn["pins"]):
            raise ValueError(f"{name}: pins {sorted(drawn['pins'])} against {sorted(connect)}")
        for pin, place in drawn["pins"].items():
            nets.setdefault(connect[pin], []).append(place)
        x = drawn["right"]
    width = x

    # taps, wells and implants across the row
    tap_strip(cell, "p", 0.1, width - 0.1, 0.0)
    tap_strip(cell, "n", 0.1, width - 0.1, Y_NTAP)
    box(cell, "nwell", 0.1 - NWELL_PDIFF, Y_P_TOP - P_MAX - NWELL_PDIFF,
        width - 0.1 + NWELL_PDIFF, ROW_HEIGHT + NWELL_PDIFF)
    left, right = GATE_MARGIN - IMPLANT, width - GATE_MARGIN + IMPLANT
    box(cell, "nsdm", left, Y_N - IMPLANT, right, Y_N + N_MAX + IMPLANT)
    box(cell, "psdm", left, Y_P_TOP - P_MAX - IMPLANT, right, Y_P_TOP + IMPLANT)

    route_row(cell, nets, ROW_HEIGHT)
    for net in ports:
        port(cell, "met1", net, *nets[net][0])
    port(cell, "met1", "vss", width / 2, VSS_RAIL)
    port(cell, "met1", "vdd", width / 2, VDD_RAIL)
    return cell


def edge_gates(clk, rstb, q, prefix=""):
    """pll_tadet_edge: three long-gate inverters, the set nand3 and the nand2 latch."""
    def net(name):
        return prefix + name
    long = inverter(0.42, 0.84, 0.3)
    return [
        (long, {"a": clk, "y": net("d1")}),
        (long, {"a": net("d1"), "y": net("d2")}),
        (long, {"a": net("d2"), "y": net("d3")}),
        (nand3(), {"a": clk, "b": net("d3"), "c": rstb, "y": net("setb")}),
        (nand2(), {"a": net("setb"), "b": net("qn"), "y": q}),
        (nand2(), {"a": q, "b": rstb, "y": net("qn")}),
    ]


def channel_strip(name):
    """One input's logic: buffer pair, edge capture and arm drivers."""
    gates = [
        (inverter(1, 2), {"a": "ref", "y": "refb"}),
        (inverter(2, 4), {"a": "refb", "y": "ckr"}),
        *edge_gates("ckr", "rstb", "qr", "xer_"),
        (inverter(1, 2), {"a": "qr", "y": "ar1"}),
        (inverter(2, 4), {"a": "ar1", "y": "armr"}),
    ]
    return logic_row(name, gates, ["ref", "rstb", "qr", "armr"])


def single_gate(spec, inputs):
    def draw(name):
        pins = {pin: pin for pin in inputs + ["y"]}
        return logic_row(name, [(spec, pins)], inputs + ["y"])
    return draw


# MIM array

# Each channel's node B is one met3 bottom plate under all its units, so a channel's units sit at
# the capm spacing. Top plates are met4 strips, one for each run of a net down a column, and each
# run leaves by a met4 lane in the gap beside its column to a met3 bus below the array. The f
# channel is the mirror image of the r channel about a middle dummy column, so both nodes B and A
# see the same wiring, and no plate edge of one channel faces the other's.
ARRAY_COLUMNS = 12
UNIT_SPACE = 0.84
STRIP = 1.14  # met4 over a unit covers its via3 array and no more, for room to pass
LANE = 0.3
LANE_SPACE = 0.32
# Two lanes and their spaces fill the 1.58 um between the strips of a channel's neighbouring
# columns.
LANE_GAP = 1.1
# Magic keeps a capm 1.34 um from met3 of another net, so a channel's plate and the dummy
# columns' plates are 1.5 um apart at the capm.
PLATE_GAP = 1.5
PLATE_MARGIN = 0.5
DUMMY_VIA = 0.3
BRIDGE = 0.5

# node B terminals below the bottom row, then the buses
TERMINAL = 0.5
TERMINAL_DROP = 1.1
BUS_PITCH = 0.7
BUS_WIDTH = 0.33
BUS_CLEAR = 2.0
SEL_PITCH = 0.5
# Switch fingers go up to 1.6 um because a 1 um limit on the 0.01 um grid split the 6.25 and
# 7.75 um switches into fingers under 0.42 um.
SWITCH_FINGER = 1.6
RISER_PITCH = 0.7
KEEPER_DROP = 1.0

# Left half of each channel, bottom up and column by column: the net and its units there. The
# right half is the point image, filled in the same order with the rest of each net, so every
# column holds two runs at most and an odd net is off centre by its one extra unit.
ARRAY_RUNS = [("a", 8), ("seg6", 15), ("seg0", 5), ("seg1", 6), ("seg3", 8), ("short", 0),
              ("vss", 12), ("seg4", 10), ("seg5", 12), ("seg2", 8)]


def mim_plan(base, segments, node_a, rows=ARRAY_ROWS, columns=ARRAY_COLUMNS, runs=ARRAY_RUNS):
    """Top plate net of every unit of one channel by (row, column); "short" is a fill unit."""
    counts = {"a": node_a, "vss": base, **{f"seg{k}": count for k, count in enumerate(segments)}}
    counts["short"] = rows * columns - sum(counts.values())
    if columns % 2 or counts["short"] < 0 or set(counts) != {net for net, _ in runs}:
        raise ValueError(f"the array's runs do not fit {rows} x {columns} units")
    plan = {}
    for mirror in (False, True):
        place = 0
        for net, left in runs:
            for _ in range(counts[net] - left if mirror else left):
                i, j = place % rows, place // rows
                plan[(rows - 1 - i, columns - 1 - j) if mirror else (i, j)] = net
                place += 1
        if place != rows * columns // 2:
            raise ValueError(f"{place} units in a half of {rows * columns // 2}")
    for j in range(columns):
        if len(column_runs(plan, rows, j)) > 2:
            raise ValueError(f"column {j} holds more than two runs")
    return plan


def column_runs(plan, rows, j):
    """Runs of one net up column j as (net, first row, last row), fill units left out."""
    runs = []
    for i in range(rows):
        net = plan[(i, j)]
        if net == "short":
            continue
        if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
            runs[-1] = (net, runs[-1][1], i)
        else:
            runs.append((net, i, i))
    return runs


def array_columns(columns=ARRAY_COLUMNS):
    """(channel, channel column, capm left edge) of each column: dummy, r, dummy, f mirrored, dummy."""
    kinds = [("dummy", None)] + [("r", j) for j in range(columns)] + [("dummy", None)]
    kinds += [("f", j) for j in reversed(range(columns))] + [("dummy", None)]
    placed, x = [], 0.0
    for index, (channel, j) in enumerate(kinds):
        if index:
            x += ARRAY_UNIT + (LANE_GAP if channel == kinds[index - 1][0] else PLATE_GAP)
        placed.append((channel, j, round(x, 3)))
    return placed


def centroids(plan, rows=ARRAY_ROWS):
    """Offset in um of each net's centroid from the centre of its channel's columns."""
    placed = array_columns()
    pitch = ARRAY_UNIT + UNIT_SPACE
    places = {}
    for channel in "rf":
        xs = [x for kind, _, x in placed if kind == channel]
        middle = (min(xs) + max(xs) + ARRAY_UNIT) / 2
        for kind, j, x in placed:
            for i in range(rows):
                if kind == channel and plan[(i, j)] != "short":
                    places.setdefault(f"{plan[(i, j)]}_{channel}", []).append(
                        (x + ARRAY_UNIT / 2 - middle, (i - (rows - 1) / 2) * pitch))
    return {net: tuple(round(sum(p[k] for p in spots) / len(spots), 3) for k in (0, 1))
            for net, spots in sorted(places.items())}


def switch(cell, x, y, fingers, width):
    """nfet of fingers of width each, drain regions on a met1 strap, sources down to vss.

    Returns the drain strap's ends and height, the gate pad and the right edge.
    """
    sd = [SD_END] + [GATE_SD] * (fingers - 1) + [SD_END]
    device = mos(cell, "n", x, y, width, 0.15, fingers, sd)
    gates = device["gates"]
    y_pad = y + width + PAD_RISE
    for gate in gates:
        box(cell, "poly", gate - 0.075, y + width, gate + 0.075, y_pad)
    box(cell, "poly", gates[0] - 0.075, y_pad - POLY_PAD[1] / 2, gates[-1] + 0.075,
        y_pad + POLY_PAD[1] / 2)
    pad = gates[len(gates) // 2]
    poly_pads(cell, [pad], y_pad)
    middle = y + width / 2
    drains = device["columns"][1::2]
    for column in drains:
        via(cell, "mcon", column, middle, below=False, above=False)
    for column in device["columns"][0::2]:
        box(cell, "li", column - LI_WIDTH / 2, y - TAP_GAP - TAP_HEIGHT / 2,
            column + LI_WIDTH / 2, device["li"][1])
    return {"drain": (drains[0], drains[-1], middle), "pad": (pad, y_pad),
            "right": device["box"][2]}


def keeper(cell, riser, y_top, side):
    """Segment keeper pfet of 0.42 um with its drain under the riser and its gate pad above.

    The source lies on the given side of the drain. Returns the gate pad, the height of the
    drain's via and the source's contact below.
    """
    x = riser - 0.58 if side < 0 else riser - 0.15
    y = y_top - MIN_WIDTH
    device = mos(cell, "p", x, y, MIN_WIDTH, 0.15)
    gate = device["gates"][0]
    source, drain = device["columns"][::-side]
    y_gate = y_top + PAD_RISE
    box(cell, "poly", gate - 0.075, y_top, gate + 0.075, y_gate)
    poly_pads(cell, [gate], y_gate)
    via(cell, "mcon", gate, y_gate, below=False)
    y_drain = y + MIN_WIDTH / 2
    via(cell, "mcon", drain, y_drain, below=False)
    narrow_via(cell, "via", drain, y_drain)
    y_contact = y - 0.35
    box(cell, "li", source - LI_WIDTH / 2, y_contact - CONTACT / 2 - LI_END,
        source + LI_WIDTH / 2, device["li"][0])
    via(cell, "mcon", source, y_contact, below=False)
    return {"gate": (gate, y_gate), "drain": y_drain, "source": (source, y_contact)}


def array_unit(cell, x, y):
    """capm and via3 of one unit; its met3 and met4 are drawn with the plate and strips."""
    box(cell, "capm", x, y, x + ARRAY_UNIT, y + ARRAY_UNIT)
    size, space = CUTS["via3"][2], CUTS["via3"][3]
    for cx in row(x + CAPM_VIA3, x + ARRAY_UNIT - CAPM_VIA3, size, space):
        for cy in row(y + CAPM_VIA3, y + ARRAY_UNIT - CAPM_VIA3, size, space):
            centred(cell, "via3", cx, cy, size)


def strip(cell, cx, y_low, y_high):
    """met4 over units whose capm runs from y_low to y_high, a strip width across."""
    inset = (ARRAY_UNIT - STRIP) / 2
    box(cell, "met4", cx - STRIP / 2, y_low + inset, cx + STRIP / 2, y_high - inset)


def plate_via(cell, cx, y_via, y_strip):
    """A unit's top plate down to its own bottom plate: a via3 beside the capm, met4 to the strip."""
    pad = CUTS["via3"][2] + 2 * 0.065
    centred(cell, "via3", cx, y_via, CUTS["via3"][2])
    box(cell, "met4", cx - pad / 2, min(y_via - pad / 2, y_strip), cx + pad / 2,
        max(y_via + pad / 2, y_strip))


def lane_via(cell, x, y):
    """via3 from a lane onto its bus, with a met4 pad round the cut."""
    centred(cell, "via3", x, y, CUTS["via3"][2])
    centred(cell, "met4", x, y, CUTS["via3"][2] + 2 * 0.065)


def mim_array(name, base=NODE_B_BASE, segments=NODE_B_SEGMENTS, node_a=NODE_A_UNITS,
              rows=ARRAY_ROWS):
    """Both channels' node A and node B capacitors and the node B segment switches below."""
    cell = DRAW.cell(name)
    plan = mim_plan(base, segments, node_a, rows)
    placed = array_columns()
    pitch = ARRAY_UNIT + UNIT_SPACE
    y_of = [i * pitch for i in range(rows + 2)]
    y_capm_top = y_of[-1] + ARRAY_UNIT
    width = placed[-1][2] + ARRAY_UNIT
    channel_nets = ["vss", "a"] + [f"seg{k}" for k in range(len(segments))]
    # Each channel's buses lie under its own columns only, r and f at the same heights, so
    # the two channels' top plate nets never run side by side.
    bus_nets = ["vss"] + [f"{net}_{c}" for net in channel_nets[1:] for c in "rf"]
    y_bus = {net: -BUS_CLEAR - BUS_WIDTH / 2 - channel_nets.index(net.rsplit("_", 1)[0]
                                                                  if net != "vss" else net)
             * BUS_PITCH for net in bus_nets}
    reach = {}

    # units, top plates and lanes
    for channel, j, x in placed:
        cx = x + ARRAY_UNIT / 2
        for y in y_of:
            array_unit(cell, x, y)
        if channel == "dummy":
            strip(cell, cx, y_of[0], y_capm_top)
            continue
        for y, y_via in ((y_of[0], -DUMMY_VIA), (y_of[-1], y_capm_top + DUMMY_VIA)):
            strip(cell, cx, y, y + ARRAY_UNIT)
            plate_via(cell, cx, y_via, y + ARRAY_UNIT / 2)
        for i in range(rows):
            if plan[(i, j)] == "short":
                y = y_of[i + 1]
                strip(cell, cx, y, y + ARRAY_UNIT)
                plate_via(cell, cx, y - UNIT_SPACE / 2, y + ARRAY_UNIT / 2)
        sides = (1, -1) if channel == "r" else (-1, 1)
        for side, (net, first, last) in zip(sides, column_runs(plan, rows, j)):
            y_first, y_last = y_of[first + 1], y_of[last + 1] + ARRAY_UNIT
            strip(cell, cx, y_first, y_last)
            x_lane = cx + side * (STRIP / 2 + LANE_SPACE + LANE / 2)
            y_bridge = y_first + ARRAY_UNIT / 2
            box(cell, "met4", cx, y_bridge - BRIDGE / 2, x_lane + side * LANE / 2,
                y_bridge + BRIDGE / 2)
            bus = net if net == "vss" else f"{net}_{channel}"
            box(cell, "met4", x_lane - LANE / 2, y_bus[bus], x_lane + LANE / 2,
                y_bridge + BRIDGE / 2)
            lane_via(cell, x_lane, y_bus[bus])
            reach.setdefault(bus, []).append(x_lane)

    # bottom plates, one for each channel and one for each dummy column
    pieces = []
    for channel, j, x in placed:
        if pieces and pieces[-1][0] == channel and channel != "dummy":
            pieces[-1][2] = x + ARRAY_UNIT
        else:
            pieces.append([channel, x, x + ARRAY_UNIT])
    for channel, left, right in pieces:
        high = y_capm_top + (CAPM_MET3 if channel == "dummy" else PLATE_MARGIN)
        box(cell, "met3", left - CAPM_MET3, -PLATE_MARGIN, right + CAPM_MET3, high)
    terminals = {}
    for channel, j, x in placed:
        cx = x + ARRAY_UNIT / 2
        if channel == "dummy":
            centred(cell, "via3", cx, -DUMMY_VIA, CUTS["via3"][2])
        elif j == ARRAY_COLUMNS // 2:
            terminals[f"b_{channel}"] = (cx, -TERMINAL_DROP)
            box(cell, "met3", cx - TERMINAL / 2 - 0.1, -TERMINAL_DROP - TERMINAL / 2 - 0.1,
                cx + TERMINAL / 2 + 0.1, 0)
            lane_via(cell, cx, -TERMINAL_DROP)
            centred(cell, "met4", cx, -TERMINAL_DROP, TERMINAL)
            port(cell, "met4", f"b_{channel}", cx, -TERMINAL_DROP)

    # segment switches and keepers, the f row the mirror image of the r row
    y_sel = [y_bus[bus_nets[-1]] - 0.7 - k * SEL_PITCH for k in range(len(segments))]
    y_diff = y_sel[-1] - 0.6 - PAD_RISE - SWITCH_FINGER
    y_tap = y_diff - TAP_GAP - TAP_HEIGHT
    rail = y_tap + TAP_HEIGHT / 2
    risers = [2.0 + k * RISER_PITCH for k in range(int(width // RISER_PITCH))]
    x = placed[0][2] + ARRAY_UNIT + GATE_MARGIN
    pads, spots = {}, []
    for k in range(len(segments)):
        fingers, finger = fold(SWITCH_PER_UNIT * segments[k], SWITCH_FINGER)
        size = 2 * SD_END + fingers * 0.15 + (fingers - 1) * GATE_SD
        riser = next(riser for riser in risers if riser >= x + 0.5)
        x = max(x, riser - size + 0.5)
        riser = next(riser for riser in risers if riser >= x + 0.5)
        spots.append((k, "r", x, riser, fingers, finger))
        spots.append((k, "f", width - x - size, width - riser, fingers, finger))
        x += size + 0.6
    if x > width / 2:
        raise ValueError(f"{name}: the switch row is wider than a channel")
    y_keeper = y_tap - KEEPER_DROP
    y_source = y_keeper - MIN_WIDTH - 0.35
    y_keep = {c: y_source - 0.7 for c in "rf"}
    vdd_rail = y_keep["r"] - 1.3
    keep_x = {c: [] for c in "rf"}
    for k, channel, x_switch, riser, fingers, finger in spots:
        net = f"seg{k}_{channel}"
        drawn = switch(cell, x_switch, y_diff, fingers, finger)
        left, right, y_drain = drawn["drain"]
        wire(cell, "met1", [(min(left, riser), y_drain), (max(right, riser), y_drain)], 0.29)
        narrow_via(cell, "via", riser, y_drain)
        box(cell, "met2", riser - STUB_WIDTH / 2, y_drain, riser + STUB_WIDTH / 2, y_bus[net])
        narrow_via(cell, "via2", riser, y_bus[net])
        reach[net].append(riser)
        pads.setdefault(k, []).append(drawn["pad"])

        # keeper below the tap, its drain on the switch's riser
        side = -1 if channel == "r" else 1
        kept = keeper(cell, riser, y_keeper, side)
        box(cell, "met2", riser - STUB_WIDTH / 2, kept["drain"], riser + STUB_WIDTH / 2, y_drain)
        x_gate = riser + side * RISER_PITCH
        wire(cell, "met1", [(kept["gate"][0], kept["gate"][1]), (x_gate, kept["gate"][1])], 0.23)
        narrow_via(cell, "via", x_gate, kept["gate"][1])
        box(cell, "met2", x_gate - STUB_WIDTH / 2, kept["gate"][1], x_gate + STUB_WIDTH / 2,
            y_sel[k])
        narrow_via(cell, "via", x_gate, y_sel[k])
        pads[k].append((x_gate, None))
        x_source, y_contact = kept["source"]
        narrow_via(cell, "via", x_source, y_contact)
        box(cell, "met2", x_source - STUB_WIDTH / 2, y_keep[channel], x_source + STUB_WIDTH / 2,
            y_contact)
        narrow_via(cell, "via", x_source, y_keep[channel])
        keep_x[channel].append(x_source)

    # keeper lines, r out at the left and f at the right, as a_r and a_f
    keep_ends = {"r": (-0.5, max(keep_x["r"]) + 0.3), "f": (min(keep_x["f"]) - 0.3, width + 0.5)}
    for channel, (left, right) in keep_ends.items():
        wire(cell, "met1", [(left, y_keep[channel]), (right, y_keep[channel])], 0.23)
        x_port = -0.3 if channel == "r" else width + 0.3
        port(cell, "met1", f"keep_{channel}", x_port, y_keep[channel])
    middle = tap_strip(cell, "n", 0, width, vdd_rail - TAP_HEIGHT / 2)
    box(cell, "nwell", -NWELL_PDIFF, vdd_rail - TAP_HEIGHT / 2 - NWELL_PDIFF, width + NWELL_PDIFF,
        y_keeper + NWELL_PDIFF)
    port(cell, "met1", "vdd", snap(width / 2), middle)

    # buses, the dummy columns' strips down them to the rail
    ends = {}
    for net, xs in reach.items():
        left, right = min(xs), max(xs)
        if net == "vss":
            left, right = placed[0][2] + ARRAY_UNIT / 2, placed[-1][2] + ARRAY_UNIT / 2
        elif net == "a_f":
            right = width + 0.5
        elif net == "a_r":
            left = -0.5
        box(cell, "met3", left - 0.19, y_bus[net] - BUS_WIDTH / 2, right + 0.19,
            y_bus[net] + BUS_WIDTH / 2)
        ends[net] = (left - 0.19, right + 0.19)
    for channel, _, x in placed:
        if channel == "dummy":
            cx = x + ARRAY_UNIT / 2
            box(cell, "met4", cx - STRIP / 2, rail, cx + STRIP / 2, ARRAY_UNIT / 2)
            lane_via(cell, cx, y_bus["vss"])
            stack(cell, cx, rail, "met1", "met4")

    # select lines, gate pads reached on li
    for k, places in pads.items():
        y_line = y_sel[k]
        for x_pad, y_pad in places:
            if y_pad is None:
                continue
            box(cell, "li", x_pad - LI_WIDTH / 2, y_pad, x_pad + LI_WIDTH / 2,
                y_line + CONTACT / 2 + LI_END)
            via(cell, "mcon", x_pad, y_line, below=False)
        xs = [x_pad for x_pad, _ in places]
        wire(cell, "met1", [(min(xs), y_line), (max(xs), y_line)], 0.23)
        # A gate pad that lands beside a keeper's via pad would leave a notch under met1's
        # spacing between them, so close pads are joined into one.
        xs_sorted = sorted(xs)
        for x_left, x_right in zip(xs_sorted, xs_sorted[1:]):
            if x_right - x_left < 0.6:
                box(cell, "met1", x_left - 0.15, y_line - 0.16, x_right + 0.15, y_line + 0.16)
        port(cell, "met1", f"sel{k}", min(xs), y_line)

    # substrate tap and implant under the switches
    first = placed[0][2] + ARRAY_UNIT + GATE_MARGIN
    for low, high in ((first, x - 0.6), (width - x + 0.6, width - first)):
        box(cell, "nsdm", low - IMPLANT, y_diff - IMPLANT, high + IMPLANT,
            y_diff + SWITCH_FINGER + IMPLANT)
    tap_strip(cell, "p", 0, width, y_tap)
    port(cell, "met1", "vss", snap(width / 2), rail)
    for net in ("a_r", "a_f"):
        x_end = ends[net][0] + 0.2 if net == "a_r" else ends[net][1] - 0.2
        port(cell, "met3", net, x_end, y_bus[net])

    guard = db.Region(cell.begin_shapes_rec(DRAW.layer(LAYERS["via2"])))
    guard &= db.Region(cell.begin_shapes_rec(DRAW.layer(LAYERS["capm"])))
    if not guard.is_empty():
        raise ValueError(f"{name}: via2 under capm")
    INFO[name] = {"bus": {net: y_bus[net] for net in ("a_r", "a_f")},
                  "bus_x": {net: ends[net] for net in ("a_r", "a_f")},
                  "keep": y_keep, "vdd": vdd_rail, "bottom": vdd_rail - 1.8,
                  "sel": y_sel, "sel_x": {k: min(x for x, _ in places) for k, places in pads.items()},
                  "rail": rail, "width": width, **terminals}
    return cell


# matched pair
PAIR_STRAP = 0.6
PAIR_OUT = 0.3

def matched_pair(name, w=2.5, l=0.3, fingers=4):
    """Two nfets a and b of fingers each on one source s, inside a substrate ring.

    Fingers go in twos round a drain, the twos placed A B B A, and a dummy finger at each end
    has its gate, source and drain on s.
    """
    if fingers % 4:
        raise ValueError("a matched pair takes fingers in fours")
    cell = DRAW.cell(name)
    pattern = "ABBA" * (fingers // 4)
    owners = ["dummy"] + [letter for letter in pattern for _ in range(2)] + ["dummy"]
    nets = ["s", "s"]
    for letter in pattern:
        nets += [f"d{letter.lower()}", "s"]
    nets.append("s")
    sd = [SD_END] + [GATE_SD] * (len(owners) - 1) + [SD_END]
    inside = w / 2 >= PAIR_STRAP + CONTACT / 2 + LI_END
    end = POLY_END + 0.3 + POLY_PAD[1] if inside else PAIR_OUT + 0.52 + POLY_PAD[1] / 2
    device = mos(cell, "n", 0, 0, w, l, len(owners), sd)
    x1, y1, x2, y2 = device["box"]
    gates, columns = device["gates"], device["columns"]

    # gates: A below, B above, dummies both ways
    # The B side is the A side mirrored: both gate bars span the A fingers in poly, li and
    # met1, and the dummies have pads at both ends, so a and b load their gates alike.
    y_below = y1 - end + POLY_PAD[1] / 2
    y_above = y2 + end - POLY_PAD[1] / 2
    pads = {}
    for gate, owner in zip(gates, owners):
        low = y1 - (POLY_END if owner == "B" else end)
        high = y2 + (POLY_END if owner == "A" else end)
        box(cell, "poly", gate - l / 2, low, gate + l / 2, high)
        pads.setdefault(owner, []).append(gate)
    span = (pads["A"][0], pads["A"][-1])
    for owner, y_bar in (("A", y_below), ("B", y_above)):
        xs = pads[owner]
        box(cell, "poly", span[0] - l / 2, y_bar - POLY_PAD[1] / 2, span[1] + l / 2,
            y_bar + POLY_PAD[1] / 2)
        poly_pads(cell, xs, y_bar, l)
        box(cell, "li", span[0] - LI_WIDTH / 2, y_bar - CONTACT / 2 - LI_END,
            span[1] + LI_WIDTH / 2, y_bar + CONTACT / 2 + LI_END)
        for x in xs:
            via(cell, "mcon", x, y_bar, below=False, above=False)
        # Both gate bars run the A fingers' span on met1, so the two gates see like wiring.
        wire(cell, "met1", [(pads["A"][0], y_bar), (pads["A"][-1], y_bar)], 0.29)
        port(cell, "met1", f"g{owner.lower()}", xs[0], y_bar)
    poly_pads(cell, pads["dummy"], y_below, l)
    poly_pads(cell, pads["dummy"], y_above, l)

    # sources and drains on three met1 straps
    # Fingers too narrow for three straps raise each drain column's li out of the diffusion to
    # a strap beside it, and the gate bars move out to keep li and met1 spacing.
    y_mid = y1 + w / 2
    if inside:
        straps = {"da": y_mid - PAIR_STRAP, "s": y_mid, "db": y_mid + PAIR_STRAP}
    else:
        straps = {"da": y1 - PAIR_OUT, "s": y_mid, "db": y2 + PAIR_OUT}
    pins = {"ga": (pads["A"][0], y_below), "gb": (pads["B"][0], y_above)}
    drains = [column for column, region in zip(columns, nets) if region in ("da", "db")]
    for net, y_strap in straps.items():
        xs = [column for column, region in zip(columns, nets) if region == net]
        for x in xs:
            via(cell, "mcon", x, y_strap, below=False, above=False)
            if not inside and net != "s":
                box(cell, "li", x - LI_WIDTH / 2, min(y_strap - CONTACT / 2 - LI_END, y1),
                    x + LI_WIDTH / 2, max(y_strap + CONTACT / 2 + LI_END, y2))
        # Both drain straps span all the drains, so the inner device's strap is as long as the
        # outer one's.
        ends = (xs[0], xs[-1]) if net == "s" else (drains[0], drains[-1])
        wire(cell, "met1", [(ends[0], y_strap), (ends[1], y_strap)], 0.29)
        port(cell, "met1", net, xs[0], y_strap)
        pins[net] = (xs[0], y_strap)

    clear = 0.4
    inner = (x1 - clear, y1 - end - clear, x2 + clear, y2 + end + clear)
    outer = guard_ring(cell, "p", *inner)
    # LVS drops a dummy only with its gate on its own source and drain.
    for x, column in zip(pads["dummy"], (columns[0], columns[-1])):
        for y_pad in (y_below, y_above):
            box(cell, "li", min(x, column) - LI_WIDTH / 2, y_pad - CONTACT / 2 - LI_END,
                max(x, column) + LI_WIDTH / 2, y_pad + CONTACT / 2 + LI_END)
            box(cell, "li", column - LI_WIDTH / 2, min(y_pad, y_mid), column + LI_WIDTH / 2,
                max(y_pad, y_mid))
    port(cell, "met1", "vss", (outer[0] + outer[2]) / 2, outer[1] + TAP_HEIGHT / 2)
    INFO[name] = {"pins": pins, "outer": outer, "gates": gates, "straps": straps,
                  "at": {"ga": y_below, "gb": y_above}}
    return cell


# whole detector

# sizes from spice/pll_tadet.spice
GATE_PASS = 20
# matched pairs as finger width, length and fingers of each device: M1 and the comparator
INPUT_PAIR = (2.5, 0.5, 4)
COMPARATOR_PAIR = (0.75, 0.5, 4)
HOLD_MIM = 22.2
BIAS_MIM = 22.2
TAIL_MIM = 15.6
THRESHOLD_MIM = 22.2
STRETCH_MIM = 2.1
TRIM_MIM = 1.0
RESET_MIM = 1.2
TRIM_SELECTS = ["n1", "n2", "n3", "gb2", "n5", "n7"]
RESISTORS = [("xrbc", "vbn", "vbc", 50), ("xrbias", "vbn", "vdd", 28), ("xrt1", "vthr", "vdd", 65),
             ("xrt2", "vthr", "rt", 47), ("xrt3", "vss", "rt", 47)]

ROW_GAP = 1.2
PAIR_MARGIN = 0.6
ROW_WIDTH = 150.0
LINE_PITCH = 0.7
LINE_WIDTH = 0.33
FET_END = 0.5
EXT = 25.0
JOG_PITCH = 0.8
PHASE_ROW_X = (29.4, 14.0)
X_VSS = -4.0
SINGLE_CLEAR = 2.0
# Track of each net in a half row: the integrating and gate nodes at the top, the arm and phase
# lines at the bottom, the quiet bias nets between, so no switching track runs beside node A or B.
HALF_TRACKS = {"a_r": 8, "b_r": 7, "g_r": 6, "t_r": 6, "vbh_r": 5, "vthr": 4, "vbc": 4, "vbn": 4,
               "armr": 0, "armbr": 1, "keep_r": 1, "ph1": 2, "ph2": 2, "co_r": 3, "tr": 3}
# Tracks of the single rows where both channels meet, keyed by a net found only in that row
SINGLE_TWINS = [("qr", "qf"), ("cr", "cf")]
SINGLE_TRACKS = {
    "bo0": {"vbn": 0, "bs": 1, "bo1": 2, "bo0": 3, "bd": 3, "guard_0": 4, "qr": 5, "guard_1": 6,
            "qf": 7, "guard_2": 8},
    "rs0": {"rs0": 0, "rs2": 0, "st1": 0, "st3": 0, "rp1": 0, "enb": 1, "cr": 2, "ta_en": 3,
            "cf": 4, "guard_0": 5, "rn": 6, "st2": 7, "r2": 7, "rs1": 8, "r1": 8, "rstb": 8},
}


def fet(kind, d, g, s, w, l=0.15):
    fingers, finger = fold(w, N_MAX if kind == "n" else P_MAX)
    return {"fet": kind, "d": d, "g": g, "s": s, "fingers": fingers, "w": finger, "l": l}


def draw_fet(cell, x, spec):
    """One nfet or pfet of a row, its gate pad right of the diffusion and each net on one pin."""
    kind, fingers, w, l = spec["fet"], spec["fingers"], spec["w"], spec["l"]
    rail = "vss" if kind == "n" else "vdd"
    sd = [FET_END] + [GATE_SD] * (fingers - 1) + [FET_END]
    y = Y_N if kind == "n" else Y_P_TOP - w
    device = mos(cell, kind, x + GATE_MARGIN, y, w, l, fingers, sd)
    gates, columns, right = device["gates"], device["columns"], device["box"][2]
    x_pad = right + 0.3
    bar = (Y_PAD - POLY_PAD[1] / 2, Y_PAD + POLY_PAD[1] / 2)
    for gate in gates:
        if kind == "n":
            box(cell, "poly", gate - l / 2, y + w, gate + l / 2, bar[1])
        else:
            box(cell, "poly", gate - l / 2, bar[0], gate + l / 2, y)
    box(cell, "poly", gates[0] - l / 2, bar[0], x_pad, bar[1])
    poly_pads(cell, [x_pad], Y_PAD)
    via(cell, "mcon", x_pad, Y_PAD, below=False)
    pins = [(spec["g"], (x_pad, Y_PAD))]

    nets = [spec["s"] if index % 2 == 0 else spec["d"] for index in range(fingers + 1)]
    middle = y + w / 2
    signals = [net for net in dict.fromkeys(nets) if net != rail]
    strapped = any(nets.count(net) > 1 for net in signals) and len(signals) == 2
    for net in signals:
        level = middle + (0.23 if net == spec["d"] else -0.23) * strapped
        xs = [column for column, region in zip(columns, nets) if region == net]
        for column in xs:
            via(cell, "mcon", column, level, below=False)
        if len(xs) > 1:
            wire(cell, "met1", [(xs[0], level), (xs[-1], level)], 0.23)
        pins.append((net, (xs[0], level)))
    for column, net in zip(columns, nets):
        if net == rail and kind == "n":
            box(cell, "li", column - LI_WIDTH / 2, VSS_RAIL, column + LI_WIDTH / 2, device["li"][1])
        elif net == rail:
            box(cell, "li", column - LI_WIDTH / 2, device["li"][0], column + LI_WIDTH / 2, VDD_RAIL)
    return {"right": x_pad + POLY_PAD[0] / 2 + GATE_MARGIN, "pins": pins}


def line_via(cell, x, y, bottom):
    """Cuts from a routing layer up to a met4 line, with pads no wider than the rules need.

    On a met3 wire the via3 pad keeps to the wire's 0.33 um, so it stays a track space from the
    next track. A stack from below met3 runs its met3 pad 0.45 um down the line, to reach met3's
    minimum area of 0.24 um2.
    """
    pads = {"via": (0.32, 0.37), "via2": (0.37, 0.38), "via3": (0.38, 0.33)}
    for name in [name for name in CUTS if STACK.index(CUTS[name][0]) >= STACK.index(bottom)]:
        lower, upper, size = CUTS[name][:3]
        centred(cell, name, x, y, size)
        if name != "via3":
            centred(cell, lower, x, y, pads[name][0])
        elif bottom == "met3":
            centred(cell, lower, x, y, 0.38, TRACK_WIDTH)
        else:
            box(cell, lower, x - 0.19, y - 0.45, x + 0.19, y + 0.19)
        if name != "via2":
            centred(cell, upper, x, y, pads[name][1])


def place_row(name, items):
    """Devices and gates of one row side by side; returns the cell, its pins and its width."""
    cell = DRAW.cell(name)
    x = 0.0
    pins = []
    for spec, connect in items:
        if "fet" in spec:
            drawn = draw_fet(cell, x, spec)
            pins += drawn["pins"]
        elif "pair" in spec:
            drawn = draw_pair(cell, x, spec, connect)
            pins += drawn["pins"]
        elif "space" in spec:
            drawn = {"right": x + spec["space"]}
        else:
            drawn = draw_gate(cell, x, spec)
            if set(connect) != set(drawn["pins"]):
                raise ValueError(f"{name}: pins {sorted(drawn['pins'])} against {sorted(connect)}")
            pins += [(connect[pin], place) for pin, place in drawn["pins"].items()]
        x = drawn["right"]
    return cell, pins, x


def draw_pair(cell, x, spec, connect):
    """A ringed matched pair in a gap of the row's taps, wells and implants, on its rails."""
    gaps = INFO.setdefault(cell.name, {}).setdefault("gaps", [])
    pair = matched_pair(f"{cell.name}_pair{len(gaps)}", *spec["pair"])
    x1, y1, x2, _ = INFO[pair.name]["outer"]
    dx, dy = x + PAIR_MARGIN - x1, -y1
    cell.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(db.DVector(dx, dy))))
    right = x + 2 * PAIR_MARGIN + x2 - x1
    gaps.append((x, right))
    pins = [(connect[pin], (x_pin + dx, y_pin + dy))
            for pin, (x_pin, y_pin) in INFO[pair.name]["pins"].items()]
    return {"right": right, "pins": pins}


def finish_row(cell, pins, width, lines, assign=None, prefer=None, reach=None):
    """Taps, wells, implants, supplies and tracks of a placed row.

    Pins on vdd or vss drop straight to their rail on met2. Returns each line's track height.
    """
    gaps = INFO.get(cell.name, {}).get("gaps", [])
    edges = [0.0] + [x for gap in gaps for x in gap] + [width]
    for start, stop in zip(edges[0::2], edges[1::2]):
        if stop - start < 2 * GATE_MARGIN:
            continue  # a pair that ends the row
        tap_strip(cell, "p", start + 0.1, stop - 0.1, 0.0)
        tap_strip(cell, "n", start + 0.1, stop - 0.1, Y_NTAP)
        box(cell, "nwell", start + 0.1 - NWELL_PDIFF, Y_P_TOP - P_MAX - NWELL_PDIFF,
            stop - 0.1 + NWELL_PDIFF, ROW_HEIGHT + NWELL_PDIFF)
        left, right = start + GATE_MARGIN - IMPLANT, stop - GATE_MARGIN + IMPLANT
        box(cell, "nsdm", left, Y_N - IMPLANT, right, Y_N + N_MAX + IMPLANT)
        box(cell, "psdm", left, Y_P_TOP - P_MAX - IMPLANT, right, Y_P_TOP + IMPLANT)
    for start, stop in gaps:
        for rail in (VSS_RAIL, VDD_RAIL):
            box(cell, "met1", start - 0.1, rail - RAIL / 2, stop + 0.1, rail + RAIL / 2)
    nets = {}
    for net, (x, y) in pins:
        if net in ("vdd", "vss"):
            rail = VDD_RAIL if net == "vdd" else VSS_RAIL
            narrow_via(cell, "via", x, y)
            narrow_via(cell, "via", x, rail)
            box(cell, "met2", x - STUB_WIDTH / 2, min(y, rail), x + STUB_WIDTH / 2, max(y, rail))
        else:
            nets.setdefault(net, []).append((x, y))
    return route_lines(cell, nets, ROW_HEIGHT, lines, assign=assign, prefer=prefer, reach=reach)


def route_lines(cell, nets, height, lines, margin=0.1, assign=None, prefer=None, reach=None):
    """route_row with met4 lines for each net that leaves the row, reached by via3 on its track.

    lines gives the x of each of a net's lines. assign gives a net's track index where it must
    be that of a twin row, and each net's index is kept in INFO for the twin.
    """
    tracks = [0.5 + index * TRACK_PITCH
              for index in range(int((height - 1.0) // TRACK_PITCH) + 1)]
    ends = [-math.inf] * len(tracks)
    spans = []
    for net, pins in nets.items():
        xs = [x for x, _ in pins] + list(lines.get(net, [])) + list((reach or {}).get(net, []))
        if len(xs) > 1:
            spans.append((min(xs), max(min(xs) + TRACK_LEAST, max(xs)), net))
    landed = {}
    for left, right, net in sorted(spans):
        free = [index for index, end in enumerate(ends)
                if left - end >= TRACK_WIDTH + TRACK_SPACE + margin]
        if not free:
            raise ValueError(f"no track left for net {net} from {left:.1f} to {right:.1f} um")
        pins = nets[net]
        middle = sum(y for _, y in pins) / len(pins)
        index = min(free, key=lambda i: abs(tracks[i] - middle))
        if prefer and net in prefer:
            index = min(free, key=lambda i: abs(i - prefer[net]))
        if assign and net in assign:
            index = assign[net]
            if index not in free:
                raise ValueError(f"track {index} of the twin row is taken for net {net}")
        INFO.setdefault(cell.name, {}).setdefault("tracks", {})[net] = index
        ends[index] = right
        y_track = tracks[index]
        for x, y in pins:
            narrow_via(cell, "via", x, y)
            stub = STUB_WIDTH if abs(y - y_track) >= STUB_NOTCH else STUB_FILL
            if y != y_track:
                box(cell, "met2", x - stub / 2, min(y, y_track), x + stub / 2, max(y, y_track))
            narrow_via(cell, "via2", x, y_track)
        box(cell, "met3", left - TRACK_WIDTH / 2, y_track - TRACK_WIDTH / 2,
            right + TRACK_WIDTH / 2, y_track + TRACK_WIDTH / 2)
        for x_line in lines.get(net, []):
            line_via(cell, x_line, y_track, "met3")
            landed[net] = y_track
    return landed


def half_items(c):
    """One time amplifier half, channel c, as row items: pfets first, then nfets.

    Its input device M1 is drawn with the other channel's as one pair on the row's axis.
    """
    arm, armb = f"arm{c}", f"armb{c}"
    t, g, a, b, vbh, tl, ts, co = (f"{net}_{c}" for net in ("t", "g", "a", "b", "vbh", "tl",
                                                           "ts", "co"))
    out = f"t{c}"
    return [
        (fet("p", f"keep_{c}", arm, "vdd", 0.84), None),
        (fet("p", a, arm, "vdd", 2), None),
        (fet("p", b, arm, "vdd", 8), None),
        (fet("p", "co_" + c, arm, "vdd", 2), None),
        (fet("p", co, "vss", "vdd", 1.1, 0.5), None),
        (inverter(0.84, 3.36), {"a": co, "y": out}),
        (fet("n", ts, arm, "vss", 4), None),
        (fet("n", tl, "vbc", ts, 8, 0.5), None),
        ({"pair": COMPARATOR_PAIR}, {"ga": a, "da": "vdd", "gb": "vthr", "db": co, "s": tl}),
        (fet("n", a, "ph1", t, 2), None),
        (fet("n", b, "ph2", t, 2), None),
        (fet("n", g, armb, "vss", 1), None),
        (fet("n", vbh, armb, "vbn", 2), None),
        (fet("n", "vbn", arm, "vbn", 1), None),
        (fet("n", g, arm, vbh, GATE_PASS), None),
    ]


def decoder_items():
    inv = inverter()
    nor2 = gate_spec(["y", "vss", "y"], ["y", None, "vdd"], ["a", "b"], 0.42, 1.68)
    items = [(inv, {"a": f"ta_gain{k}", "y": f"gb{k}"}) for k in range(3)]
    items += [(inv, {"a": f"gb{k}", "y": f"c{k}"}) for k in range(3)]
    items += [
        (nor3(), {"a": "c0", "b": "c1", "c": "c2", "y": "n1"}), (inv, {"a": "n1", "y": "s1"}),
        (nor2, {"a": "c1", "b": "c2", "y": "n2"}), (inv, {"a": "n2", "y": "s2"}),
        (nand2(), {"a": "c1", "b": "c0", "y": "a10"}), (nand2(), {"a": "a10", "b": "gb2", "y": "s3"}),
        (inv, {"a": "s3", "y": "n3"}), (inv, {"a": "gb2", "y": "s4"}),
        (nor2, {"a": "c1", "b": "c0", "y": "o10b"}), (inv, {"a": "o10b", "y": "o10"}),
        (nand2(), {"a": "c2", "b": "o10", "y": "n5"}), (inv, {"a": "n5", "y": "s5"}),
        (nand2(), {"a": "c2", "b": "c1", "y": "n6"}), (inv, {"a": "n6", "y": "s6"}),
        (nand3(), {"a": "c2", "b": "c1", "c": "c0", "y": "n7"}), (inv, {"a": "n7", "y": "s7"}),
    ]
    return items


def phase_items():
    items = [
        (nand2(), {"a": "qr", "b": "qf", "y": "bo0"}),
        (inverter(0.84, 1.68), {"a": "bo0", "y": "bo1"}),
        (fet("p", "bd", "bo1", "vdd", 2), None),
        (fet("n", "bd", "vbn", "bs", 12, 0.5), None),
        (fet("n", "bs", "bo1", "vss", 4), None),
        (fet("n", "vbn", "vbn", "vss", 1.25, 0.5), None),
    ]
    items += [
        (inverter(0.84, 1.68), {"a": "bd", "y": "bo3"}),
        (inverter(1, 2), {"a": "bo3", "y": "ph1"}),
        (inverter(0.84, 1.68), {"a": "bo3", "y": "bo4"}),
        (inverter(1, 2), {"a": "bo4", "y": "ph2"}),
    ]
    return items


def trim_items():
    return [(fet("p", f"xt{k}", select, "vdd", 0.84), None) for k, select in enumerate(TRIM_SELECTS)]


def channel_logic_items(c):
    """One channel's bypass select and its pump outputs, drawn once for each channel."""
    q, cout, t = f"q{c}", f"c{c}", f"t{c}"
    out, pulse, mid, comp = ("up", "u1", "u2", "upb") if c == "r" else ("dn", "d1", "d2", "dnb")
    return [
        (nand2(), {"a": t, "b": "ta_en", "y": f"m{c}1"}),
        (nand2(), {"a": q, "b": "enb", "y": f"m{c}2"}),
        (nand2(), {"a": f"m{c}1", "b": f"m{c}2", "y": cout}),
        (nand2(), {"a": cout, "b": "rn", "y": pulse}),
        (inverter(1.68, 3.36), {"a": pulse, "y": out}),
        (inverter(0.84, 1.68), {"a": pulse, "y": mid}),
        (inverter(1.68, 3.36), {"a": mid, "y": comp}),
    ]


def reset_items():
    inv = inverter()
    return [
        (inv, {"a": "ta_en", "y": "enb"}),
        (nand2(), {"a": "cr", "b": "cf", "y": "rs0"}),
        (inv, {"a": "rs0", "y": "rs1"}), (inv, {"a": "rs1", "y": "rs2"}),
        (inverter(0.84, 1.68), {"a": "rs2", "y": "r1"}),
        (inv, {"a": "r1", "y": "st1"}), (inv, {"a": "st1", "y": "st2"}),
        (inv, {"a": "st2", "y": "st3"}), (inv, {"a": "st3", "y": "r2"}),
        (nor3(), {"a": "r1", "b": "r2", "c": "pfd_rst", "y": "rn"}),
        (inverter(1, 2), {"a": "rn", "y": "rp1"}), (inverter(6, 12), {"a": "rp1", "y": "rstb"}),
    ]


def input_items(c, clock, edge):
    buffered, q = f"ck{c}", f"q{c}"
    return [
        (inverter(1, 2), {"a": clock, "y": f"{clock}b"}),
        (inverter(2, 4), {"a": f"{clock}b", "y": buffered}),
        *edge_gates(buffered, "rstb", q, f"{edge}_"),
        (inverter(1, 2), {"a": q, "y": f"armb{c}"}),
        (inverter(2, 4), {"a": f"armb{c}", "y": f"arm{c}"}),
    ]


def resistor(cell, x, y, length, bottom_net, top_net):
    """res_high_po of 0.35 um upright, body from y to y + length; returns the terminal centres."""
    half = RES_W / 2
    head = 2.08
    box(cell, "poly", x - half, y - head, x + half, y + length + head)
    box(cell, "poly_res", x - half, y, x + half, y + length)
    box(cell, "psdm", x - 0.285, y - head - 0.11, x + 0.285, y + length + head + 0.11)
    box(cell, "rpm", x - 0.635, y - head - 0.2, x + 0.635, y + length + head + 0.2)
    box(cell, "npc", x - 0.27, y - head - 0.095, x + 0.27, y + length + head + 0.095)
    terminals = []
    for sign, start in ((-1, y), (1, y + length)):
        far = start + sign * 2.0
        box(cell, "licon", x - 0.095, start, x + 0.095, far)
        box(cell, "li", x - half, start - sign * 0.08, x + half, start + sign * head)
        for index in range(6):
            centre = start + sign * (0.095 + index * 0.36)
            centred(cell, "mcon", x, centre, CONTACT)
        box(cell, "met1", x - 0.125, start - sign * 0.055, x + 0.125, start + sign * 2.05)
        terminals.append((x, start + sign * 1.0))
    return {bottom_net: terminals[0], top_net: terminals[1]}


def jog(cell, lines, spans, net, part, y_jog, y_far):
    """met3 from a net's line to its far line, which runs on to y_far."""
    x_far = lines[net + part]
    for x in (lines[net], x_far):
        line_via(cell, x, y_jog, "met3")
    wire(cell, "met3", [(lines[net], y_jog), (x_far, y_jog)], 0.33)
    spans[net].append(y_jog)
    spans[net + part] = [y_jog, y_far]


def detector(name):
    """pll_tadet: MIMs along the bottom, rows of devices, the MIM array and resistors on top."""
    cell = DRAW.cell(name)
    pitch = ROW_HEIGHT + ROW_GAP

    # The two channels are mirror images about one axis on the half line pitch, at the array's
    # middle, so every line of the f channel has its r twin's slot mirrored.
    placed = array_columns()
    axis = LINE_PITCH / 2 * round((EXT + 0.5 + (placed[-1][2] + ARRAY_UNIT) / 2) / (LINE_PITCH / 2))
    mirror_slot = round(2 * axis / LINE_PITCH)

    # MIM row, the hold capacitors mirrored about the axis on each side of vbn's
    y_mim = 2.5
    step = HOLD_MIM + 2 * CAPM_MET3 + BOTTOM_SPACE
    group = [("vthr", THRESHOLD_MIM, 0.7), ("vbh_r", HOLD_MIM, axis - BIAS_MIM / 2 - step),
             ("vbn", BIAS_MIM, axis - BIAS_MIM / 2), ("vbh_f", HOLD_MIM, axis + BIAS_MIM / 2 + step - HOLD_MIM),
             ("vbc", TAIL_MIM, None), ("rs1", RESET_MIM, None), ("bd", STRETCH_MIM, None)]
    mims, x = {}, 0.7
    for net, side, left in group:
        left = x if left is None else round(left, 3)
        if left < x - 1e-6:
            raise ValueError(f"the {net} MIM overlaps its neighbour")
        mim(cell, left, y_mim, side)
        mims[net] = (left, left + side, y_mim + side)
        x = left + side + 2 * CAPM_MET3 + BOTTOM_SPACE
    plate_right = x - BOTTOM_SPACE - CAPM_MET3
    box(cell, "met3", X_VSS - 0.3, y_mim - CAPM_MET3, plate_right, y_mim + 1.0)
    stack(cell, X_VSS, y_mim + 0.4, "met1", "met3")
    trims = []
    x_trim = LINE_PITCH * math.ceil((plate_right + 2.5) / LINE_PITCH)
    for k in range(len(TRIM_SELECTS)):
        centre = x_trim + 4 * LINE_PITCH * k
        mim(cell, centre - TRIM_MIM / 2, y_mim, TRIM_MIM)
        top = y_mim + TRIM_MIM + CAPM_MET3
        box(cell, "met3", centre - 0.19, top - 0.1, centre + 0.19, top + 0.85)
        trims.append((centre, top + 0.66))
    bd_x = mims["bd"][0] + STRETCH_MIM / 2
    box(cell, "met4", bd_x - 0.25, y_mim - 1.7, trims[-1][0] + 0.25, y_mim - 1.2)
    for x_plate in [bd_x] + [centre for centre, _ in trims]:
        box(cell, "met4", x_plate - 0.25, y_mim - 1.45, x_plate + 0.25, y_mim + 0.3)
    y_channel = max(top for _, _, top in mims.values()) + 1.0

    # rows, bottom up
    # A channel's part of a twin row is drawn once for each channel and the f copy placed
    # mirrored, with the r copy's tracks, so both see the same wiring.
    def single(items, index, x_row=0.0):
        row_cell, pins, width = place_row(f"{name}_row{index}", items)
        return [{"cell": row_cell, "pins": pins, "width": width, "x": x_row, "mirror": False}]

    def twin(items_r, items_f, index, gap, extra=None):
        pieces = []
        for c, items in (("r", items_r), ("f", items_f)):
            row_cell, pins, width = place_row(f"{name}_row{index}_{c}", items)
            pieces.append({"cell": row_cell, "pins": pins, "width": width, "mirror": c == "f"})
        r, f = pieces
        r["x"] = axis - gap / 2 - r["width"]
        f["x"] = 2 * axis - r["x"]
        if extra:
            extra(r, f)
        f["twin"] = {pin_f: pin_r for (pin_f, _), (pin_r, _) in zip(f["pins"], r["pins"])}
        return pieces

    pair = matched_pair(f"{name}_input_pair", *INPUT_PAIR)
    pair_info = INFO[pair.name]
    pair_width = pair_info["outer"][2] - pair_info["outer"][0] + 2 * PAIR_MARGIN

    def input_pair_pins(r, f):
        # Each half reaches M1's gate and drain on the pair's inner fingers, r left of the
        # middle and f at the mirror place, so the stubs mirror too.
        dx = r["width"] + PAIR_MARGIN - pair_info["outer"][0]
        dy = -pair_info["outer"][1]
        gates, straps, at = pair_info["gates"], pair_info["straps"], pair_info["at"]
        r["pins"] += [("g_r", (gates[3] + dx, at["ga"] + dy)), ("t_r", (gates[4] + dx, straps["da"] + dy)),
                      ("vss", (pair_info["pins"]["s"][0] + dx, pair_info["pins"]["s"][1] + dy))]
        f["pins"] += [("g_f", (gates[3] + dx, at["gb"] + dy)), ("t_f", (gates[4] + dx, straps["db"] + dy)),
                      ("vss", (pair_info["pins"]["s"][0] + dx, pair_info["pins"]["s"][1] + dy))]
        r["pair"] = (dx, dy)
        r["stubs"] = {"g": r["pins"][-3][1], "t": r["pins"][-2][1]}
        f["stubs"] = {"g": f["pins"][-3][1], "t": f["pins"][-2][1]}

    specs = [
        lambda index: twin(input_items("r", "ref", "xer"), input_items("f", "fb", "xef"), index, 2.0),
        lambda index: single(phase_items()[:6], index, PHASE_ROW_X[0]),
        lambda index: single(phase_items()[6:] + trim_items(), index, PHASE_ROW_X[1]),
        lambda index: twin(channel_logic_items("r"), channel_logic_items("f"), index, 2.0),
        lambda index: single(decoder_items()[12:], index),
        lambda index: single(decoder_items()[:12], index),
        lambda index: single(reset_items(), index),
        lambda index: twin(half_items("r"), half_items("f"), index, pair_width, input_pair_pins),
    ]
    y_rows = y_channel + JOG_PITCH * (len(mims) + len(trims)) + 1.0
    rows = []
    for index, spec in enumerate(specs):
        pieces = spec(index)
        pins = []
        for piece in pieces:
            for net, (x_pin, y_pin) in piece["pins"]:
                pins.append((net, (piece["x"] - x_pin if piece["mirror"] else piece["x"] + x_pin, y_pin)))
        left = min(p["x"] - p["width"] if p["mirror"] else p["x"] for p in pieces)
        right = max(p["x"] if p["mirror"] else p["x"] + p["width"] for p in pieces)
        if left < X_VSS + 0.5 or right > ROW_WIDTH:
            raise ValueError(f"row {index} runs from {left:.1f} to {right:.1f} um")
        rows.append({"pieces": pieces, "pins": pins, "left": left, "right": right,
                     "y": y_rows + index * pitch})
    rows_top = rows[-1]["y"] + ROW_HEIGHT

    # MIM array and resistors above
    array = mim_array(f"{name}_array")
    info = INFO[f"{name}_array"]
    xa = EXT + 0.5
    ya = rows_top + 4.3 - info["bottom"]
    y_bar = ya + info["rail"]
    cell.insert(db.DCellInstArray(array.cell_index(), db.DTrans(db.DVector(xa, ya))))
    # The gap right of the array holds the a_f and keep_f lines with an empty slot between.
    x_res0 = LINE_PITCH * math.ceil((xa + info["width"] + 5.4) / LINE_PITCH)
    y_res = y_bar + 3.5
    terminals = {}
    for index, (_, bottom, top, length) in enumerate(RESISTORS):
        x_res = x_res0 + 4 * LINE_PITCH * index
        ends = resistor(cell, x_res, y_res, length, bottom, top)
        terminals[RESISTORS[index][0]] = ends
    x_vdd = ROW_WIDTH + 1.5
    ends = terminals
    wire(cell, "met1", [ends["xrbc"]["vbn"], ends["xrbias"]["vbn"]], 0.25)
    wire(cell, "met1", [ends["xrt1"]["vthr"], ends["xrt2"]["vthr"]], 0.25)
    wire(cell, "met1", [ends["xrt2"]["rt"], ends["xrt3"]["rt"]], 0.25)
    y_vdd = y_res + max(length for *_, length in RESISTORS) + 3.5
    for resistor_name in ("xrbias", "xrt1"):
        x_end, y_end = ends[resistor_name]["vdd"]
        wire(cell, "met1", [(x_end, y_end), (x_end, y_vdd)], 0.25)
    wire(cell, "met1", [(ends["xrbias"]["vdd"][0], y_vdd), (x_vdd, y_vdd)], 0.48)
    x_vss_end = ends["xrt3"]["vss"][0]
    wire(cell, "met1", [ends["xrt3"]["vss"], (x_vss_end, y_bar)], 0.25)
    wire(cell, "met1", [(X_VSS, y_bar), (xa, y_bar)], RAIL)
    wire(cell, "met1", [(xa + info["width"], y_bar), (x_vss_end, y_bar)], RAIL)

    # which nets leave their row
    blocks = {}
    for index, row in enumerate(rows):
        for net, _ in row["pins"]:
            blocks.setdefault(net, set()).add(index)
    ranges = {}
    ext = (LINE_PITCH, xa - 1.3)
    ranges["keep_r"] = ext
    for k in range(len(NODE_B_SEGMENTS)):
        ranges[f"s{k + 1}"] = ext
    ranges["a_r"] = ext
    for net in ("b_r", "b_f"):
        x_node = xa + info[net][0]
        ranges[net] = (x_node - LINE_PITCH / 2, x_node + LINE_PITCH / 2)
    ranges["a_f"] = ranges["keep_f"] = (xa + info["width"] + 0.7, x_res0 - 1.5)
    for resistor_name, net in (("xrbias", "vbn"), ("xrt1", "vthr"), ("xrbc", "vbc")):
        ranges[net + ".res"] = (ends[resistor_name][net][0],) * 2
    below = {net: (mims[net][0] + 0.1, mims[net][1] - 0.1, mims[net][2] - 0.5) for net in mims}
    below.update({f"xt{k}": (centre, centre, y_tab) for k, (centre, y_tab) in enumerate(trims)})
    for net, (low, high, _) in below.items():
        ranges[net + ".mim"] = (low, high)
    partner, shared = {"vbh_r.mim": "vbh_f.mim"}, set()
    for row in rows:
        for net_f, net_r in row["pieces"][-1].get("twin", {}).items():
            if net_f in ("vdd", "vss"):
                continue
            if net_f == net_r:
                shared.add(net_r)
            else:
                partner[net_r] = net_f
    followers = set(partner.values())
    wanted = [net for net, where in blocks.items()
              if net not in ("vdd", "vss") and (len(where) > 1 or net in ranges
                                                 or net + ".mim" in ranges or net in shared)]
    median = {net: sorted(x for row in rows for pin, (x, _) in row["pins"]
                          if pin == net and (net not in shared or x < axis))
              for net in wanted}

    # A single row is drawn once, left of the axis, so a channel's line over it would see
    # wiring that its twin does not. Channel lines keep clear of the single rows they pass.
    def passed(net):
        where = blocks.get(net)
        if not where:
            return []
        low = -1 if net + ".mim" in ranges else min(where)
        high = len(rows) if net + ".res" in ranges else max(where)
        return [(rows[index]["left"] - SINGLE_CLEAR, rows[index]["right"] + SINGLE_CLEAR)
                for index in range(low + 1, high) if len(rows[index]["pieces"]) == 1]

    # one met4 line each, on its own x, and the twin's on the mirror slot
    used, taken, lines = set(), set(), {}
    def take(net, low, high, near):
        twin_net = partner.get(net) or (net + "|m" if net in shared else None)
        twin_low, twin_high = ranges.get(twin_net, (LINE_PITCH, ROW_WIDTH - LINE_PITCH))
        keep_out = passed(net) if net in partner else []
        def fits(k):
            if k in used:
                return False
            if twin_net is None:
                return True
            m = mirror_slot - k
            clear = all(not left <= x * LINE_PITCH <= right
                        for x in (k, m) for left, right in keep_out)
            return (abs(m - k) > 2 and m not in used and clear
                    and not {k - 1, k + 1, m - 1, m + 1} & taken
                    and twin_low - 1e-6 <= m * LINE_PITCH <= twin_high + 1e-6)
        slots = [k for k in range(math.ceil(low / LINE_PITCH - 1e-6),
                                  math.floor(high / LINE_PITCH + 1e-6) + 1) if fits(k)]
        if not slots:
            raise ValueError(f"no line left for {net}")
        slot = min(slots, key=lambda k: abs(k * LINE_PITCH - near))
        used.add(slot)
        taken.add(slot)
        lines[net] = round(slot * LINE_PITCH, 3)
        if twin_net:
            used.add(mirror_slot - slot)
            taken.add(mirror_slot - slot)
            lines[twin_net] = round((mirror_slot - slot) * LINE_PITCH, 3)
            # Twin lines keep an empty slot each side, so their neighbours can't differ.
            used.update({slot - 1, slot + 1, mirror_slot - slot - 1, mirror_slot - slot + 1})
    def freedom(net):
        spans_of = [ranges[key] for key in (net, partner.get(net)) if key in ranges]
        return min(high - low for low, high in spans_of)
    order = sorted(ranges, key=freedom)
    for net in order:
        if net in followers:
            continue
        low, high = ranges[net]
        xs = median.get(net) or [low]
        take(net, low, high, xs[len(xs) // 2])
    for net in wanted:
        if net not in lines and net not in followers:
            xs = median[net]
            take(net, LINE_PITCH, ROW_WIDTH - LINE_PITCH, xs[len(xs) // 2])
    missing = [net for net in wanted if net not in lines]
    if missing:
        raise ValueError(f"no line for {missing}")

    # rows finished and placed
    spans = {}
    for row in rows:
        y_row = row["y"]
        for piece in row["pieces"]:
            twin_map = piece.get("twin")
            first = len(row["pieces"]) == 2 and twin_map is None
            local, keys = {}, {}
            for net, _ in piece["pins"]:
                if net not in lines or net in local:
                    continue
                if twin_map is not None and net in shared:
                    keys[net] = [net + "|m"]
                elif first and net in shared:
                    keys[net] = [net]
                else:
                    keys[net] = [net] + ([net + "|m"] if net + "|m" in lines else [])
                local[net] = [piece["x"] - lines[key] if piece["mirror"] else lines[key] - piece["x"]
                              for key in keys[net]]
            assign = None
            if twin_map is not None:
                tracks = INFO[row["pieces"][0]["cell"].name]["tracks"]
                assign = {net: tracks[twin_map[net]] for net, _ in piece["pins"]
                          if twin_map[net] in tracks}
            half = any(net == "a_r" for net, _ in piece["pins"])
            prefer = {net: HALF_TRACKS[net] for net, _ in piece["pins"]
                      if half and net in HALF_TRACKS}
            # Twin nets that meet in a single row run there over one span, each between two
            # static tracks, so that neither sees the other switch. In the phase row these are
            # vdd guard tracks tied beyond the row's end. In the reset row enb, ta_en and one
            # guard track do it.
            reach, pins = {}, piece["pins"]
            names = {net for net, _ in pins}
            for marker, order in SINGLE_TRACKS.items():
                if marker in names:
                    prefer = dict(order)
            for net_r, net_f in SINGLE_TWINS:
                if len(row["pieces"]) == 1 and net_r in local and net_f in local:
                    xs = [x for net, (x, _) in pins if net in (net_r, net_f)]
                    xs += local[net_r] + local[net_f]
                    span = [min(xs), max(xs)]
                    reach[net_r] = reach[net_f] = span
                    guards = sorted(net for net in prefer if net.startswith("guard"))
                    for k, guard in enumerate(guards):
                        reach[guard] = span
                        pins = pins + [(guard, (piece["width"] + 1.0 + 0.7 * k, VDD_RAIL))]
            landed = finish_row(piece["cell"], pins, piece["width"], local, assign, prefer,
                                reach)
            for net, y_track in landed.items():
                for key in keys.get(net, []):
                    spans.setdefault(key, []).append(y_row + y_track)
            if piece["mirror"]:
                place = db.DTrans(db.DTrans.M90, db.DVector(piece["x"], y_row))
            else:
                place = db.DTrans(db.DVector(piece["x"], y_row))
            cell.insert(db.DCellInstArray(piece["cell"].cell_index(), place))
            if "pair" in piece:
                dx, dy = piece["pair"]
                cell.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(
                    db.DVector(piece["x"] + dx, y_row + dy))))
        if len(row["pieces"]) == 2:
            r, f = row["pieces"]
            for rail in (VSS_RAIL, VDD_RAIL):
                box(cell, "met1", r["x"] + r["width"] - 0.1, y_row + rail - RAIL / 2,
                    f["x"] - f["width"] + 0.1, y_row + rail + RAIL / 2)
        wire(cell, "met1", [(X_VSS, y_row + VSS_RAIL), (row["left"] + 0.1, y_row + VSS_RAIL)], RAIL)
        wire(cell, "met1", [(row["right"] - 0.1, y_row + VDD_RAIL), (x_vdd, y_row + VDD_RAIL)],
             RAIL)
    wire(cell, "met1", [(X_VSS, y_mim + 0.4), (X_VSS, y_bar)], RAIL)
    wire(cell, "met1", [(x_vdd, rows[0]["y"] + VDD_RAIL), (x_vdd, y_vdd)], RAIL)

    # The pair's pins for r sit lower than those for f, so the r stubs from the tracks run
    # further over the pair. Each stub is drawn on to its twin's pin level, with a via's pad
    # there, so both channels' gate and drain nets see mirrored wiring.
    half = rows[-1]
    r, f = half["pieces"]
    tracks = INFO[r["cell"].name]["tracks"]
    for net in ("g", "t"):
        (x_r, y_r), (_, y_f) = r["stubs"][net], f["stubs"][net]
        y_track = 0.5 + tracks[f"{net}_r"] * TRACK_PITCH
        for x, y_twin in ((r["x"] + x_r, y_f), (f["x"] - x_r, y_r)):
            top = max(y_r, y_f, y_track)
            box(cell, "met2", x - STUB_WIDTH / 2, half["y"] + min(y_r, y_f), x + STUB_WIDTH / 2,
                half["y"] + top)
            for y_stub in (y_r, y_f):
                if abs(y_stub - y_track) < STUB_NOTCH:
                    box(cell, "met2", x - STUB_FILL / 2, half["y"] + min(y_stub, y_track),
                        x + STUB_FILL / 2, half["y"] + max(y_stub, y_track))
            centred(cell, "met2", x, half["y"] + y_twin, 0.26, 0.32)

    # A shared net whose lines meet no other row is bridged on met3 in the gap below its row.
    lone = {}
    for net in sorted(shared):
        if len(blocks[net]) == 1:
            lone.setdefault(next(iter(blocks[net])), []).append(net)
    for index, nets in lone.items():
        if len(nets) > 3:
            raise ValueError(f"row {index} needs {len(nets)} bridges where 3 fit")
        for k, net in enumerate(nets):
            y = rows[index]["y"] - 0.31 - k * (TRACK_WIDTH + TRACK_SPACE)
            wire(cell, "met3", [(lines[net], y), (lines[net + "|m"], y)], TRACK_WIDTH)
            for key in (net, net + "|m"):
                line_via(cell, lines[key], y, "met3")
                spans[key].append(y)

    # array ends of its lines
    for net, y_bus in info["bus"].items():
        y = ya + y_bus
        x_end = xa + info["bus_x"][net][1 if net == "a_f" else 0]
        box(cell, "met3", lines[net] - 0.19, y - BUS_WIDTH / 2, x_end, y + BUS_WIDTH / 2)
        line_via(cell, lines[net], y, "met3")
        spans[net].append(y)
    for k, y_sel in enumerate(info["sel"]):
        net, y = f"s{k + 1}", ya + y_sel
        wire(cell, "met1", [(lines[net], y), (xa + info["sel_x"][k], y)], 0.23)
        line_via(cell, lines[net], y, "met1")
        centred(cell, "met3", lines[net], y, 0.38, 0.7)
        spans[net].append(y)
    for c, y_keep in info["keep"].items():
        net, y = f"keep_{c}", ya + y_keep
        x_end = xa - 0.3 if c == "r" else xa + info["width"] + 0.3
        wire(cell, "met1", [(lines[net], y), (x_end, y)], 0.23)
        line_via(cell, lines[net], y, "met1")
        centred(cell, "met3", lines[net], y, 0.38, 0.7)
        spans[net].append(y)
    y = ya + info["vdd"]
    wire(cell, "met1", [(xa + info["width"] - 0.3, y), (x_vdd, y)], RAIL)
    for net in ("b_r", "b_f"):
        x_node, y_node = xa + info[net][0], ya + info[net][1]
        wire(cell, "met4", [(lines[net], y_node), (x_node, y_node)], LINE_WIDTH)
        spans[net].append(y_node)

    # resistor and MIM ends, each reached by a met3 jog from the net's line over the rows
    for index, (resistor_name, net) in enumerate((("xrbias", "vbn"), ("xrt1", "vthr"),
                                                  ("xrbc", "vbc"))):
        x_end, y_end = ends[resistor_name][net]
        line_via(cell, x_end, y_end, "met1")
        y_jog = rows_top + 0.9 + index * JOG_PITCH
        jog(cell, lines, spans, net, ".res", y_jog, y_end)
        # The jog crosses the a_f and keep_f lines on its way to the resistors, so it runs on
        # to the mirror of its far end and crosses a_r and keep_r alike.
        wire(cell, "met3", [(round(2 * axis - x_end, 3), y_jog), (lines[net], y_jog)], 0.33)
    for index, (net, (_, _, y_far)) in enumerate(below.items()):
        jog(cell, lines, spans, net, ".mim", y_channel + 0.8 + index * JOG_PITCH, y_far)
    for k, (centre, y_tab) in enumerate(trims):
        line_via(cell, centre, y_tab, "met3")
    for net, x in lines.items():
        ys = spans.get(net, [])
        if len(ys) < 2:
            raise ValueError(f"line {net} reaches one place only")
    # A shared net's mirrored line runs as far as its own, over the same rows.
    for net in lines:
        if net.endswith("|m"):
            spans[net] += spans[net[:-2]]
    for net, x in lines.items():
        ys = spans[net]
        box(cell, "met4", x - LINE_WIDTH / 2, min(ys) - LINE_WIDTH / 2, x + LINE_WIDTH / 2,
            max(ys) + LINE_WIDTH / 2)

    # The select lines cross the r half on their way to the array and have no twins. A
    # dummy tied to vdd crosses the f half at each one's mirror slot, so both halves see
    # the same lines overhead.
    y_half = rows[-1]["y"]
    y_tie, y_top = y_half - 0.7, rows_top + 0.1
    def over(net, low, high):
        return min(spans[net]) < high and max(spans[net]) > low
    crossing = [x for net, x in lines.items() if over(net, y_half, rows_top)]
    for net, x in lines.items():
        mirror = round(2 * axis - x, 3)
        if not over(net, y_half, rows_top) or any(abs(mirror - other) < 1e-6 for other in crossing):
            continue
        if any(abs(mirror - lines[other]) < 1e-6 and over(other, y_tie - 0.65, y_top + 0.65)
               for other in lines):
            raise ValueError(f"no room for the dummy of line {net}")
        box(cell, "met4", mirror - LINE_WIDTH / 2, y_tie - LINE_WIDTH / 2, mirror + LINE_WIDTH / 2,
            y_top + LINE_WIDTH / 2)
        line_via(cell, mirror, y_tie, "met1")
        wire(cell, "met1", [(mirror, rows[-2]["y"] + VDD_RAIL), (mirror, y_tie)], 0.23)

    # one flat cell, labelled at its ports only
    cell.flatten(True)
    for layer in list(LABELS.values()) + list(PINS.values()):
        cell.shapes(DRAW.layer(layer)).clear()
    where = {net: place for row in rows for net, place in row["pins"]}
    y_of = {net: row["y"] for row in rows for net, _ in row["pins"]}
    for net in ("ref", "fb", "ta_en", "ta_gain0", "ta_gain1", "ta_gain2", "pfd_rst", "up", "upb",
                "dn", "dnb"):
        x, y = where[net]
        port(cell, "met1", net, x, y_of[net] + y)
    port(cell, "met1", "vss", X_VSS, y_bar - 2.0)
    port(cell, "met1", "vdd", x_vdd, y_vdd - 2.0)
    return cell


# test cells

def nfet_guarded(name, w=5, l=0.15, fingers=4):
    """nfet of four fingers, source and drain strapped on met1, gates joined below, in a ring."""
    cell = DRAW.cell(name)
    bar = 0.5
    device = mos(cell, "n", 0, 0, w, l, fingers, poly_below=bar + POLY_PAD[1])
    x1, y1, x2, y2 = device["box"]
    gates = device["gates"]
    y_bar = -bar - POLY_PAD[1] / 2
    box(cell, "poly", gates[0] - l / 2, y_bar - POLY_PAD[1] / 2, gates[-1] + l / 2,
        y_bar + POLY_PAD[1] / 2)
    poly_pads(cell, gates, y_bar)
    box(cell, "li", gates[0] - LI_WIDTH / 2, y_bar - CONTACT / 2 - LI_END,
        gates[-1] + LI_WIDTH / 2, y_bar + CONTACT / 2 + LI_END)
    for gate in gates:
        via(cell, "mcon", gate, y_bar, below=False, above=False)
    wire(cell, "met1", [(gates[0], y_bar), (gates[-1], y_bar)], 0.29)
    port(cell, "met1", "g", gates[0], y_bar)

    y_source = y2 + 0.5
    y_drain = (y1 + y2) / 2
    sources = device["columns"][0::2]
    drains = device["columns"][1::2]
    for column in sources:
        box(cell, "li", column - LI_WIDTH / 2, y1 + 0.1, column + LI_WIDTH / 2, y_source + 0.1)
        via(cell, "mcon", column, y_source, below=False, above=False)
    wire(cell, "met1", [(sources[0], y_source), (sources[-1], y_source)], 0.29)
    port(cell, "met1", "s", sources[0], y_source)
    for column in drains:
        via(cell, "mcon", column, y_drain, below=False, above=False)
    wire(cell, "met1", [(drains[0], y_drain), (drains[-1], y_drain)], 0.29)
    port(cell, "met1", "d", drains[0], y_drain)

    clear = 0.4
    outer = guard_ring(cell, "p", x1 - clear, y_bar - POLY_PAD[1] / 2 - clear, x2 + clear,
                       y_source + 0.145 + clear)
    port(cell, "met1", "vss", (outer[0] + outer[2]) / 2, outer[1] + TAP_HEIGHT / 2)
    return cell


def mim_switched(name, units=4):
    """MIM units on one top plate, the last one's bottom plate to vss through an nfet."""
    cell = DRAW.cell(name)
    array = mim_row(cell, 0, 4.0, units)
    x_top = array["right"] + 2.0
    y_top = (array["strap"][1] + array["strap"][3]) / 2
    box(cell, "met4", array["right"], array["strap"][1], x_top + 0.245, array["strap"][3])
    stack(cell, x_top, y_top, "li", "met4")
    port(cell, "met1", "top", x_top, y_top)
    for index, (x, y) in enumerate(array["bottoms"][:-1]):
        port(cell, "met2", f"b{index}", x, y)

    x_switch, y_switch = array["bottoms"][-1]
    device = mos(cell, "n", x_switch - 0.6, 0.9, 1.0, 0.15, 1, sd=[SD_END, OUTPUT_SD])
    drain, source = device["columns"]
    gate = device["gates"][0]
    top = device["box"][3]
    via(cell, "mcon", drain, top - 0.5, below=False)
    wire(cell, "met1", [(drain, top - 0.5), (drain, y_switch)], 0.32)
    via(cell, "via", drain, y_switch)
    wire(cell, "met2", [(drain, y_switch), (x_switch, y_switch)], 0.37)
    y_pad = device["box"][1] - POLY_END - 0.3
    box(cell, "poly", gate - 0.075, y_pad, gate + 0.075, device["box"][1])
    poly_pads(cell, [gate], y_pad)
    via(cell, "mcon", gate, y_pad, below=False)
    port(cell, "met1", "sel", gate, y_pad)
    vss = tap_strip(cell, "p", x_switch - 1.2, x_switch + 1.2, -0.3)
    box(cell, "li", source - LI_WIDTH / 2, vss, source + LI_WIDTH / 2, device["li"][1])
    port(cell, "met1", "vss", x_switch, vss)
    return cell


TESTS = {
    "pll_tadet_inv": single_gate(inverter(0.42, 0.84), ["a"]),
    "tadet_inv_2": single_gate(inverter(2, 4), ["a"]),
    "tadet_inv_long": single_gate(inverter(0.42, 0.84, 0.5), ["a"]),
    "pll_tadet_nand2": single_gate(nand2(), ["a", "b"]),
    "pll_tadet_nand3": single_gate(nand3(), ["a", "b", "c"]),
    "pll_tadet_nor3": single_gate(nor3(), ["a", "b", "c"]),
    "pll_tadet_edge": lambda name: logic_row(name, edge_gates("clk", "rstb", "q"),
                                             ["clk", "rstb", "q"]),
    "tadet_strip": channel_strip,
    "tadet_nfet20": nfet_guarded,
    "tadet_mim4": mim_switched,
    "tadet_mim_array": mim_array,
    "tadet_pair": matched_pair,
    "tadet_pair40": lambda name: matched_pair(name, w=5, l=0.5, fingers=8),
    "tadet_pair_narrow": lambda name: matched_pair(name, w=0.75, l=0.5),
}


def picture(gds, png):
    """The drawn cell in the kit's layer colours, a small PNG."""
    import klayout.lay as lay
    import os
    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 900)


def main():
    global DRAW
    parser = argparse.ArgumentParser()
    parser.add_argument("--test", action="store_true", help="draw the test cells, one file each")
    parser.add_argument("--png", default=None, help="also write a picture of pll_tadet here")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    if not args.test:
        out = pathlib.Path(args.out or "build/layout")
        out.mkdir(parents=True, exist_ok=True)
        DRAW = Drawing()
        cell = detector("pll_tadet")
        DRAW.layout.write(str(out / "pll_tadet.gds"), db.SaveLayoutOptions())
        size = cell.dbbox()
        print(f"wrote {out}/pll_tadet.gds, {size.width():.2f} x {size.height():.2f} um, "
              f"{size.width() * size.height():.0f} um2")
        if args.png:
            picture(out / "pll_tadet.gds", args.png)
        return
    out = pathlib.Path(args.out or "build/layout_test")
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in TESTS.items():
        DRAW = Drawing()
        cell = draw(name)
        DRAW.layout.write(str(out / f"{name}.gds"))
        size = cell.dbbox()
        print(f"wrote {out / name}.gds, {size.width():.2f} x {size.height():.2f} um")
    plan = mim_plan(NODE_B_BASE, NODE_B_SEGMENTS, NODE_A_UNITS, ARRAY_ROWS)
    print("MIM array centroids from the centre (x, y) in um:")
    for net, offset in centroids(plan).items():
        print(f"  {net}: {offset[0]:+.3f} {offset[1]:+.3f}")


DRAW = None
INFO = {}

if __name__ == "__main__":
    main()
