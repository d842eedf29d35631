# Layout picture

# Renders the top cell of a GDS to a PNG with the kit's layer colours.
import os
import sys
import klayout.db as db
import klayout.lay as lay

if len(sys.argv) not in (3, 4):
    sys.exit("usage: render.py FILE.gds FILE.png [WIDTHxHEIGHT]")
source, target = sys.argv[1], sys.argv[2]
size = sys.argv[3] if len(sys.argv) == 4 else "900x1400"
try:
    width, height = (int(part) for part in size.split("x"))
except ValueError:
    sys.exit(f"render: size '{size}' is not WIDTHxHEIGHT in pixels")
if not os.path.isfile(source):
    sys.exit(f"render: no layout at {source}")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Write a small picture
view.save_image(target, width, height)
print(f"render: wrote {target}")
