# weavosc LEF abstract, from the drawn macro's GDS
# python3 layout/weavosc_lef.py build/layout/weavosc.gds build/lef/weavosc.lef
# pins: each pin-purpose shape of the top cell with its label; obstructions: the whole
# macro on every metal that any of its cells draws, and TopMetal2 over each MIM (DR-33).
# inputs carry the gate area that they reach, for the integrator's antenna check (DR-36).

import os
import sys
import klayout.db as db

# GDS layer: LEF layer name
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}
USE = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "CLK": ("OUTPUT", "SIGNAL")}
# the MIMs' top plates (CA, CB, the V_TH filter, the timer node T) are high-impedance nodes
# on TopMetal1, with their TopMetal1 leads to TopVia1; TopMetal2 sits 2.8 um above (the
# kit's stack), and a wire's fringe reaches about that far sideways, so each MIM and the
# TopMetal1 that touches it are grown by 3 um
MIM, TOPMETAL1, MIM_MARGIN = (36, 0), (126, 0), 3.0
# the conducting stack, poly to TopMetal2, each layer joined to the next by the cut between
STACK = [(5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0),
         (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)]
ACTIV, POLYRES = (1, 0), (128, 0)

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


def num(v, digits=3):
    return ("%.*f" % (digits, v)).rstrip("0").rstrip(".")


# gate area of each input: its net followed from the pin's label through every metal and
# via of the macro and its leaf cells down to poly (PolyRes cut out: a resistor body joins
# nothing); the gate is that poly over Activ. Activ is left out of the connection, so no
# net runs on through a channel; a contact on the net's diffusion would need its own
# ANTENNADIFFAREA, and an input has none.
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
cond = [l2n.make_layer(ly.layer(*lp), "l%d_%d" % lp) for lp in STACK]
cond[0] = cond[0] - l2n.make_layer(ly.layer(*POLYRES), "polyres")
l2n.register(cond[0], "poly")
for a, b in zip(cond, cond[1:]):
    l2n.connect(a)
    l2n.connect(a, b)
l2n.connect(cond[-1])
l2n.extract_netlist()
activ = l2n.make_layer(ly.layer(*ACTIV), "activ")
diff_cont = (cond[1] & activ) - cond[0]
antenna = {}
for net, shapes in pins.items():
    if USE.get(net, ("INPUT",))[0] != "INPUT":
        continue
    lay, b = shapes[0]
    gds_layer = next(k for k, v in METALS.items() if v == lay)
    n = l2n.probe_net(cond[STACK.index((gds_layer, 0))], b.center())
    assert n is not None, "no net under pin " + net
    gate = (l2n.shapes_of_net(n, cond[0], True) & activ).area() * ly.dbu ** 2
    assert gate > 0, "pin %s reaches no gate" % net
    assert (l2n.shapes_of_net(n, cond[1], True) & diff_cont).is_empty(), "pin %s reaches diffusion" % net
    antenna[net] = (gate, lay)

# TopMetal2 over each MIM and its plate's TopMetal1, inside the macro, as rectangles
mim = db.Region(top.begin_shapes_rec(ly.layer(*MIM))).merged()
assert not mim.is_empty(), "no MIM in the macro"
plates = mim + db.Region(top.begin_shapes_rec(ly.layer(*TOPMETAL1))).merged().interacting(mim)
shield = (plates.merged().sized(round(MIM_MARGIN / ly.dbu)) & db.Region(top.bbox())).merged()
shield_rects = [t.bbox().to_dtype(ly.dbu) for p in shield.each() for t in p.decompose_trapezoids(db.Polygon.TD_htrapezoids)]

out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
       "MACRO weavosc", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN weavosc 0 0 ;",
       "  SIZE %s BY %s ;" % (num(bb.width()), num(bb.height()))]
for net in sorted(pins, key=lambda n: (n not in USE, n)):
    d, u = USE.get(net, ("INPUT", "SIGNAL"))
    out += ["  PIN " + net, "    DIRECTION %s ;" % d, "    USE %s ;" % u]
    if net in antenna:
        out += ["    ANTENNAGATEAREA %s LAYER %s ;" % (num(antenna[net][0], 4), antenna[net][1])]
    out += ["    PORT"]
    for lay, b in pins[net]:
        out += ["      LAYER %s ;" % lay,
                "        RECT %s %s %s %s ;" % (num(b.left), num(b.bottom), num(b.right), num(b.top))]
    out += ["    END", "  END " + net]
out += ["  OBS"]
for n in sorted(used):
    out += ["    LAYER %s ;" % METALS[n], "      RECT 0 0 %s %s ;" % (num(bb.width()), num(bb.height()))]
if 134 not in used:
    out += ["    LAYER TopMetal2 ;"]
    out += ["      RECT %s %s %s %s ;" % (num(b.left), num(b.bottom), num(b.right), num(b.top)) for b in shield_rects]
out += ["  END", "END weavosc", "", "END LIBRARY", ""]

os.makedirs(os.path.dirname(os.path.abspath(lef)), exist_ok=True)
with open(lef, "w") as f:
    f.write("\n".join(out))
print("weavosc LEF: %d pins, %s x %s um, TopMetal2 over %d MIMs -> %s" % (len(pins), num(bb.width()), num(bb.height()), mim.count(), lef))
