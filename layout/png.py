import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 600
USAGE = "usage: python3 layout/png.py BLOCK [BLOCK ...] (writes doc/layout_BLOCK.png)"


def render(block):
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    png = ROOT / "doc" / f"layout_{block}.png"
    if not gds.is_file():
        sys.exit(f"{gds} is missing: run make {gds.relative_to(ROOT)} first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(str(gds), True)
    if not LAYERS.is_file():
        sys.exit(f"{LAYERS} is missing: set PDK_ROOT to the folder that holds ihp-sg13g2")
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    # height follows the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png.relative_to(ROOT)} ({WIDTH} x {height})")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(USAGE)
    for name in sys.argv[1:]:
        render(name)
