# ---------------------------------------------------------------------------
# plot_layout.py -- PNG of a drawn block for the datasheet
# ---------------------------------------------------------------------------
# Run by KLayout: klayout -zz -rd gds=CELL.gds -rd png=CELL.png -r plot_layout.py

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 560)
