# Layout picture

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: png.py LAYOUT.gds PICTURE.png")
LAYOUT, PICTURE = sys.argv[1], sys.argv[2]
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

# Show the device and routing layers and the port names in the kit's colours
SHOWN = {"1/0", "5/0", "14/0", "26/0", "128/0", "8/0", "10/0", "30/0", "50/0", "67/0",
         "8/25", "30/25", "50/25", "67/25"}

view = lay.LayoutView()
view.load_layout(LAYOUT, True)
view.load_layer_props(f"{KIT}/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    node.visible = node.source.split("@")[0] in SHOWN
    properties.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
view.zoom_fit()

# Write a small picture
print(f"drawing {LAYOUT} into {PICTURE}")
view.save_image(PICTURE, 900, 1000)
print(f"wrote {PICTURE} ({os.path.getsize(PICTURE) // 1024} kB)")
