"""Layout of the time-amplified detector, drawn on the SKY130 layers with klayout.db."""

import argparse
import math
import pathlib
import sys

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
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


def mim_array(cell, x, y, count, side=MIM_UNIT, tab=0.9):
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
    tracks = [0.5 + index * TRACK_PITCH
              for index in range(int((height - 1.0) // TRACK_PITCH) + 1)]
    ends = [-math.inf] * len(tracks)
    spans = sorted((min(x for x, _ in pins), max(x for x, _ in pins), net)
                   for net, pins in nets.items() if len(pins) > 1)
    for left, right, net in spans:
        free = [index for index, end in enumerate(ends)
                if left - end >= TRACK_WIDTH + TRACK_SPACE]
        if not free:
            raise ValueError(f"no track left for net {net}")
        pins = nets[net]
        middle = sum(y for _, y in pins) / len(pins)
        index = min(free, key=lambda i: abs(tracks[i] - middle))
        ends[index] = right
        y_track = tracks[index]
        for x, y in pins:
            narrow_via(cell, "via", x, y)
            if y != y_track:
                box(cell, "met2", x - STUB_WIDTH / 2, min(y, y_track), x + STUB_WIDTH / 2,
                    max(y, y_track))
            narrow_via(cell, "via2", x, y_track)
        box(cell, "met3", left - TRACK_WIDTH / 2, y_track - TRACK_WIDTH / 2,
            right + TRACK_WIDTH / 2, y_track + TRACK_WIDTH / 2)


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
    array = mim_array(cell, 0, 4.0, units)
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
}


def main():
    global DRAW
    parser = argparse.ArgumentParser()
    parser.add_argument("--test", action="store_true", help="draw the test cells, one file each")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    if not args.test:
        sys.exit("pll_tadet is not drawn yet. Use --test for the test cells.")
    out = pathlib.Path(args.out or "build/layout_test")
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in TESTS.items():
        DRAW = Drawing()
        draw(name)
        DRAW.layout.write(str(out / f"{name}.gds"))
        print(f"wrote {out / name}.gds")


DRAW = None

if __name__ == "__main__":
    main()
