# Layout picture

import os
import sys
from pathlib import Path

import pya

root = Path(__file__).resolve().parent.parent
gds = root / "build" / "gds" / "akerail.gds"
png = root / "doc" / "layout.png"
if not gds.is_file():
    print(f"picture.py: error: {gds} not found (run make gds)", file=sys.stderr, flush=True)
    os._exit(1)

# Draw every level with the kit's layer colours
view = pya.LayoutView()
view.load_layout(str(gds))
view.load_layer_props(os.environ["KLAYOUT_PATH"] + "/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, round(1200 * box.height() / box.width()) + 60)
view.save_image(str(png), 1200, height)
print(f"wrote {png}", flush=True)
