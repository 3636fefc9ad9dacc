#!/usr/bin/env python3
import argparse
import pathlib

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern, drawn in this order
STYLE = [
    ((64, 20), 0x8fbc8f, 1),
    ((65, 20), 0x2e8b57, 0),
    ((65, 44), 0x6b8e23, 0),
    ((66, 20), 0xd22d2d, 0),
    ((66, 13), 0xff9900, 0),
    ((67, 20), 0x9b59b6, 5),
    ((68, 20), 0x3070d0, 5),
    ((69, 20), 0xd0a030, 9),
    ((70, 20), 0x20b0b0, 9),
    ((89, 44), 0x404040, 2),
    ((71, 20), 0xc03090, 13),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    if args.cell:
        view.select_cell(layout.cell(args.cell).cell_index(), index)
    for (layer, datatype), colour, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    cell = layout.cell(args.cell) if args.cell else layout.top_cells()[0]
    box = cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = int(args.width * box.height() / max(box.width(), 1e-9))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), args.width, max(height, 100), 0, 1, 0, box, False)
    print(out)


if __name__ == "__main__":
    main()
