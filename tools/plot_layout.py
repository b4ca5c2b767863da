#-------------------------------------------------------------------------------
# plot_layout.py  PNG of a drawn block
#-------------------------------------------------------------------------------
# Run by klayout: klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG
import os
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# width fixed, height from the block's aspect
box = view.active_cellview().cell.dbbox()
width = 1400 if box.width() > 3 * box.height() else 800
height = min(1000, max(190, round(width * box.height() / box.width())))
view.save_image(png, width, height)
