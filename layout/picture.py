# Picture of the drawn core

import os

import pya

# Draw every level in the kit's colours on white, without labels
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
kit = os.environ["KLAYOUT_PATH"].split(":")[0]
view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Keep the picture small enough to commit
view.save_image(out, 900, 900)
print(f"wrote {out}")
