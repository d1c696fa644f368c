import argparse
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import pya  # noqa: F401  the kit's PCell library registers through pya
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401

sys.path.insert(0, str(Path(__file__).resolve().parent))
import resistance  # noqa: E402

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0), "nwell": (31, 0), "psd": (14, 0), "mim": (36, 0),
    "boundary": (189, 0),
}
TEXT = 25

# VIAS: cut, lower pad, upper pad
VIAS = {
    "metal1": ("via1", 0.19, 0.3, 0.4, "metal2"),
    "metal2": ("via2", 0.19, 0.4, 0.4, "metal3"),
    "metal3": ("via3", 0.19, 0.4, 0.4, "metal4"),
    "metal4": ("via4", 0.19, 0.4, 0.62, "metal5"),
    "metal5": ("topvia1", 0.42, 0.62, 1.9, "topmetal1"),
    "topmetal1": ("topvia2", 0.9, 1.9, 2.0, "topmetal2"),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

UNIT = 5.5          # cap_cmim unit, um
# scripts/bridge_size.py on the extraction of this drawing (signoff extract signoff/dac.toml dac)
BRIDGE = (5.725, 5.715)  # w, l
PITCH = 10.0        # array site
TRACK = 0.7         # metal2 to metal4 line pitch
WIRE = 0.3
STRAP = 3.0         # topmetal2 top-plate straps

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
INDEX = {name: LAYOUT.layer(*spec) for name, spec in LAYERS.items()}
TEXTS = {name: LAYOUT.layer(LAYERS[name][0], TEXT) for name in METALS}


class Sheet:
    """A cell drawn in um. Shapes given a net are recorded in its resistance network as well."""

    def __init__(self, name):
        self.cell = LAYOUT.create_cell(name)
        self.network = resistance.Network()

    def box(self, layer, x0, y0, x1, y1, net=None):
        self.cell.shapes(INDEX[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        if net:
            if abs(x1 - x0) >= abs(y1 - y0):
                middle = (y0 + y1) / 2
                self.network.wire(net, layer, x0, middle, x1, middle, abs(y1 - y0))
            else:
                middle = (x0 + x1) / 2
                self.network.wire(net, layer, middle, y0, middle, y1, abs(x1 - x0))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, x0, x1, y, width=WIRE, net=None):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)
        if net:
            self.network.wire(net, layer, x0, y, x1, y, width)

    def vline(self, layer, x, y0, y1, width=WIRE, net=None):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)
        if net:
            self.network.wire(net, layer, x, y0, x, y1, width)

    def via(self, lower, x, y, net=None):
        cut, size, low_pad, high_pad, upper = VIAS[lower]
        self.square(cut, x, y, size)
        self.square(lower, x, y, low_pad)
        self.square(upper, x, y, high_pad)
        if net:
            self.network.stack(net, x, y, lower, upper, [(cut, 1)])

    def stack(self, lower, upper, x, y, net=None):
        layers = METALS[METALS.index(lower):METALS.index(upper)]
        for layer in layers:
            self.via(layer, x, y)
        if net:
            self.network.stack(net, x, y, lower, upper, [(VIAS[layer][0], 1) for layer in layers])

    def terminal(self, name, net, layer, x, y):
        self.network.terminal(name, net, layer, x, y)

    def label(self, layer, text, x, y):
        self.cell.shapes(TEXTS[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, child, x, y, mirror=False):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, mirror, x, y)))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def kit_cell(name, **params):
    return LAYOUT.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def active_box(cell):
    return cell.dbbox_per_layer(INDEX["activ"])


# SWITCH ROWS
# Every switch cell has the same rows: a substrate tie and vss rail, NMOS devices with their
# tops aligned, a channel of metal3 tracks, PMOS devices with their bottoms aligned, and the
# vdd rail over n-well ties. Each column holds a PMOS above an NMOS at one gate line. A
# terminal reaches the channel on metal2 through one of three slots (left, gate, right).

TRACKS = ["vref", "sample", "vs", "bit", "up_b", "pass_p", "sample_b", "track", "hold",
          "hold_b", "up", "down_b", "down", "pass_n", "bp"]
# top_switch is drawn as two mirror halves, ref left and top right, whose lines share one
# track. Every line that top or ref could see has a vss track on each side of it.
ALIASES = {"top_lsb": "up_b", "vcm": "sample_b", "top": "hold", "ref": "hold", "rst_b": "up",
           "rst": "down_b", "ref_plate": "bp"}
SHIELDS = ["bit", "pass_p", "track", "hold_b", "down"]
RAILS = {"p": "vdd", "n": "vss"}
RECORDED = {"vref"}     # slot and track nets whose resistance is computed

# ref's descent lands near the left end of top_switch and top's at the mirror point beyond the devices
DESCENT_MARGIN = 6.0
LSB_DESCENT_STEP = 12.0

VSS_RAIL = (0.35, 1.25)
N_TOP = 4.0
CHANNEL = N_TOP + 1.4
P_BOTTOM = CHANNEL + (len(TRACKS) - 1) * TRACK + 1.4
P_BAND = 8.0        # the tallest PMOS, the plate up-driver
ROW_HEIGHT = P_BOTTOM + P_BAND + 2.3
VDD_RAIL = (ROW_HEIGHT - 1.25, ROW_HEIGHT - 0.35)


def track_y(net):
    return CHANNEL + (len(TRACKS) - 1 - TRACKS.index(ALIASES.get(net, net))) * TRACK


class Device:
    def __init__(self, kind, left, gate, right, w, l, role=None):
        self.kind, self.nets, self.w, self.l, self.role = kind, (left, gate, right), w, l, role
        self.cell = kit_cell("pmos" if kind == "p" else "nmos", w=f"{w}u", l=f"{l}u", ng=1)
        self.active = active_box(self.cell)


def column_centres(columns, lead=0.0):
    halves = [max(d.active.width() / 2 for d in pair if d) for pair in columns]
    centres, x = [], 0.9 + lead
    for half in halves:
        x += half + 0.35 + 0.15
        centres.append(x)
        x += half + 0.35 + 0.15 + 0.7
    return centres, halves, x


def switch_cell(name, columns, shared=(), pins=(), width=None, lead=0.0, runs=None):
    """A row cell typed out from its columns: each a pair (pmos, nmos), either may be None.

    runs stretches a net's track to cover the given span, for a line that lands beyond its devices.
    """
    sheet = Sheet(name)
    runs = runs or {}
    centres, halves, x = column_centres(columns, lead)
    right_edge = max(width or 0, x + 0.2)

    # TERMINALS
    slots = {}      # (column, slot) -> {kind: net}
    for index, (pair, centre, half) in enumerate(zip(columns, centres, halves)):
        for device in pair:
            if device is None:
                continue
            band = N_TOP if device.kind == "n" else P_BOTTOM
            step = 1 if device.kind == "n" else -1
            box = device.active
            if device.kind == "n":
                sheet.place(device.cell, centre - box.center().x, N_TOP - box.top)
            else:
                sheet.place(device.cell, centre - box.center().x, P_BOTTOM - box.bottom)
            strips = (centre - box.width() / 2 + 0.07, centre + box.width() / 2 - 0.23)
            for slot, net in zip((0, 1, 2), device.nets):
                slots.setdefault((index, slot), {})[device.kind] = net
            for slot, strip in zip((0, 2), strips):
                net = device.nets[slot]
                if net == RAILS[device.kind]:
                    rail = VSS_RAIL[1] if device.kind == "n" else VDD_RAIL[0]
                    sheet.box("metal1", strip, band, strip + 0.16, rail)
                    if device.role and net == "vss":
                        # the strip is fed along the active by its contacts, so the path starts at the active's edge
                        edge = band - device.w
                        sheet.network.wire(net, "metal1", strip + 0.08, edge, strip + 0.08, rail, 0.16)
                        sheet.terminal(device.role, net, "metal1", strip + 0.08, edge)
            # gate contact beyond the active, on the channel side
            pad_y = band + step * 0.7
            poly_half = max(0.15, device.l / 2)
            sheet.box("poly", centre - device.l / 2, band, centre + device.l / 2, pad_y)
            sheet.box("poly", centre - poly_half, pad_y - 0.15, centre + poly_half, pad_y + 0.15)
            sheet.square("cont", centre, pad_y, 0.16)
            sheet.square("metal1", centre, pad_y, 0.3)
            sheet.via("metal1", centre, pad_y)

    # SERIES NODES
    # A node between two devices of one row in neighbouring columns is joined on metal1.
    counts = {}
    for (index, slot), nets in slots.items():
        for kind, net in nets.items():
            if slot != 1:
                counts.setdefault((kind, net), []).append((index, slot))
    joined = set()
    for (kind, net), places in counts.items():
        places.sort()
        if len(places) == 2 and places[0][1] == 2 and places[1] == (places[0][0] + 1, 0):
            index = places[0][0]
            band, step = (N_TOP, 1) if kind == "n" else (P_BOTTOM, -1)
            left = columns[index][0 if kind == "p" else 1].active
            right = columns[index + 1][0 if kind == "p" else 1].active
            x0 = centres[index] + left.width() / 2 - 0.23
            x1 = centres[index + 1] - right.width() / 2 + 0.23
            sheet.box("metal1", x0, band - step * 0.1, x0 + 0.16, band + step * 0.35)
            sheet.box("metal1", x1 - 0.16, band - step * 0.1, x1, band + step * 0.35)
            sheet.box("metal1", x0, band + step * 0.05, x1, band + step * 0.35)
            joined.add((kind, net))

    # SLOTS
    tracked, pin_x = {}, {}
    for (index, slot), nets in slots.items():
        nets = {kind: net for kind, net in nets.items() if (kind, net) not in joined or slot == 1}
        if not nets:
            continue
        centre, half = centres[index], halves[index]
        x = centre + (slot - 1) * (half + 0.5)
        shared_slot = len(nets) == 2 and nets["p"] == nets["n"]
        lines = [tuple(nets)] if shared_slot else [(kind,) for kind in nets]
        ends = {}
        for kind, net in nets.items():
            band, step = (N_TOP, 1) if kind == "n" else (P_BOTTOM, -1)
            if slot == 1:
                ends[kind] = band + step * 0.7
                continue
            if net == RAILS[kind] and not shared_slot:
                continue
            box = columns[index][0 if kind == "p" else 1].active
            strip = centre - box.width() / 2 + 0.07 if slot == 0 else centre + box.width() / 2 - 0.23
            recorded = net if net in RECORDED else None
            sheet.box("metal1", strip, band - step * 0.1, strip + 0.16, band + step * 0.35, recorded)
            sheet.box("metal1", x, band + step * 0.05, strip + 0.16 * (slot == 0), band + step * 0.35, recorded)
            sheet.box("metal1", x - 0.15, band + step * 0.05, x + 0.15, band + step * 0.35)
            sheet.via("metal1", x, band + step * 0.2, recorded)
            role = columns[index][0 if kind == "p" else 1].role
            if recorded and role:
                sheet.terminal(role, net, "metal1", strip + 0.08, band)
            ends[kind] = band + step * 0.2
        for line in lines:
            if line[0] not in ends:
                continue
            net = nets[line[0]]
            points = [ends[kind] for kind in line]
            if net in pins:
                points.append(ROW_HEIGHT)
                pin_x[net] = x
            if slot == 1 and net in RAILS.values():
                rail = sum(VDD_RAIL if net == "vdd" else VSS_RAIL) / 2
                points.append(rail)
                sheet.via("metal1", x, rail)
            elif net not in RAILS.values():
                points.append(track_y(net))
                tracked.setdefault(net, []).append(x)
            sheet.vline("metal2", x, min(points) - 0.2, max(points) + 0.2, net=net if net in RECORDED else None)
        if not shared_slot and len(ends) == 2:
            assert track_y(nets["p"]) > track_y(nets["n"]), (name, index, slot, nets)

    # TRACKS
    extents = {}
    for net, xs in tracked.items():
        y = track_y(net)
        x0, x1 = (0.0, right_edge) if net in shared else (min(xs) - 0.2, max(xs) + 0.2)
        if net in runs:
            x0, x1 = min(x0, runs[net][0]), max(x1, runs[net][1])
        extents[net] = (x0, x1)
        recorded = net if net in RECORDED else None
        sheet.hline("metal3", x0, x1, y, net=recorded)
        for x in xs:
            sheet.via("metal2", x, y, recorded)
    for net in shared:
        if net not in tracked:
            sheet.hline("metal3", 0.0, right_edge, track_y(net), net=net if net in RECORDED else None)

    # RAILS AND TIES
    sheet.box("metal1", 0.0, VSS_RAIL[0], right_edge, VSS_RAIL[1], "vss")
    sheet.box("metal1", 0.0, VDD_RAIL[0], right_edge, VDD_RAIL[1])
    ptap, ntap = kit_cell("ptap1"), kit_cell("ntap1", w="1u", l="0.78u")
    x = 1.0
    while x + 1.2 < right_edge:
        sheet.place(ptap, x, sum(VSS_RAIL) / 2 - 0.39)
        sheet.place(ntap, x, sum(VDD_RAIL) / 2 - 0.39)
        x += 6.0
    sheet.box("nwell", 0.0, P_BOTTOM - 0.6, right_edge, ROW_HEIGHT)
    sheet.box("psd", 0.0, P_BOTTOM - 0.4, right_edge, P_BOTTOM + P_BAND + 0.4)
    return sheet, right_edge, extents, pin_x


def pmos(left, gate, right, w=0.6, l=0.13, role=None):
    return Device("p", left, gate, right, w, l, role)


def nmos(left, gate, right, w=0.3, l=0.13, role=None):
    return Device("n", left, gate, right, w, l, role)


def plate_switch(name, track_input, bit="bit"):
    """dac_switch as drawn: its devices, column by column, in the order of the schematic."""
    vs = "vs" if track_input else "vss"
    columns = [
        (pmos("vdd", "sample", "sample_b"), nmos("vss", "sample", "sample_b")),
        (pmos("vdd", "sample_b", "tr1"), nmos("vss", "sample_b", "track")),
        (pmos("tr1", "up", "tr2"), nmos("vss", "up", "track")),
        (pmos("tr2", "down", "track"), nmos("vss", "down", "track")),
        (pmos("vdd", "track", "pass_p"), nmos("vss", "track", "pass_p")),
        (pmos("vdd", "pass_p", "pass_n"), nmos("vss", "pass_p", "pass_n")),
        (pmos("vdd", "sample", "hd1"), nmos("vss", "sample", "hold")),
        (pmos("hd1", "pass_n", "hold"), nmos("vss", "pass_n", "hold")),
        (pmos("vdd", "hold", "hold_b"), nmos("vss", "hold", "hold_b")),
        (pmos("vdd", bit, "up_b"), nmos("up_b", bit, "up1")),
        (pmos("vdd", "hold", "up_b"), nmos("up1", "hold", "up2")),
        (pmos("vdd", "down_b", "up_b"), nmos("up2", "down_b", "vss")),
        (pmos("vdd", "up_b", "up"), nmos("vss", "up_b", "up", w=0.15, l=0.5)),
        (pmos("vdd", bit, "dn1"), nmos("vss", bit, "down")),
        (pmos("dn1", "hold_b", "dn2"), nmos("vss", "hold_b", "down")),
        (pmos("dn2", "up", "down"), nmos("vss", "up", "down")),
        (pmos("vdd", "down", "down_b", w=0.15, l=0.5), nmos("vss", "down", "down_b")),
        (pmos(vs, "pass_p", "bp", w=2, l=0.26), nmos(vs, "pass_n", "bp", w=2, l=0.26)),
        (pmos("vref", "up_b", "bp", w=8, role="up"), nmos("vss", "down", "bp", w=2, role="down")),
    ]
    shared = ["vref", "sample"] + (["vs"] if track_input else [])
    return switch_cell(name, columns, shared, pins=["bp"], width=50.0)


def reset_switch():
    """top_switch with the landing points of the top_lsb, top and ref lines."""
    columns = [
        (None, nmos("ref", "rst", "ref_stack", w=1)),
        (pmos("ref", "rst_b", "vcm", w=1, l=0.26), nmos("ref_stack", "rst", "vcm", w=1)),
        (pmos("vdd", "rst", "rst_b"), nmos("vss", "rst", "rst_b")),
        (None, nmos("vss", "rst", "top_lsb", w=0.15)),
        (pmos("vcm", "rst_b", "top", w=1, l=0.26), nmos("vcm", "rst", "top_stack", w=1)),
        (None, nmos("top_stack", "rst", "top", w=1)),
    ]
    lead = DESCENT_MARGIN + 1.5
    centres, _, _ = column_centres(columns, lead)
    axis = (centres[1] + centres[4]) / 2
    descents = {"ref": DESCENT_MARGIN, "top": 2 * axis - DESCENT_MARGIN}
    descents["top_lsb"] = descents["top"] + LSB_DESCENT_STEP
    width = descents["top_lsb"] + 2.5
    runs = {net: (x - 0.2, x + 0.2) for net, x in descents.items()}
    sheet, width, extents, pins = switch_cell("top_switch", columns, width=width, lead=lead, runs=runs)

    # SHIELDS
    for track in SHIELDS:
        sheet.hline("metal3", 0.0, width, track_y(track))
    return sheet, width, extents, pins, descents


def reference_plate():
    columns = [(None, nmos("vss", "vdd", "ref_plate", w=2, role=f"plate{index + 1}")) for index in range(3)]
    return switch_cell("ref_plate", columns, pins=["ref_plate"], width=PITCH)


# VREF DECOUPLING
# Two rows of PMOS with their channels on vref and their gates joined across the middle to
# vss. The source and drain strips of both rows rise on metal2 to a vref strap at the top,
# and the n-well ties sit in the gaps between the columns, each tied to the strip beside it.

DECAP = (10.0, 10.0)    # w, l
DECAP_COLUMNS = 4
DECAP_PITCH = 13.1
DECAP_ROWS = (2.0, 14.4)     # bottoms of the two device rows
DECAP_GATE_Y = 13.2
DECAP_STRAP = 24.9


def vref_decap():
    sheet = Sheet("vref_decap")
    device = kit_cell("pmos", w=f"{DECAP[0]}u", l=f"{DECAP[1]}u", ng=1)
    ntap = kit_cell("ntap1", w="1u", l="0.78u")
    active = active_box(device)
    strips = (0.15, active.width() - 0.15)
    width = (DECAP_COLUMNS - 1) * DECAP_PITCH + active.width()
    for column in range(DECAP_COLUMNS):
        x = column * DECAP_PITCH
        for bottom in DECAP_ROWS:
            sheet.place(device, x, bottom)

        # GATES
        poly = (x + (active.width() - DECAP[1]) / 2, x + (active.width() + DECAP[1]) / 2)
        sheet.box("poly", poly[0], DECAP_ROWS[0] + DECAP[0], poly[1], DECAP_ROWS[1])
        contact = poly[0] + 0.3
        while contact < poly[1] - 0.3:
            sheet.square("cont", contact, DECAP_GATE_Y, 0.16)
            contact += 0.5

        # SOURCE AND DRAIN
        for side, strip in zip("sd", strips):
            sheet.vline("metal2", x + strip, DECAP_ROWS[0] + DECAP[0] / 2 - 0.2, DECAP_STRAP + 0.2, net="vref")
            for row, bottom in enumerate(DECAP_ROWS):
                sheet.via("metal1", x + strip, bottom + DECAP[0] / 2, "vref")
                # the device's own strip, fed along its length by its contacts
                sheet.network.wire("vref", "metal1", x + strip, bottom + DECAP[0] / 2, x + strip, bottom + DECAP[0] / 2, 0.16)
                sheet.terminal(f"{column + 1}{'ab'[row]} {side}", "vref", "metal1", x + strip, bottom + DECAP[0] / 2)
            sheet.via("metal1", x + strip, DECAP_STRAP, "vref")

        # WELL TIES
        if column < DECAP_COLUMNS - 1:
            gap = x + (active.width() + DECAP_PITCH) / 2
            for bottom in DECAP_ROWS:
                middle = bottom + DECAP[0] / 2
                sheet.place(ntap, gap - 0.5, middle - 0.39)
                sheet.hline("metal1", x + strips[1] - 0.08, gap, middle)

    sheet.hline("metal1", 0.0, width + 1.4, DECAP_GATE_Y)
    sheet.vline("metal1", width + 1.25, VSS_RAIL[0], DECAP_GATE_Y + 0.15)
    sheet.hline("metal1", 0.0, width, DECAP_STRAP, net="vref")
    sheet.box("nwell", -0.31, DECAP_ROWS[0] - 0.31, width + 0.31, DECAP_ROWS[1] + DECAP[0] + 0.31)
    return sheet, width + 1.4


# CAPACITOR ARRAY
# Columns of units share one top plate net, joined on a topmetal2 strap; each unit's
# bottom plate drops through a via stack to a metal3 track under its column, and the tracks
# end on metal4 buses below the array. Dummy units have both plates on vss.

SHIELD_SPAN = (5.0, 10.5)     # metal4 shield under a strap, from a row's lower edge
CENTROID = ["3231", "2303", "3s32", "1323"]      # rows top to bottom, common centroid
MSB = {"3": "bm3", "2": "bm2", "1": "bm1", "0": "bm0", "s": "bs"}
LSB = {"3": "bl3", "2": "bl2", "1": "bl1", "0": "bl0", "s": "vss"}
ROWS = 4
BUSES = ["bm3", "bm2", "bm1", "bm0", "bs", "br", "bl3", "bl2", "bl1", "bl0", "vss"]


def array_columns():
    """Each interior column: its top plate net and its units from the bottom row up."""
    def pattern(names, column):
        return [names[CENTROID[ROWS - 1 - row][column]] for row in range(ROWS)]
    columns = [("top_lsb", pattern(LSB, column)) for column in range(4)]
    columns.append(("top_lsb", [None, "bridge", None, None]))
    msb = iter(range(4))
    for kind in "TRTRCRTRT":
        if kind == "T":
            columns.append(("top", pattern(MSB, next(msb))))
        else:
            columns.append(("ref", ["br"] * ROWS if kind == "R" else [None, "br", None, None]))
    return columns


def capacitor_array(sheet, x0, y0):
    """Draws the array with the lower left unit of its dummy ring at (x0, y0)."""
    unit, bridge = kit_cell("cmim", w="5.5u", l="5.5u"), kit_cell("cmim", w=f"{BRIDGE[0]}u", l=f"{BRIDGE[1]}u")
    interior = array_columns()
    columns = [("vss", [None] * ROWS)] + interior + [("vss", [None] * ROWS)]
    tracks, straps = [], {}
    for index, (strap_net, plates) in enumerate(columns):
        x = x0 + index * PITCH
        sites = [None] + plates + [None]
        nets = sorted({"vss" if plate is None else plate for plate in sites} - {"bridge"})
        track_x = {net: x + 0.75 + k * TRACK for k, net in enumerate(nets)}
        reach = {}
        for row, plate in enumerate(sites):
            y = y0 + row * PITCH
            centre = (x + UNIT / 2, y + UNIT / 2)
            if plate == "bridge":
                sheet.place(bridge, x, y)
                # bottom plate to the top net through the corner beside the next column
                corner = (x + 7.85, y + 7.85)
                sheet.box("metal5", x + 5.0, y + 5.0, corner[0] + 0.45, corner[1] + 0.45)
                sheet.via("metal5", *corner)
                sheet.via("topmetal1", *corner)
                sheet.box("topmetal2", corner[0] - 1.0, corner[1] - 1.0, x + PITCH + UNIT / 2, corner[1] + 1.0)
                centre = (x + snap(BRIDGE[0] / 2), y + snap(BRIDGE[1] / 2))
                straps.setdefault(index, (strap_net, []))[1].append(centre)
                sheet.via("topmetal1", *centre)
                continue
            sheet.place(unit, x, y)
            net = "vss" if plate is None else plate
            sheet.stack("metal3", "metal5", track_x[net], centre[1])
            reach[net] = max(reach.get(net, centre[1]), centre[1])
            if plate is None:
                # dummy: top plate tied to the bottom plate beside the unit
                sheet.box("topmetal1", x + 5.0, centre[1] - 0.82, x + 7.3, centre[1] + 0.82)
                sheet.box("metal5", x + 6.0, centre[1] - 0.5, x + 7.1, centre[1] + 0.5)
                sheet.square("topvia1", x + 6.65, centre[1], 0.42)
            else:
                straps.setdefault(index, (strap_net, []))[1].append(centre)
                sheet.via("topmetal1", *centre)
        for net, top in reach.items():
            tracks.append((net, track_x[net], top))

        # STRAP SHIELDS
        # Between two rows the tracks are bare under the strap, so a metal4 sheet on vss covers
        # them there. Under a unit its own bottom plate does that.
        if strap_net != "vss":
            for row in range(ROWS + 1):
                low, high = y0 + row * PITCH + SHIELD_SPAN[0], y0 + row * PITCH + SHIELD_SPAN[1]
                sheet.box("metal4", x + 0.3, low, x + 4.3, high)
                sheet.via("metal3", track_x["vss"], (low + high) / 2)

        # BRIDGE SHIELD
        # A vss line on metal5 stands between the bridge, whose bottom plate is top, and the LSB units.
        if "bridge" in plates:
            row = sites.index("bridge")
            strip = x - 2.25
            low, high = y0 + row * PITCH - 4.0, y0 + (row + 1) * PITCH - 0.3
            link = y0 + row * PITCH + (SHIELD_SPAN[0] + SHIELD_SPAN[1]) / 2
            sheet.vline("metal5", strip, low, high, 1.0)
            sheet.via("metal4", strip, link)
            sheet.hline("metal4", strip - 0.3, x + 1.0, link, 0.6)

            # Another stands between the bridge's landing on top and the MSB units beside it.
            strip, link = x + 8.8, link - PITCH
            sheet.vline("metal5", strip, low, high, 0.4)
            sheet.via("metal4", strip, link)
            sheet.hline("metal4", x + 4.0, strip + 0.2, link, 0.6)
    return tracks, straps


# CORE
BITS = ["d7", "d6", "d5", "d4", "cs", "d3", "d2", "d1", "d0"]
SWITCH_ROWS = [["top_switch", "d7", "d6", "d5"], ["d4", "cs", "d3"], ["d2", "d1", "d0", "ref_plate"]]
JOINED = {"vss": 1.0, "vdd": 2.0, "vref": 3.0, "sample": 4.0, "vs": 5.0}     # straps left of the rows
DECAP_ROW = 1
DECAP_GAP = 3.3
PLATES = {"d7": "bm3", "d6": "bm2", "d5": "bm1", "d4": "bm0", "cs": "bs",
          "d3": "bl3", "d2": "bl2", "d1": "bl1", "d0": "bl0"}


def draw():
    core = Sheet("dac")

    # SWITCH ROWS
    # Three rows under the buses, each as wide as the array. The rows are joined at their
    # left ends, and the plate lines of the lower rows rise to the buses on metal5.
    msb, lsb, cs = plate_switch("plate_switch_msb", True), plate_switch("plate_switch_lsb", False), \
        plate_switch("plate_switch_cs", True, bit="vss")
    cells = {bit: cs if bit == "cs" else msb if bit in ("d7", "d6", "d5", "d4") else lsb for bit in BITS}
    *cells["top_switch"], descents = reset_switch()
    cells["ref_plate"] = reference_plate()
    links = []
    for index, names in enumerate(SWITCH_ROWS):
        # the lowest row is set off by half a site, so that its plate lines pass beside the middle row's
        y, x = -index * (ROW_HEIGHT + 2.0), PITCH / 2 * (index == 2)
        first = x
        for name in names:
            sheet, width, extents, pins = cells[name]
            core.place(sheet.cell, x, y)
            core.network.add(sheet.network, x, y, f"{name} ")
            for net, pin in pins.items():
                links.append((PLATES.get(name, "br"), x + pin, y + ROW_HEIGHT, index))
            if name in PLATES and name != "cs":
                low, high = extents["bit"]
                core.label("metal3", name, x + (low + high) / 2, y + track_y("bit"))
            x += width
        if index == DECAP_ROW:
            # right of the middle row, clear of its n-well on vdd
            decap, decap_width = vref_decap()
            left = x + DECAP_GAP
            core.place(decap.cell, left, y)
            core.network.add(decap.network, left, y, "decap ")
            core.hline("metal3", x - 0.5, left + 0.35, y + track_y("vref"), net="vref")
            core.via("metal2", left + 0.15, y + track_y("vref"), "vref")
            core.box("metal1", x, y + VSS_RAIL[0], left + decap_width, y + VSS_RAIL[1])
        start = first if index else cells["top_switch"][1]
        for net in ("vref", "sample", "vs")[:3 if index < 2 else 2]:
            recorded = net if net in RECORDED else None
            core.hline("metal3", -JOINED[net] - 0.5, start + 0.5, y + track_y(net), net=recorded)
            core.via("metal3", -JOINED[net], y + track_y(net), recorded)
        if index == 0:
            for track in SHIELDS:
                core.hline("metal3", -JOINED["vss"] - 0.2, 0.2, track_y(track))
                core.via("metal2", -JOINED["vss"], track_y(track))
        for net, rail in (("vdd", VDD_RAIL), ("vss", VSS_RAIL)):
            recorded = net if net == "vss" else None
            core.box("metal1", -5.5, y + rail[0], first, y + rail[1], recorded)
            core.via("metal1", -JOINED[net], y + sum(rail) / 2, recorded)
    bottom = -2 * (ROW_HEIGHT + 2.0)
    for net, offset in JOINED.items():
        low = bottom + (track_y(net) if net not in RAILS.values() else sum(VSS_RAIL if net == "vss" else VDD_RAIL) / 2)
        if net == "vs":
            low += ROW_HEIGHT + 2.0
        high = track_y(net) if net not in RAILS.values() else sum(VDD_RAIL) / 2
        recorded = net if net in RECORDED or net == "vss" else None
        core.vline("metal2" if net in RAILS.values() else "metal4", -offset, low - 0.2, high + 0.2, net=recorded)
    links.append(("vss", -JOINED["vss"], sum(VSS_RAIL) / 2, 0))
    for net, rail in (("vdd", VDD_RAIL), ("vss", VSS_RAIL)):
        core.label("metal1", net, 1.0, sum(rail) / 2)
    for net in ("rst", "vcm"):
        low, high = cells["top_switch"][2][net]
        core.label("metal3", net, (low + high) / 2, track_y(net))
    for net in ("vref", "sample", "vs"):
        core.label("metal3", net, cells["top_switch"][1] + 1.0, track_y(net))
    core.terminal("pin", "vref", "metal3", cells["top_switch"][1] + 1.0, track_y("vref"))

    # ARRAY
    bus_y = {net: ROW_HEIGHT + 2.0 + (len(BUSES) - 1 - k) * TRACK for k, net in enumerate(BUSES)}
    y0 = ROW_HEIGHT + 2.0 + len(BUSES) * TRACK + 2.5
    x0 = descents["top_lsb"] + 2.5
    while not all(6.8 <= (pin - x0) % PITCH <= 7.2 for _, pin, _, row in links if not row and pin > x0):
        x0 += 0.1
    tracks, straps = capacitor_array(core, x0, y0)

    # BOTTOM PLATE BUSES
    ends = {}
    for net, track, top in tracks:
        core.vline("metal3", track, bus_y[net] - 0.2, top + 0.2)
        core.via("metal3", track, bus_y[net])
        ends.setdefault(net, []).append(track)
    for net, pin, top, row in links:
        if row:
            core.vline("metal2", pin, top, top + 0.8)
            core.stack("metal2", "metal5", pin, top + 0.6)
            core.vline("metal5", pin, top + 0.4, bus_y[net] + 0.3, 0.62)
            core.via("metal4", pin, bus_y[net])
        else:
            core.vline("metal2", pin, top - 0.5 if net != "vss" else top, bus_y[net] + 0.2)
            core.via("metal2", pin, bus_y[net])
            core.via("metal3", pin, bus_y[net])
            clash = [t for n, t, _ in tracks if abs(t - pin) < 0.8 and bus_y[net] >= bus_y[n] - 0.3]
            assert not clash, (net, pin, clash)
        ends.setdefault(net, []).append(pin)
    for net, xs in ends.items():
        core.hline("metal4", min(xs) - 0.2, max(xs) + 0.2, bus_y[net])

    # TOP PLATES
    array_top = y0 + (ROWS + 1) * PITCH + UNIT + 0.6
    bar_y = {"top_lsb": array_top + 3.0, "top": array_top + 18.0, "ref": array_top + 27.0}
    reach = {}
    for index, (net, centres) in sorted(straps.items()):
        x = centres[0][0]
        # from the dummy row below, so that every unit has the strap across both of its edges
        low = y0 + UNIT / 2
        reach[net] = max(reach.get(net, x), x)
        if net == "ref":
            # under the top bar on topmetal1
            below, above = bar_y["top"] - 4.5, bar_y["top"] + 4.5
            core.vline("topmetal2", x, low, below, STRAP)
            core.via("topmetal1", x, below)
            core.vline("topmetal1", x, below, above, 1.9)
            core.via("topmetal1", x, above)
            core.vline("topmetal2", x, above, bar_y[net] + 1.5, STRAP)
        else:
            core.vline("topmetal2", x, low, bar_y[net] + 1.5, STRAP)
    for net, x in descents.items():
        core.hline("topmetal2", x - 1.5, reach[net] + 1.5, bar_y[net], STRAP)
        core.vline("topmetal2", x, track_y(net) - 1.0, bar_y[net] + 1.5, STRAP)
        core.stack("metal3", "topmetal2", x, track_y(net))
        if net != "top_lsb":
            core.label("topmetal2", net, x, track_y(net))
    return core


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/dac.gds")
    parser.add_argument("--paths", action="store_true", help="print the resistance of every vref and vss path")
    args = parser.parse_args()
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    core = draw()
    LAYOUT.write(str(out))
    if args.paths:
        try:
            rows, worst = resistance.paths(core.network, resistance.kit_values())
        except resistance.NetworkError as error:
            print(f"dac.py: {error}", file=sys.stderr)
            return 1
        resistance.print_paths(rows, worst, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
