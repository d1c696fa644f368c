#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
IND = (27, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# RULES (um)
TIE_REACH = 20.0
CIRCLE_POINTS = 128
WIDE_SPACE_RULES = [  # name, layer, width above, run above, space
    ("M1.e", METAL1, 0.30, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.60),
    *[(f"M{n}.e", layer, 0.39, 1.0, 0.24) for n, layer in
      zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))],
    *[(f"M{n}.f", layer, 10.0, 10.0, 0.60) for n, layer in
      zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))],
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]
CUT_RULES = [  # kit rule, cut and its layer, metal and its layer: each rule encloses a cut by one metal
    ("V1.c", "Via1", VIA1, "Metal1", METAL1), ("M2.c", "Via1", VIA1, "Metal2", METAL2),
    ("V2.c", "Via2", VIA2, "Metal2", METAL2), ("M3.c", "Via2", VIA2, "Metal3", METAL3),
    ("V3.c", "Via3", VIA3, "Metal3", METAL3), ("M4.c", "Via3", VIA3, "Metal4", METAL4),
    ("V4.c", "Via4", VIA4, "Metal4", METAL4), ("M5.c", "Via4", VIA4, "Metal5", METAL5),
    ("TV1.c", "TopVia1", TOPVIA1, "Metal5", METAL5), ("TV1.d", "TopVia1", TOPVIA1, "TopMetal1", TOPMETAL1),
    ("TV2.c", "TopVia2", TOPVIA2, "TopMetal1", TOPMETAL1), ("TV2.d", "TopVia2", TOPVIA2, "TopMetal2", TOPMETAL2),
]
PLACES_SHOWN = 5


class LayoutError(Exception):
    pass


class Chip:
    def __init__(self, path, top=None):
        if not os.path.isfile(path):
            raise LayoutError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LayoutError(f"{path}: not a readable GDS ({error})")
        if top is not None:
            self.cell = self.layout.cell(top)
            if self.cell is None:
                raise LayoutError(f"{path}: no cell named {top}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops[:5]) or "none"
                raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
            self.cell = tops[0]
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def to_dbu(self, microns):
        return round(microns / self.dbu)

    def at(self, box):
        center = box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f}) um"


# LATCH-UP
def lu_b(chip):
    activ = chip.region(ACTIV)
    psd = chip.region(PSD)
    pwell = db.Region(chip.cell.bbox()) - chip.region(NWELL) - chip.region(PWELL_BLOCK)
    nplus = (activ - psd - chip.region(NSD_BLOCK)) & pwell
    ties = (activ & psd & pwell).interacting(chip.region(CONT))
    if nplus.is_empty():
        raise LayoutError(f"{chip.cell.name}: no N+ Activ outside NWell, so LU.b has nothing "
                          "to measure (the layout must contain its NMOS devices)")

    # Grow the ties by a 128-gon inscribed in the 20 um circle rather than by Region.sized,
    # whose octagon corners reach 21.6 um.
    radius = chip.to_dbu(TIE_REACH)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    beyond = nplus - ties.minkowski_sum(circle)
    failing = nplus.interacting(beyond)

    places = []
    for area in failing.each():
        part = beyond & db.Region(area)
        microns2 = part.area() * chip.dbu ** 2
        places.append((microns2, f"LU.b  N+ area at {chip.at(area.bbox())} lies beyond {TIE_REACH:g} um "
                                 f"of a contacted substrate tie over {microns2:.3f} um2 "
                                 f"around {chip.at(part.bbox())}"))
    return places


# WIDE-METAL SPACING
def wide_space(chip):
    places = []
    for name, layer, width, run, space in WIDE_SPACE_RULES:
        metal = chip.region(layer)
        if metal.is_empty():
            continue
        lines = metal - chip.region(IND) if layer == TOPMETAL2 else metal
        half = chip.to_dbu(width / 2)
        wide = lines.sized(-half).sized(half)

        # Check unshielded, because a shielded check misses the space between two wide
        # lines, whose metal edges coincide with their own wide edges.
        pairs = metal.separation_check(wide, chip.to_dbu(space),
                                       metrics=db.Metrics.Projection,
                                       min_projection=chip.to_dbu(run) + 1,
                                       shielded=False)
        markers = pairs.polygons().merged()
        for marker in markers.each():
            inside = [pair for pair in pairs.each() if marker.inside(pair.bbox().center())]
            worst = min(inside, key=lambda pair: pair.distance())
            found = worst.distance() * chip.dbu
            parallel = min(worst.first.length(), worst.second.length()) * chip.dbu
            places.append((space - found, f"{name}  space {found:.3f} um below {space:g} um "
                                          f"over a {parallel:.3f} um run at {chip.at(marker.bbox())}"))
    return places


# CUTS INSIDE THEIR METALS
# The kit deck measures a cut's enclosure from the cut's edges that lie inside its metal, so a cut
# that crosses the metal's edge, or lies beside it, is not reported there. Here every cut must lie
# wholly inside both of its metals.
def cuts_outside(chip):
    places = []
    for name, cut_name, cut, metal_name, metal in CUT_RULES:
        metal_region = chip.region(metal)
        for shape in chip.region(cut).not_inside(metal_region).each():
            outside = (db.Region(shape) - metal_region).area() * chip.dbu ** 2
            places.append((outside, f"{name}  {cut_name} cut at {chip.at(shape.bbox())} lies "
                                    f"{outside:.3f} um2 outside {metal_name}"))
    return places


def report(name, places):
    print(f"{name} = {len(places)}")
    for _, text in sorted(places, key=lambda place: -place[0])[:PLACES_SHOWN]:
        print(f"  {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b, the wide-metal spacing rules and whether "
                                                 "every via cut lies inside its metals, on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (required when the file has several)")
    args = parser.parse_args(argv)

    try:
        chip = Chip(args.gds, args.top)
        if chip.region(METAL1).is_empty():
            raise LayoutError(f"{chip.cell.name}: no shapes on Metal1 {METAL1[0]}/{METAL1[1]}")
        latchup = lu_b(chip)
        spacing = wide_space(chip)
        cuts = cuts_outside(chip)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    report("lu_b_violations", latchup)
    report("wide_space_violations", spacing)
    report("cuts_outside_metal", cuts)
    return 1 if latchup or spacing or cuts else 0


if __name__ == "__main__":
    sys.exit(main())
