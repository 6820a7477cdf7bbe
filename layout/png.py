# klayout -zz -r layout/png.py -rd gds=build/layout/ftda_core.gds -rd png=doc/layout.png
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file()
                      if pya.Technology.has_technology("sg13g2") else lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1100)
