# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plot_layout.py

import os
import sys

import pya

WIDTH = 900  # pixels; the height follows the layout's aspect
MAX_HEIGHT = 900


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


gds = globals().get("gds", "build/layout/ota.gds")
png = globals().get("png", "doc/ota_layout.png")
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(gds):
    fail(f"{gds}: no such file (make all builds the drawn core)")
if not os.path.isfile(properties):
    fail(f"{properties}: the kit's layer properties are missing (is PDK_ROOT set?)")

# VIEW
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

extent = view.active_cellview().cell.dbbox()
if extent.empty() or extent.width() <= 0 or extent.height() <= 0:
    fail(f"{gds}: the layout is empty")
box = extent.enlarged(0.02 * max(extent.width(), extent.height()))
height = min(MAX_HEIGHT, max(1, round(WIDTH * box.height() / box.width())))
width = WIDTH if height < MAX_HEIGHT else round(MAX_HEIGHT * box.width() / box.height())

# IMAGE
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"{png}: {width} x {height} pixels of {gds}, {box.width():.1f} x {box.height():.1f} um")
