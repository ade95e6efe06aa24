# ----------------------------------------------------------------------------
# picture.py
# Datasheet picture of a drawn inductor
# ----------------------------------------------------------------------------

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, stipple index
LAYERS = [
    ((64, 20), 0xC8E6C9, 0x388E3C, 1),   # nwell
    ((65, 20), 0x66BB6A, 0x2E7D32, 0),   # diffusion
    ((65, 44), 0x66BB6A, 0x2E7D32, 0),   # tap
    ((66, 20), 0xE53935, 0xB71C1C, 0),   # poly
    ((67, 20), 0x8D6E63, 0x5D4037, 2),   # li
    ((68, 20), 0x1E88E5, 0x0D47A1, 2),   # metal1
    ((69, 20), 0xAB47BC, 0x6A1B9A, 2),   # metal2
    ((70, 20), 0x26C6DA, 0x00838F, 5),   # metal3
    ((89, 44), 0xFFB300, 0xE65100, 9),   # capm
    ((71, 20), 0x78909C, 0x37474F, 5),   # metal4
]


def main():
    parser = argparse.ArgumentParser(description="PNG of the top cell of a GDS file")
    parser.add_argument("gds", nargs="?", default="build/gds/ind_float.gds")
    parser.add_argument("png", nargs="?", default="doc/images/ind_float_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()

    for (number, datatype), fill, frame, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"{args.png}: {args.width} x {height}, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
