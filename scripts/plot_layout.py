"""Draws a PNG of each built block GDS with the kit's layer colours, for doc/plots."""
import glob
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900
HEIGHT = 700


def plot(gds_path, png_path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, WIDTH, HEIGHT)


def main():
    gds_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    out_dir = sys.argv[2] if len(sys.argv) > 2 else "doc/plots"
    paths = sorted(glob.glob(os.path.join(gds_dir, "gimclamp_*.gds")))
    if not paths:
        sys.exit(f"plot_layout: no block GDS in {gds_dir}; run make layout first")
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit(f"plot_layout: no layer properties at {LAYER_PROPERTIES}")
    os.makedirs(out_dir, exist_ok=True)
    for path in paths:
        block = os.path.basename(path)[len("gimclamp_"):-len(".gds")]
        png = os.path.join(out_dir, f"layout_{block}.png")
        plot(path, png)
        print(f"{path} -> {png}")


if __name__ == "__main__":
    main()
