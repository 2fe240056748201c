# ------------------------------------------------------------------------------------------------
# picture.py: PNG of the drawn cells side by side
# ------------------------------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# ---- layers shown, with their colours ----
SHOWN = [
    ((1, 0),   0x30a030, "Activ"),
    ((31, 0),  0xc0c080, "NWell"),
    ((5, 0),   0xd02020, "GatPoly"),
    ((128, 0), 0xff9000, "PolyRes"),
    ((8, 0),   0x2040ff, "Metal1"),
    ((10, 0),  0xa040c0, "Metal2"),
    ((30, 0),  0x00b0b0, "Metal3"),
    ((36, 0),  0x606060, "MIM"),
]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "layout.png"))
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)

    # both cells in one layout, side by side with their names
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = layout.create_cell("sheet")
    x = 0.0
    for name in args.cells:
        path = os.path.join(ROOT, "build", "layout", f"{name}.gds")
        if not os.path.exists(path):
            print(f"picture: {path} is missing", file=sys.stderr)
            return 1
        part = db.Layout()
        part.read(path)
        source = part.cell(name)
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        sheet.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("sheet")
    for (number, datatype), colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = sheet.dbbox()
    height = int(args.width * box.height() / box.width()) + 1
    view.save_image(args.out, args.width, height)
    print(f"wrote {os.path.relpath(args.out, ROOT)}, {os.path.getsize(args.out) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
