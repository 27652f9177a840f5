import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# without a height the picture keeps the block's proportions
frame = view.cellview(0).layout().top_cell().dbbox()
width = int(globals().get("width", 1600))
height = int(globals().get("height", round(width * frame.height() / frame.width())))
view.save_image(png, width, height)
