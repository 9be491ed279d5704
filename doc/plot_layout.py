# ------------------------------------------------------------------------------
# plot_layout.py           PNG of the drawn QVCO core
# ------------------------------------------------------------------------------

# Runs inside KLayout, with the kit's layer colours:
#   klayout -zz -rd gds=build/layout/qvco_core.gds -rd png=doc/plots/qvco_core_layout.png -r doc/plot_layout.py

import os
import sys

import pya

SIZE = 900

try:
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)
except Exception as error:
    print("plot_layout.py: %s" % error, file=sys.stderr)
    sys.exit(1)
