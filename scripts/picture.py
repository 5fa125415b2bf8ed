import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, from the bottom up, by their GDS numbers in the kit's
# layer properties. Implants, thick oxide and the marker layers would
# hide the devices, so they are left out.
SHOWN = {
    (1, 0): "Activ",
    (5, 0): "GatPoly",
    (31, 0): "NWell",
    (8, 0): "Metal1",
    (10, 0): "Metal2",
    (30, 0): "Metal3",
    (50, 0): "Metal4",
    (67, 0): "Metal5",
    (36, 0): "MIM",
    (126, 0): "TopMetal1",
}


def fail(message):
    sys.exit(f"picture: {message}")


def main(argv):
    if len(argv) not in (3, 4):
        fail("usage: picture.py IN.gds OUT.png [WIDTH]")
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 1600
    if not os.path.isfile(source):
        fail(f"no {source}, run make gds first")

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layers):
        fail(f"no layer properties {layers}")

    view = lay.LayoutView()
    try:
        view.load_layout(source, False)
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    layout = view.cellview(0).layout()
    if layout.top_cells() == [] or layout.top_cell().bbox().empty():
        fail(f"{source} holds no drawn cell")
    view.load_layer_props(layers)

    # Only the shown layers stay visible
    shown = 0
    for node in view.each_layer():
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
    if shown == 0:
        fail(f"{layers} names none of the shown layers")

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(round(width * box.height() / box.width()))
    view.save_image(target, width, height)
    print(f"picture: {target}, {box.width():.1f} um by {box.height():.1f} um, {width} by {height} pixels")


if __name__ == "__main__":
    main(sys.argv)
