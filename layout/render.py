# Layout picture

import os

import pya

ROOT = os.environ.get("BANK_ROOT", os.getcwd())
GDS = os.environ.get("BANK_GDS", os.path.join(ROOT, "build", "layout", "comparator_bank.gds"))
PNG = os.environ.get("BANK_PNG", os.path.join(ROOT, "doc", "comparator_bank.png"))
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

print(f"render: reading {GDS}", flush=True)
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Hide the marker layers that only cloud the picture
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (111, 0), (28, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in hidden:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

view.save_image(PNG, 1600, 420)
print(f"render: wrote {PNG}", flush=True)
