"""Draws a PNG of each drawn cell's GDS with the kit's layer colours.

    plot.py OUTPUT_FOLDER LAYOUT.gds [LAYOUT.gds ...]
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 640
HEIGHT = 480
# implants, markers and boundaries hide the devices in a small picture
HIDDEN = {(14, 0), (28, 0), (111, 0), (52, 0), (189, 4), (63, 0)}


def plot(gds, output):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.active_cellview().layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
        iterator.next()
    view.zoom_fit()
    view.save_image(str(output), WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot.py OUTPUT_FOLDER LAYOUT.gds [LAYOUT.gds ...]")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:]:
        target = folder / f"layout_{Path(name).stem}.png"
        plot(name, target)
        print(f"wrote {target}")
