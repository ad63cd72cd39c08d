"""Render the column's GDS to a PNG, whole and with its periphery enlarged."""

import sys

import klayout.db as db
import klayout.lay as lay

TOP = "column"
ZOOM = 3.0
ZOOM_BOX = db.DBox(0, -16.2, 5.8, 7.2)
GAP = 2.0
PIXELS_PER_UM = 14

# GDS layer: colour and KLayout's stipple (0 solid, 1 outline, 2 and 3 dotted,
# 4 to 11 hatched)
LAYERS = {
    (64, 20): (0x6cbf6c, 1),   # nwell
    (65, 20): (0x2e8b2e, 0),   # diffusion
    (65, 44): (0x1f5f1f, 0),   # tap
    (66, 20): (0xd23c3c, 0),   # poly
    (67, 20): (0x6060e0, 2),   # li
    (68, 20): (0x2040b0, 5),   # met1
    (69, 20): (0xd09000, 9),   # met2
    (70, 20): (0x109090, 4),   # met3
    (71, 20): (0xb040b0, 8),   # met4
}


def composite(path):
    source = db.Layout()
    source.read(path)
    column = source.cell(TOP)
    if column is None:
        raise SystemExit(f"{path} has no cell {TOP}")
    if not column.dbbox().contains(ZOOM_BOX.center()):
        raise SystemExit(f"{path}: the zoomed window misses the column")

    zoomed = source.cell(source.clip(column.cell_index(), ZOOM_BOX.to_itype(source.dbu)))
    sheet = source.create_cell("sheet")
    sheet.insert(db.DCellInstArray(column.cell_index(), db.DTrans()))
    right = column.dbbox().right + GAP - ZOOM * ZOOM_BOX.left
    bottom = column.dbbox().bottom - ZOOM * ZOOM_BOX.bottom
    sheet.insert(db.DCellInstArray(zoomed.cell_index(), db.DCplxTrans(ZOOM, 0, False, right, bottom)))
    return source, sheet


def render(path, image):
    layout, sheet = composite(path)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = sheet.name
    view.add_missing_layers()
    view.max_hier()

    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        shown = key in LAYERS
        layer.visible = shown
        if shown:
            colour, stipple = LAYERS[key]
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = stipple

    box = sheet.dbbox().enlarged(0.5, 0.5)
    width, height = int(box.width() * PIXELS_PER_UM), int(box.height() * PIXELS_PER_UM)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(image, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py COLUMN.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
