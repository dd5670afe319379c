"""Draws doc/plots/bank_layout.png from the bank's GDS with KLayout's layout view."""
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bank.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/bank_layout.png"
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no layout, run make layout first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 1100)


if __name__ == "__main__":
    main()
