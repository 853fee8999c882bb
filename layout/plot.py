# Layout plot of a drawn cell

import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
if len(sys.argv) < 2:
    sys.exit("usage: plot.py CELL [PNG] [WIDTH]")
cell = sys.argv[1]
gds = root / f"build/layout/{cell}.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else root / f"doc/plots/{cell}_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# load the drawn cell with the kit's colours
view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(layers))
view.max_hier()

# draw each layer in outline, as the kit's fill patterns make a tall cell's picture large
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.dither_pattern = 1
    view.set_layer_properties(layer, props)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# write the picture at the cell's own aspect
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), width, height)
print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
