# klayout -zz -r tools/picture.py -rd gds=CELL.gds -rd png=CELL.png -rd lyp=LAYERS.lyp
# draws the top cell of a GDS file with the kit's layer colours into a PNG

import sys
import pya

gds = globals().get("gds")
png = globals().get("png")
lyp = globals().get("lyp")
if not gds or not png or not lyp:
    sys.stderr.write("picture: give -rd gds=FILE -rd png=FILE -rd lyp=FILE\n")
    sys.exit(1)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
if view.active_cellview().layout().top_cell() is None:
    sys.stderr.write("picture: %s has no top cell\n" % gds)
    sys.exit(1)
