import argparse
import os
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("--gds", type=Path, required=True)
parser.add_argument("--out", type=Path, required=True)
parser.add_argument("--pixels", type=int, default=700)
args = parser.parse_args()
if not args.gds.is_file():
    raise SystemExit(f"no layout {args.gds}: run make layout")

# kit colours, every level of the hierarchy shown
view = lay.LayoutView()
view.load_layout(str(args.gds), True)
view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
args.out.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(args.out), args.pixels, args.pixels)
