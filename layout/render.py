# Layout plot of the macro

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/por.gds"
PNG = ROOT / "doc/por_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 800
HIDDEN = {40, 51, 52, 63}


def main(gds=GDS, png=PNG, width=WIDTH):
    if not Path(gds).exists():
        sys.exit(f"render: {gds} is missing; run make gds first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # hide the layers that carry the PCells' own device texts (text, heat and substrate marks), keep the port labels
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer in HIDDEN:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

    # white page, no grid
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    height = round(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    print(f"render: wrote {png} ({width} x {height} px, {png.stat().st_size // 1024} kB)", file=sys.stderr)


if __name__ == "__main__":
    main(*(Path(arg) for arg in sys.argv[1:3]))
