"""Render the core's GDS to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    source, image = sys.argv[1:]
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (source, colours):
        if not os.path.isfile(path):
            sys.exit(f"render.py: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()

    # Implants, markers and the substrate clutter the picture, so only wells, diffusion,
    # poly and the wiring layers are shown.
    shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layer, props)
        layer.next()

    box = view.active_cellview().layout().top_cell().dbbox()
    scale = 1000 / max(box.width(), box.height())
    view.save_image(image, round(box.width() * scale) + 20, round(box.height() * scale) + 20)
    if not os.path.isfile(image) or os.path.getsize(image) == 0:
        sys.exit(f"render.py: no image written to {image}")


if __name__ == "__main__":
    main()
