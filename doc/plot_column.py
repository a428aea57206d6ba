#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plot_column.py    doc/column.png from the drawn column
# ------------------------------------------------------------------------------------------
# Usage: $PYTHON_EXE doc/plot_column.py build/layout/column.gds doc/column.png
# The column (3.62 um wide, about 91 um tall) is cut into four pieces, set side by side from
# the top of the array (left) to the bottom of the sense amplifier (right).
import sys

import klayout.db as db
import klayout.lay as lay

PIECES = 4
GAP_UM = 1.5
WIDTH_PX = 640

# IHP SG13G2 layers: (layer, datatype) -> colour, stipple
STYLE = {
    (31, 0): (0xc8c8c8, 2),     # NWell
    (1, 0): (0x22aa22, 5),      # Activ
    (14, 0): (0xd0a000, 9),     # pSD
    (5, 0): (0xdd2222, 5),      # GatPoly
    (6, 0): (0x000000, 0),      # Cont
    (8, 0): (0x2040ff, 1),      # Metal1
    (19, 0): (0x404040, 0),     # Via1
    (10, 0): (0xe08000, 1),     # Metal2
    (29, 0): (0x800080, 0),     # Via2
    (30, 0): (0x00a0a0, 1),     # Metal3
}


def main():
    source = db.Layout()
    source.read(sys.argv[1])
    column = source.top_cell()
    box = column.bbox()
    dbu = source.dbu
    step = (box.height() + PIECES - 1) // PIECES
    gap = int(round(GAP_UM / dbu))

    sheet = source.create_cell("sheet")
    for piece in range(PIECES):
        top = box.top - piece * step
        clip = db.Box(box.left, max(box.bottom, top - step), box.right, top)
        part = source.clip(column.cell_index(), clip)
        shift = db.Trans(piece * (box.width() + gap), piece * step)
        sheet.insert(db.CellInstArray(part, shift))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(source, False)
    view.active_cellview().cell = sheet
    view.max_hier()
    for layer, (colour, stipple) in STYLE.items():
        props = lay.LayerProperties()
        props.source = f"{layer[0]}/{layer[1]}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    extent = sheet.dbbox()
    view.zoom_box(extent.enlarged(0.5, 0.5))
    height = int(WIDTH_PX * (extent.height() + 1) / (extent.width() + 1))
    view.save_image(sys.argv[2], WIDTH_PX, height)


if __name__ == "__main__":
    main()
