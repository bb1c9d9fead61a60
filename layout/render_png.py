"""Render the array GDS to doc/pemwake_array.png. Runs under KLayout's Python ($PYTHON_EXE)."""

import argparse
import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# well, diffusion, poly, li and the four metals that carry the wiring
SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "pemwake_array.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "pemwake_array.png"))
    parser.add_argument("--size", type=int, default=900)
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        raise SystemExit(f"no layout {arguments.gds}: run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.out, arguments.size, arguments.size)


if __name__ == "__main__":
    main()
