# div_front layout plot

import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
gds = root / "build/layout/div_front.gds"
png = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "doc/plots/div_front_layout.png"
layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
width = int(sys.argv[2]) if len(sys.argv) > 2 else 900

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
