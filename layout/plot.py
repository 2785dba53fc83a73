"""Draws a PNG of the pass array from the GDS that layout/gotsag_pass_array.tcl wrote."""

import argparse
import os
import sys

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("png")
parser.add_argument("--gds", default="build/layout/gotsag_pass_array.gds")
parser.add_argument("--width", type=int, default=400)
args = parser.parse_args()

if not os.path.exists(args.gds):
    sys.exit(f"{args.gds} is missing: run the Magic script first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# drawing layers up to metal2 and the metal5 stripes, since metal3 and metal4 would hide the devices
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (72, 20)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = view.active_cellview().cell.dbbox()
height = round(args.width * box.height() / box.width())
view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
