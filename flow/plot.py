# weavosc_ctrl routed layout as a PNG for the datasheet
# klayout -zz -r flow/plot.py -rd gds=WORKDIR/results/ihp-sg13g2/weavosc_ctrl/base/6_final.gds -rd png=FILE

import os
import klayout.db as db
import klayout.lay as lay

WPX = 700

lv = lay.LayoutView()
lv.load_layout(gds, "sg13g2")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(lyp):
    raise SystemExit("no layer properties: " + lyp)
lv.load_layer_props(lyp)
lv.set_config("text-visible", "false")
lv.max_hier()
lv.zoom_fit()
bb = lv.active_cellview().cell.dbbox()
png = os.path.abspath(png)
os.makedirs(os.path.dirname(png), exist_ok=True)
lv.save_image(png, WPX, int(WPX * bb.height() / bb.width()))
print("weavosc_ctrl: %.1f x %.1f um -> %s" % (bb.width(), bb.height(), png))
