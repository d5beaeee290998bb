import os
import sys

from klayout import db, lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


# the sense end of the column, rows 15 and 14 with the precharge, keeper and sense stage, in um
WINDOW = (-0.6, -5.2, 3.2, 8.6)


def draw(gds, png, scale=100):
    left, bottom, right, top = WINDOW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_box(db.DBox(left, bottom, right, top))
    view.save_image(png, int((right - left) * scale), int((top - bottom) * scale))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"{sys.argv[1]}: no such layout")
    draw(sys.argv[1], sys.argv[2])
