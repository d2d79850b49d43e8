import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 640
CAPTION_ROOM = 0.05   # share of the height kept free above the drawing


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: core_picture.py LAYOUT.gds PICTURE.png CAPTION")
    layout, picture, caption = argv[1:]
    if not os.path.isfile(layout):
        sys.exit(f"core_picture: no layout {layout}")

    view = lay.LayoutView()
    view.load_layout(layout, True)
    if view.active_cellview().layout().top_cells() == []:
        sys.exit(f"core_picture: {layout} holds no cell")

    # The kit's colours where the kit has them, KLayout's defaults otherwise
    pdk = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if pdk and os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#000000")
    view.zoom_fit()

    # FRAME
    # The layout view draws its scale bar in the lower left corner, so the
    # caption goes in a strip added above the drawing.
    drawing = view.box()
    room = CAPTION_ROOM * drawing.height()
    frame = db.DBox(drawing.left, drawing.bottom, drawing.right, drawing.top + room)
    height = round(SIZE * frame.height() / frame.width())

    note = lay.Annotation()
    note.p1 = db.DPoint(frame.left + 0.02 * frame.width(), drawing.top + 0.4 * room)
    note.p2 = note.p1
    note.fmt = caption
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(note)

    view.save_image_with_options(picture, SIZE, height, 1, 0, 0, frame, False)
    if not os.path.isfile(picture) or os.path.getsize(picture) == 0:
        sys.exit(f"core_picture: KLayout wrote no picture to {picture}")


if __name__ == "__main__":
    main(sys.argv)
