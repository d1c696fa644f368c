import argparse
import atexit
import json
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder and removes them, so two drawings at once race. Each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="dac_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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
# CUT ARRAYS: size, space, space in arrays of more than three rows and columns, margin in the pads
CUT_ARRAYS = {
    "via1": (0.19, 0.22, 0.29, 0.05), "via2": (0.19, 0.22, 0.29, 0.05), "via3": (0.19, 0.22, 0.29, 0.05),
    "via4": (0.19, 0.22, 0.29, 0.05), "topvia1": (0.42, 0.42, 0.42, 0.1), "topvia2": (0.9, 1.06, 1.06, 0.5),
}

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

    def cuts(self, cut, x0, y0, x1, y1):
        """As many cuts as fit in the box with their margin and array space; returns the count."""
        size, space, array_space, margin = CUT_ARRAYS[cut]

        def fit(space):
            # floor, not int: a box too small for one cut gets none, not one that sticks out
            return [max(0, math.floor((high - low - 2 * margin - size) / (size + space) + 1e-6) + 1)
                    for low, high in ((x0, x1), (y0, y1))]
        counts = fit(space)
        if min(counts) > 3:
            space = array_space
            counts = fit(space)
        for column in range(counts[0]):
            for row in range(counts[1]):
                x = snap(x0 + margin + size / 2 + column * (size + space))
                y = snap(y0 + margin + size / 2 + row * (size + space))
                self.square(cut, x, y, size)
        return counts[0] * counts[1]

    def via_stack(self, net, x0, y0, x1, y1, lower, upper, point=None):
        """A via stack filling the box from lower to upper, recorded at point (the box's centre by default).

        A level whose cut does not fit the box gets pads widened about the centre to hold one column.
        """
        levels = []
        for layer in METALS[METALS.index(lower):METALS.index(upper)]:
            cut, above = VIAS[layer][0], VIAS[layer][4]
            size, _, _, margin = CUT_ARRAYS[cut]
            half = max((x1 - x0) / 2, size / 2 + margin)
            middle = (x0 + x1) / 2
            box = (snap(middle - half), y0, snap(middle + half), y1)
            self.box(layer, *box)
            self.box(above, *box)
            count = self.cuts(cut, *box)
            assert count, (net, cut, box)
            levels.append((cut, count))
        x, y = point or ((x0 + x1) / 2, (y0 + y1) / 2)
        self.network.stack(net, x, y, lower, upper, levels)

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
DRIVER_STRAP = 0.7      # widened source strip of a plate driver, two via1 columns
RAIL_STACK = (5.0, 3.5)     # rail stack beside a down-driver, left and right of its centre
RAIL_STACK_Y = (-0.6, VSS_RAIL[1])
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
    rail_stacks = []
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
            if device.role:
                # The source strip is widened away from the gate, and the path starts where it
                # meets the active, since its contacts feed it along the whole channel.
                source = (strips[0] + 0.16 - DRIVER_STRAP, strips[0] + 0.16)
                middle = sum(source) / 2
                if device.kind == "n":
                    edge = band - device.w
                    sheet.box("metal1", source[0], VSS_RAIL[1] - 0.1, source[1], edge + 0.3)
                    sheet.network.wire("vss", "metal1", middle, edge, middle, VSS_RAIL[1], DRIVER_STRAP)
                    sheet.terminal(device.role, "vss", "metal1", middle, edge)
                    rail_stacks.append((centre - RAIL_STACK[0], centre + RAIL_STACK[1]))
                else:
                    # The strip's metal1 and metal2 reach down over the slot's own stub and line,
                    # and the cuts start clear of the slot's via.
                    top = band + device.w
                    sheet.box("metal1", source[0], band - 0.35, source[1], band + 0.4)
                    sheet.box("metal2", centre - half - 0.65, band - 0.25, source[1], band + 0.4)
                    sheet.box("metal1", source[0], band, source[1], top)
                    sheet.network.wire("vref", "metal1", middle, band, middle, top, DRIVER_STRAP)
                    sheet.via_stack("vref", source[0], band + 0.3, source[1], top, "metal1", "topmetal1")
                    sheet.terminal(device.role, "vref", "metal1", middle, (band + top) / 2)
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
    for low, high in merged(rail_stacks, 0.3, right_edge - 0.3):
        rail_stack(sheet, low, high)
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


def merged(spans, low, high):
    """Overlapping spans joined, each clipped to low and high."""
    joined = []
    for start, end in sorted(spans):
        start, end = max(start, low), min(end, high)
        if joined and start <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((start, end))
    return joined


def rail_stack(sheet, low, high):
    """vss rail to the topmetal1 strap: the rail's metal1 grows down into the gap below the row to hold four rows of via1."""
    sheet.box("metal1", low, RAIL_STACK_Y[0], high, VSS_RAIL[1])
    sheet.via_stack("vss", low, RAIL_STACK_Y[0], high, VSS_RAIL[1], "metal1", "topmetal1",
                    point=((low + high) / 2, sum(VSS_RAIL) / 2))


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
# Pairs of PMOS rows with their channels on vref. Each device is a row of 2 um fingers, and the
# fingers of a pair face each other across a gap where their gates join a vss bus. Every source
# and drain strip rises through a via stack to a topmetal1 plate over the block, which joins the
# row's vref strap, and n-well ties at both ends of each device join the strip beside them.

DECAP_FINGER = (4.2, 2.0)       # w, l of one finger; 2 um keeps the capacitance through the comparator's edge
DECAP_BOTTOM = 2.0
DECAP_GATE_GAP = 2.4            # between the two rows of a pair
DECAP_PAIR_STEP = 12.4
DECAP_TIE = (0.65, 1.0)         # space from an active, width of a tie column
DECAP_PLATE_Y = 1.5             # bottom of the topmetal1 plate
DECAP_STRIP = 1.2               # source and drain strip with its via stack
DECAP_GAP = 3.3                 # from a switch row, clear of its n-well on vdd


def decap_strips(cell):
    return sorted({(round(shape.dbox.left, 3), round(shape.dbox.right, 3)) for shape in cell.each_shape(INDEX["metal1"])})


def vref_decap(name, fingers, segments, pairs):
    """segments devices of fingers each along a row, with a tie column before, between and after them."""
    sheet = Sheet(name)
    finger_w, finger_l = DECAP_FINGER
    device = kit_cell("pmos", w=f"{round(finger_w * fingers, 3)}u", l=f"{finger_l}u", ng=fingers)
    ntap = kit_cell("ntap1", w="1u", l="0.78u")
    active = active_box(device)
    tie_column = DECAP_TIE[0] * 2 + DECAP_TIE[1]
    lefts = [tie_column + segment * (active.width() + tie_column) for segment in range(segments)]
    right = lefts[-1] + active.width()
    bus_x = right + tie_column + 0.6
    polys = sorted({(shape.dbox.left, shape.dbox.right) for shape in device.each_shape(INDEX["poly"])})
    left = lefts[0]
    bottoms = []
    for pair in range(pairs):
        low = DECAP_BOTTOM + pair * DECAP_PAIR_STEP
        high = low + finger_w + DECAP_GATE_GAP
        gate_y = low + finger_w + DECAP_GATE_GAP / 2
        bottoms += [(pair, "ab"[0], low), (pair, "ab"[1], high)]

        # GATES
        for start in lefts:
            for poly in polys:
                sheet.box("poly", start + poly[0], low + finger_w, start + poly[1], high)
                contact = start + poly[0] + 0.3
                while contact < start + poly[1] - 0.3:
                    sheet.square("cont", contact, gate_y, 0.16)
                    contact += 0.5
        sheet.hline("metal1", left, bus_x + 0.3, gate_y)

    strips = decap_strips(device)
    for pair, side, bottom in bottoms:
        middle = bottom + finger_w / 2
        for segment, start in enumerate(lefts):
            sheet.place(device, start, bottom)

            # SOURCE AND DRAIN
            for number, (x0, x1) in enumerate(strips):
                # widened over the gates' edges to hold three via columns
                strip = start + (x0 + x1) / 2
                x0, x1 = strip - DECAP_STRIP / 2, strip + DECAP_STRIP / 2
                sheet.box("metal1", x0, bottom, x1, bottom + finger_w)
                device_name = f"{pair + 1}{side}{'' if segments == 1 else 'lr'[segment]}"
                label = f"{device_name} {number + 1}"
                sheet.network.fingers[device_name] = fingers
                sheet.network.wire("vref", "metal1", strip, middle, strip, middle, x1 - x0)
                sheet.terminal(label, "vref", "metal1", strip, middle)
                sheet.via_stack("vref", x0, bottom, x1, bottom + finger_w, "metal1", "topmetal1")

        # WELL TIES
        ends = [(start + 0.15, start + active.width() - 0.15) for start in lefts]
        for index in range(segments + 1):
            tie = DECAP_TIE[0] + index * (active.width() + tie_column)
            strip = ends[index][0] if index < segments else ends[-1][1]
            sheet.place(ntap, tie, middle - 0.39)
            sheet.hline("metal1", min(tie + 0.5, strip), max(tie + 0.5, strip), middle)

    top = bottoms[-1][2] + finger_w
    gate_ys = [DECAP_BOTTOM + pair * DECAP_PAIR_STEP + finger_w + DECAP_GATE_GAP / 2 for pair in range(pairs)]
    sheet.vline("metal1", bus_x, VSS_RAIL[0], max(gate_ys) + 0.15, 0.6)
    sheet.box("nwell", 0.0, DECAP_BOTTOM - 0.5, right + tie_column, top + 0.5)
    return sheet, bus_x + 0.3, top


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
# row: fingers a device, devices along a row (each within 20 um of a tie), pairs
DECAPS = {1: (9, 2, 2), 2: (12, 1, 1)}
PLATES = {"d7": "bm3", "d6": "bm2", "d5": "bm1", "d4": "bm0", "cs": "bs",
          "d3": "bl3", "d2": "bl2", "d1": "bl1", "d0": "bl0"}


# REFERENCE AND GROUND NETWORK
# Each switch row carries a topmetal1 vref strap over its PMOS band, which the up-drivers' via
# stacks reach, and a topmetal1 vss strap over its rail, which the rail's via stacks reach.
# Topmetal2 lines across the rows join the vss straps at both ends and under the arrays, and
# one joins the vref straps, with the vref pin on it at the middle row.

VREF_STRAP = (P_BOTTOM - 0.5, P_BOTTOM + P_BAND + 0.5)
VSS_STRAP = (-0.95, 3.0)
VSS_JOINS = (-3.0, 70.0, 110.0, 149.0)
VREF_SPINE = 130.0
JOIN_WIDTH = 4.0
STRAP_REACH = 40.0          # from a row's first plate switch to the vref strap's start
LEFT_STACKS = (1.0, 5.0)    # rail stacks at the rows' left ends, from each row's first cell


def reference_network(core, row_ends, decaps):
    vref_straps, vss_straps = [], []
    for index, (first, plate_start, end) in enumerate(row_ends):
        y = -index * (ROW_HEIGHT + 2.0)
        vref_end = decaps[index][0] + 0.5 if index in decaps else end + 0.5
        # the vss strap reaches under the whole of the last join, and keeps topmetal1's space
        # from the decoupling's plate
        vss_end = max(end + 0.1, VSS_JOINS[-1] + JOIN_WIDTH / 2)
        if index in decaps:
            vss_end = min(vss_end, decaps[index][0] - 2.0)
        vref_straps.append((plate_start + STRAP_REACH, y + VREF_STRAP[0], vref_end, y + VREF_STRAP[1]))
        vss_straps.append((-5.5, y + VSS_STRAP[0], vss_end, y + VSS_STRAP[1]))
        core.box("topmetal1", *vref_straps[-1], "vref")
        core.box("topmetal1", *vss_straps[-1], "vss")
        if index in decaps:
            left, right, top = decaps[index]
            core.box("topmetal1", left, y + DECAP_PLATE_Y, right, y + max(VREF_STRAP[1], top + 0.5), "vref")

        # rail stacks at the left end
        low, high = first + LEFT_STACKS[0], first + LEFT_STACKS[1]
        core.box("metal1", low, y + RAIL_STACK_Y[0], high, y + VSS_RAIL[1])
        core.via_stack("vss", low, y + RAIL_STACK_Y[0], high, y + VSS_RAIL[1], "metal1", "topmetal1",
                       point=((low + high) / 2, y + sum(VSS_RAIL) / 2))

    # JOINS
    for x in VSS_JOINS:
        join(core, "vss", x, vss_straps)
    join(core, "vref", VREF_SPINE, vref_straps)
    pin_y = (vref_straps[1][1] + vref_straps[1][3]) / 2
    core.label("topmetal2", "vref", VREF_SPINE, pin_y)
    core.terminal("pin", "vref", "topmetal2", VREF_SPINE, pin_y)


def join(core, net, x, straps):
    """A topmetal2 line across the rows with a topvia2 array onto each of its net's straps.

    The cuts fill the overlap of the line and a strap, so that both metals enclose them.
    """
    low, high = min(strap[1] for strap in straps), max(strap[3] for strap in straps)
    core.vline("topmetal2", x, low, high, JOIN_WIDTH, net=net)
    for left, bottom, right, top in straps:
        box = (max(left, x - JOIN_WIDTH / 2), bottom, min(right, x + JOIN_WIDTH / 2), top)
        count = core.cuts("topvia2", *box)
        assert count, (net, x, bottom)
        core.network.stack(net, (box[0] + box[2]) / 2, (bottom + top) / 2, "topmetal1", "topmetal2",
                           [("topvia2", count)])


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
    row_ends, decaps = [], {}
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
        row_ends.append((first, first + cells["top_switch"][1] * (index == 0), x))
        if index in DECAPS:
            # right of the row, clear of its n-well on vdd and of the plate lines that rise through it
            fingers, segments, pairs = DECAPS[index]
            decap, decap_width, decap_top = vref_decap(f"vref_decap_{index}", fingers, segments, pairs)
            left = x + DECAP_GAP
            core.place(decap.cell, left, y)
            core.network.add(decap.network, left, y, f"decap row {index} ")
            core.box("metal1", x, y + VSS_RAIL[0], left + decap_width, y + VSS_RAIL[1])
            decaps[index] = (left, left + decap_width, decap_top)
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
    core.terminal("pin", "vss", "metal1", 1.0, sum(VSS_RAIL) / 2)
    for net in ("rst", "vcm"):
        low, high = cells["top_switch"][2][net]
        core.label("metal3", net, (low + high) / 2, track_y(net))
    for net in ("sample", "vs"):
        core.label("metal3", net, cells["top_switch"][1] + 1.0, track_y(net))
    reference_network(core, row_ends, decaps)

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
        if row and net == "br":
            # Cr's plate line steps left in the gap above its row, so that it rises beside the
            # middle row's decoupling rather than through it.
            jog = row_ends[1][2] + DECAP_GAP / 2 - 0.15
            core.vline("metal2", pin, top, top + 1.5)
            core.stack("metal2", "metal4", pin, top + 1.3)
            core.hline("metal4", jog - 0.2, pin + 0.2, top + 1.3)
            core.via("metal4", jog, top + 1.3)
            core.vline("metal5", jog, top + 1.1, bus_y[net] + 0.3, 0.62)
            core.via("metal4", jog, bus_y[net])
            pin = jog
        elif row:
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
    parser.add_argument("--network", help="write the vref and vss networks between the devices' nodes to this JSON file")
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
    if args.network:
        try:
            values = resistance.kit_values()["high"]
            found = {net: device_network(core.network, net, values) for net in ("vref", "vss")}
        except resistance.NetworkError as error:
            print(f"dac.py: {error}", file=sys.stderr)
            return 1
        Path(args.network).parent.mkdir(parents=True, exist_ok=True)
        Path(args.network).write_text(json.dumps({"values": "high", **found}, indent=1) + "\n")
    return 0


def device_network(network, net, values):
    """The net reduced to its port and the nodes of its drivers and decoupling devices, with the fingers at each."""
    groups = {}
    for name in network.names(net):
        groups.setdefault(resistance.group(name), []).append(name)
    resistors = network.reduced(net, groups, *values)
    fingers = {name: network.fingers[name] for name in groups if name in network.fingers}
    return {"port": "pin", "fingers": fingers, "nodes": sorted(groups, key=resistance.natural), "resistors": resistors}


if __name__ == "__main__":
    sys.exit(main())
