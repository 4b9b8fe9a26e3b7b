# weavosc LEF abstract, from the drawn macro's GDS
# python3 layout/weavosc_lef.py build/layout/weavosc.gds build/lef/weavosc.lef
# pins: each pin-purpose shape of the top cell with its label; obstructions: the whole
# macro on every metal that any of its cells draws.

import os
import sys
import klayout.db as db

# GDS layer: LEF layer name
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}
USE = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "CLK": ("OUTPUT", "SIGNAL")}

gds, lef = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(gds)
top = ly.top_cell()
bb = top.dbbox()
assert abs(bb.left) < 1e-6 and abs(bb.bottom) < 1e-6, "the macro's origin is its lower left corner"

pins = {}
used = []
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if info.layer not in METALS:
        continue
    if info.datatype == 0 and not db.Region(top.begin_shapes_rec(li)).is_empty():
        used.append(info.layer)
    if info.datatype != 2:
        continue
    shapes = [s.dbbox() for s in top.shapes(li).each() if s.is_box() or s.is_polygon()]
    for s in top.shapes(li).each():
        if s.is_text():
            p = s.text_dtrans.disp
            for b in shapes:
                if b.contains(db.DPoint(p.x, p.y)):
                    pins.setdefault(s.text_string, []).append((METALS[info.layer], b))


def num(v):
    return ("%.3f" % v).rstrip("0").rstrip(".")


out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
       "MACRO weavosc", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN weavosc 0 0 ;",
       "  SIZE %s BY %s ;" % (num(bb.width()), num(bb.height()))]
for net in sorted(pins, key=lambda n: (n not in USE, n)):
    d, u = USE.get(net, ("INPUT", "SIGNAL"))
    out += ["  PIN " + net, "    DIRECTION %s ;" % d, "    USE %s ;" % u, "    PORT"]
    for lay, b in pins[net]:
        out += ["      LAYER %s ;" % lay,
                "        RECT %s %s %s %s ;" % (num(b.left), num(b.bottom), num(b.right), num(b.top))]
    out += ["    END", "  END " + net]
out += ["  OBS"]
for n in sorted(used):
    out += ["    LAYER %s ;" % METALS[n], "      RECT 0 0 %s %s ;" % (num(bb.width()), num(bb.height()))]
out += ["  END", "END weavosc", "", "END LIBRARY", ""]

os.makedirs(os.path.dirname(os.path.abspath(lef)), exist_ok=True)
with open(lef, "w") as f:
    f.write("\n".join(out))
print("weavosc LEF: %d pins, %s x %s um -> %s" % (len(pins), num(bb.width()), num(bb.height()), lef))
