"""Draws a drawn cell's GDS as a small PNG for doc/layout.rst.

Shows NWell, Activ, GatPoly, Metal1 to Metal5, MIM and TopMetal1 in the kit's colours, with the port
labels hidden, 900 pixels wide and as tall as the cell's aspect asks. Run with the Python that has the
klayout module, after `make layout`:
$PYTHON_EXE tools/layout_plot.py [build/layout/core.gds [doc/plots/core_layout.png]]
$PYTHON_EXE tools/layout_plot.py build/layout/comparator.gds doc/plots/comparator_layout.png
$PYTHON_EXE tools/layout_plot.py build/layout/array.gds doc/plots/array_layout.png
"""

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
source = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/layout/core.gds")
target = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc/plots/core_layout.png")
shown = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# keep the main layers, drop the rest
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
extent = view.cellview(0).layout().top_cell().dbbox()
view.save_image(target, 900, round(900 * extent.height() / extent.width()))
print(f"wrote {os.path.relpath(target, root)}, {os.path.getsize(target) // 1024} kB")
