# doc/CELL.png from build/gds/CELL.gds, and the cell's size
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cell=ribe_bias -r doc/plot_layout.py
import os
import pya

WIDTH_PX = 1000   # height follows the layout's aspect

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cell = globals().get("cell") or "ribe_core"
gds = os.path.join(root, "build", "gds", f"{cell}.gds")
png = os.path.join(root, "doc", f"{cell}.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height_px = int(WIDTH_PX * box.height() / box.width()) + 40
view.save_image(png, WIDTH_PX, height_px)
print(f"{cell}: width {box.width():.2f} um, height {box.height():.2f} um, area {box.width() * box.height():.0f} um^2")
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
