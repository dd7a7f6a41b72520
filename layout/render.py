"""Renders the conveyor GDS to a PNG with the kit's layer colours."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = int(args.width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, False)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # Labels, implants and the cut layers make the picture unreadable at this scale.
    hidden = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44), (93, 44), (94, 20), (95, 20)}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if (node.source_layer, node.source_datatype) in hidden or node.source_datatype in (5, 16):
            node.visible = False
        layer.next()

    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
