# klayout -zz -r layout/picture.py -rd gds=build/layout/row.gds -rd png=doc/row.png
import pya

technology = pya.Technology.technology_by_name("sg13g2")
view = pya.LayoutView()
view.load_layout(gds, technology.name)
view.load_layer_props(technology.eff_layer_properties_file())
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 2400, 240, 0, 0, 0, pya.DBox(), False)
