# ldo_core layout picture

import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/ldo_core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# Wells, diffusion, poly, metals and the MIM layer only
shown = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}

# Load the layout
print(f"plot: reading {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
view.max_hier()
view.add_missing_layers()

# Hide the other layers
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    node.next()

# Size the picture to the cell
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(target, width, height)
print(f"plot: wrote {target} ({width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um)")
