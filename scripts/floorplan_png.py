#!/usr/bin/env python3
"""Render the floorplan of a macro from its GDS to a PNG.

usage: floorplan_png.py GDS PNG [WIDTH_PX]

Each child instance of the top cell is drawn as a filled box with its cell's name, and
the top cell's own metal4 and metal5 (straps and long-distance lines) over them, so the
picture shows where the blocks stand and how the macro is fed. Needs the klayout module
(the one in $PYTHON_EXE).
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype of the SKY130 drawing layers that the picture shows
METAL4 = (71, 20)
METAL5 = (72, 20)
NWELL = (64, 20)

# Fill colours of the blocks by cell name
COLOURS = {
    "array16x16": 0xa9c4e6,
    "bldrv": 0xe6a9a8,
    "wlkeeper": 0xc4dca0,
    "lvlconv": 0xf9c89b,
}
OTHER = 0xc6b5d6


def fail(message):
    sys.stderr.write(f"floorplan_png.py: {message}\n")
    sys.exit(1)


def main(argv):
    if len(argv) not in (3, 4):
        fail("usage: floorplan_png.py GDS PNG [WIDTH_PX]")
    gds, png = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 1600
    if not gds.is_file():
        fail(f"no such GDS: {gds}")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    if top.child_instances() == 0:
        fail(f"{top.name} places no blocks")

    # BLOCK OUTLINES
    # One layer per cell name, in a scratch layout that the view shows
    picture = db.Layout()
    picture.dbu = layout.dbu
    canvas = picture.create_cell(top.name)
    layers = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in layers:
            layers[name] = picture.layer(db.LayerInfo(len(layers) + 1, 0, name))
        canvas.shapes(layers[name]).insert(instance.bbox())
        centre = instance.bbox().center()
        canvas.shapes(layers[name]).insert(db.Text(name, db.Trans(centre)))
    wiring = {}
    for key, number in ((METAL4, 100), (METAL5, 101)):
        index = layout.find_layer(*key)
        wiring[key] = picture.layer(db.LayerInfo(number, 0, f"metal{key[0] - 67}"))
        if index is not None:
            canvas.shapes(wiring[key]).insert(top.shapes(index))
    outline = picture.layer(db.LayerInfo(200, 0, "outline"))
    canvas.shapes(outline).insert(top.bbox())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "6")
    index = view.show_layout(picture, False)
    view.max_hier()
    view.clear_layers()
    props = lay.LayerPropertiesNode()
    props.source = f"200/0@{index + 1}"
    props.frame_color = 0x000000
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)

    for name, layer in layers.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{picture.get_info(layer).layer}/0@{index + 1}"
        colour = COLOURS.get(name, OTHER)
        props.fill_color = colour
        props.frame_color = 0x000000
        props.dither_pattern = 0
        props.name = name
        view.insert_layer(view.end_layers(), props)
    for key, colour in ((METAL4, 0x404040), (METAL5, 0xb8860b)):
        props = lay.LayerPropertiesNode()
        props.source = f"{100 + key[0] - 71}/0@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.name = f"metal{key[0] - 67}"
        view.insert_layer(view.end_layers(), props)
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(str(png), width, height)
    print(f"{png}: {top.name} {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, {len(layers)} kinds of block")


if __name__ == "__main__":
    main(sys.argv)
