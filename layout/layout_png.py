"""Picture of a GDS with the kit's layer colours."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# implant and marker layers cover whole devices and hide the wiring
HIDDEN = {(75, 20), (125, 20), (93, 44), (94, 20), (95, 20), (235, 4)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    layout = view.active_cellview().layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN:
            layer.visible = False

    box = layout.top_cell().dbbox().enlarged(2, 2)
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    main()
