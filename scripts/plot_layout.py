"""Picture of the drawn buffer for the docs: $PYTHON_EXE scripts/plot_layout.py GDS PNG."""

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    raise SystemExit("usage: plot_layout.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    raise SystemExit(f"no layout at {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 560, 900)
print(f"wrote {png}")
