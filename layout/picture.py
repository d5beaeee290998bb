import os
import sys

from klayout import db, lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# whole blocks get this much room around them, in um, and at most this many pixels a side
MARGIN = 0.3
LARGEST = 1000


def draw(gds, png, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    scale = 100
    if window is None:
        box = view.active_cellview().cell.dbbox()
        window = (box.left - MARGIN, box.bottom - MARGIN, box.right + MARGIN, box.top + MARGIN)
        scale = min(scale, LARGEST / max(box.width(), box.height()))
    left, bottom, right, top = window
    view.zoom_box(db.DBox(left, bottom, right, top))
    view.save_image(png, int((right - left) * scale), int((top - bottom) * scale))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 7):
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png [LEFT BOTTOM RIGHT TOP]")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"{sys.argv[1]}: no such layout")
    draw(sys.argv[1], sys.argv[2], [float(value) for value in sys.argv[3:]] or None)
