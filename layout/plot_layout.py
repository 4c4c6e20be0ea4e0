import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS to a PNG in the PDK's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900, help="image width in pixels")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()

# the view's own box is square, so frame the cell with a margin of 2 % and keep its aspect
box = view.active_cellview().cell.dbbox()
box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
view.zoom_box(box)
view.save_image(args.png, args.width, round(args.width * box.height() / box.width()))
