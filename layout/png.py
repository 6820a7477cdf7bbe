# klayout -zz -r layout/png.py -rd gds=GDS -rd lyp=LAYER_PROPERTIES -rd png=PNG
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 800)
