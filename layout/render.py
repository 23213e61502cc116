import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0)}  # text and marker layers that clutter the picture


def main():
    gds_path = globals().get("gds")
    png_path = globals().get("png")
    if not gds_path or not png_path:
        sys.stderr.write("usage: klayout -zz -rd gds=FILE -rd png=FILE -r layout/render.py\n")
        sys.exit(2)
    if not os.path.isfile(gds_path):
        sys.stderr.write(f"render: no layout at {gds_path}\n")
        sys.exit(1)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, 0)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width()) + 1
    os.makedirs(os.path.dirname(os.path.abspath(png_path)), exist_ok=True)
    view.save_image(png_path, WIDTH, height)
    print(f"render: {png_path} ({WIDTH} x {height})")


main()
