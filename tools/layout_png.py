"""Generates doc/ring_core_layout.png, the small picture of the drawn ring core, from build/ring_core.gds
(`make layout` first). Headless KLayout (the klayout module of $PYTHON_EXE) with the kit's layer
properties; run as `$PYTHON_EXE tools/layout_png.py [GDS] [PNG]`."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main(argv):
    gds = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "ring_core.gds")
    png = argv[2] if len(argv) > 2 else os.path.join(ROOT, "doc", "ring_core_layout.png")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                       "tech", "sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} missing (run make layout)")
    if not os.path.isfile(lyp):
        sys.exit(f"layout_png: the kit's layer properties {lyp} are missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(gds, True)
    if view.cellview(idx).layout().top_cell() is None:
        sys.exit(f"layout_png: {gds} has no top cell")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 900, 560, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
