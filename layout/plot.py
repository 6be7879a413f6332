# ----------------------------------------------------------------------------
# plot.py: PNG of the drawn driver's layer stack
# ----------------------------------------------------------------------------
# Run by klayout -zz with -rd gds=GDS -rd png=PNG -rd lyp=LYP.

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 420)
