#-------------------------------------------------------------------------------
# plot_layout.py  PNG of the drawn out_core
#-------------------------------------------------------------------------------
# Run by klayout: klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG
import os
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 190)
