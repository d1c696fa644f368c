import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900
MARGIN_UM = 14.0
SCALE_UM = 20.0


def instance_boxes(cell):
    """Placed boxes of each child cell, by name."""
    boxes = {}
    for instance in cell.each_inst():
        boxes.setdefault(instance.cell.name, []).append(instance.dbbox())
    return boxes


def union(boxes):
    result = db.DBox()
    for box in boxes:
        result += box
    return result


def blocks(cell):
    """The labelled blocks: LSB array, bridge, MSB array with Cr, plate switches, top_switch and the decoupling."""
    boxes = instance_boxes(cell)
    units = [box for name, found in boxes.items() if name.startswith("cmim") for box in found]
    sizes = {}
    for box in units:
        sizes.setdefault((round(box.width(), 3), round(box.height(), 3)), []).append(box)
    bridge = next(found[0] for found in sizes.values() if len(found) == 1)
    array = union(units)
    pitch = min(abs(a.left - b.left) for a in units for b in units if abs(a.left - b.left) > 1.0)
    interior = (array.bottom + pitch, array.top - pitch)
    rows = {}
    for name, found in boxes.items():
        if name.startswith(("plate_switch", "ref_plate")):
            for box in found:
                rows.setdefault(round(box.bottom, 3), []).append(box)
    switch_rows = [union(row) for _, row in sorted(rows.items(), reverse=True)]
    return [
        ("LSB array", db.DBox(array.left + pitch - 0.8, interior[0], bridge.left - 0.8, interior[1])),
        ("bridge", bridge.enlarged(0.4, 0.4)),
        ("MSB array with Cr", db.DBox(bridge.right + 0.8 + pitch - bridge.width(), interior[0], array.right - pitch + 0.8, interior[1])),
        ("top_switch", union(boxes["top_switch"])),
    ] + [("vref decoupling", box) for name, found in sorted(boxes.items()) if name.startswith("vref_decap") for box in found] \
      + [("plate switches" if index == 0 else "", row) for index, row in enumerate(switch_rows)]


def outline(view, text, box):
    mark = lay.Annotation()
    mark.p1, mark.p2 = box.p1, box.p2
    mark.style = lay.Annotation.StyleLine
    mark.outline = lay.Annotation.OutlineBox
    mark.fmt, mark.fmt_x, mark.fmt_y = text, "", ""
    mark.main_position = lay.Annotation.PositionP2
    mark.main_xalign, mark.main_yalign = lay.Annotation.AlignRight, lay.Annotation.AlignBottom
    view.insert_annotation(mark)


def scale_bar(view, left, bottom):
    mark = lay.Annotation()
    mark.p1, mark.p2 = db.DPoint(left, bottom), db.DPoint(left + SCALE_UM, bottom)
    mark.style = lay.Annotation.StyleRuler
    mark.fmt = f"{SCALE_UM:g} um"
    view.insert_annotation(mark)


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for key, value in (("background-color", "#ffffff"), ("text-visible", "false"), ("grid-visible", "false"),
                       ("grid-show-ruler", "false"), ("ruler-color", "#000000"), ("ruler-halo", "true")):
        view.set_config(key, value)
    view.max_hier()

    cell = view.cellview(0).cell
    for text, box in blocks(cell):
        outline(view, text, box)

    # The scale bar sits in a margin below the drawing, clear of every shape.
    drawn = cell.dbbox()
    scale_bar(view, drawn.left, drawn.bottom - MARGIN_UM / 2)
    frame = db.DBox(drawn.left - 2.0, drawn.bottom - MARGIN_UM, drawn.right + 2.0, drawn.top + 2.0)
    view.zoom_box(frame)
    view.save_image(png, WIDTH_PX, int(WIDTH_PX * frame.height() / frame.width()))


if __name__ == "__main__":
    main()
