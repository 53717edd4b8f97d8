import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 800)
