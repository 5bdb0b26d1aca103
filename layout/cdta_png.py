import os
import pya

gds = os.environ.get("CDTA_GDS", "build/layout/cdta.gds")
png = os.environ.get("CDTA_PNG", "doc/cdta_layout.png")
layers = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# fill, text and marker layers hide the devices at this scale
hidden = {(63, 0), (51, 0), (40, 0), (40, 25), (32, 0), (44, 0), (8, 2), (5, 2), (31, 2)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if (node.source_layer, node.source_datatype) in hidden or node.source.startswith("40/"):
        node.visible = False
    it.next()

# caption under the cell, in the view only
layout = view.active_cellview().layout()
cell = layout.top_cell()
box = cell.dbbox()
caption = layout.layer(255, 0)
cell.shapes(caption).insert(pya.DText("cdta, drawn by layout/cdta.py, imaged by layout/cdta_png.py",
                                      box.left, box.bottom - 2.0))
node = pya.LayerPropertiesNode()
node.source = "255/0"
node.frame_color = node.fill_color = 0x000000
view.insert_layer(view.end_layers(), node)

frame = pya.DBox(box.left - 1.0, box.bottom - 4.0, box.right + 1.0, box.top + 1.0)
view.save_image_with_options(png, 720, round(720 * frame.height() / frame.width()), 0, 0, 0, frame, False)
print(f"{png}: {os.path.getsize(png)} bytes")
