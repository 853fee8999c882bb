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
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# write the picture
box = view.box()
height = int(width * box.height() / box.width())
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), width, height)
print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
