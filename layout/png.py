# GDS to PNG
#
# klayout -zz -r layout/png.py -rd gds=build/layout/mim20p/mim20p.gds -rd png=doc/layout/mim20p.png

import pya

gds_path = gds
png_path = png
width = int(globals().get("width", 800))

# Load the layout with every layer shown
view = pya.LayoutView()
view.load_layout(gds_path, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Fit the top cell and save the image
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
view.save_image(png_path, width, height)
print(f"png: wrote {png_path} ({width} x {height})")
