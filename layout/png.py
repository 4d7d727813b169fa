# Picture of a GDS with the kit's layer colours. Run: klayout -zz -r layout/png.py -rd gds=FILE -rd png=FILE
import os
import pya

view = pya.LayoutView()
view.set_config("drawing-workers", "0")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image_with_options(png, int(width), int(height), 0, 0, 0, pya.DBox(), False)
