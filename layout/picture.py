# Picture of the drawn core

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                          "libs.tech", "klayout", "tech", "sky130A.lyp")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
else:
    print(f"picture: no {properties}, using default colours")
view.max_hier()
view.zoom_fit()

# Hide the implant and marker layers, which cover the devices
hidden = {"nsdm", "psdm", "lvtn", "hvtp", "npc", "areaid", "pwell", "nwell", "dnwell", "hvi", "tunm", "rpm", "urpm", "hvntm"}
shown = 0
for node in view.each_layer():
    name = node.name.lower() if node.name else ""
    if any(name.startswith(word) for word in hidden):
        node.visible = False
    elif node.visible:
        shown += 1
print(f"picture: {shown} layers shown")

# Write a small PNG
view.save_image_with_options(png, 900, 1100, 0, 0, 0, view.box(), True)
size = os.path.getsize(png)
print(f"picture: wrote {png}, {size // 1024} kB")
if size > 200 * 1024:
    sys.exit(f"picture: {png} is over 200 kB")
