import os
import pya

# gds and png come from klayout's -rd options (layout/layout.mk)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
# the implants, marker and text layers hide the devices at this scale
hidden = {"pSD", "nSD", "EXTBlock", "SalBlock", "HeatTrans", "HeatRes", "TEXT", "Substrate", "nBuLay"}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    name = props.name.split(".")[0] if props.name else ""
    props.visible = props.source_datatype == 0 and name not in hidden
    view.set_layer_properties(node, props)
    node.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 900)
