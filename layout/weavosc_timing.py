# weavosc_timing layout: the two timing capacitors and their reset switches
# klayout -zz -r layout/weavosc_timing.py -rd out=build/layout/weavosc_timing.gds [-rd png=...]
# Units in um; origin at the lower left of the cell.
#
# Half B is half A moved right by one cap pitch: cap, switch, TopMetal1 tab, via
# stack and port wires alike, so CA and CB carry the same wiring (duty cycle).
# CA, RSTA, CB, RSTB leave at the bottom edge (the comparators' side); the VSS
# strap runs along the top edge.
import klayout.db as db

CELL = "weavosc_timing"

# device sizes, each with the line of spice/weavosc_timing.spice it matches
CAP_W = CAP_L = 25.7           # XCA, XCB cap_cmim w=25.7u l=25.7u
SW_W, SW_L = 1.6, 0.13         # XMRA, XMRB sg13_lv_nmos w=1.6u l=0.13u ng=1

# layers
L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0),
         m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0),
         m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0))
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2)}
TXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

# floorplan
RX1, RY1 = 0.1, 1.0    # p+ tie ring: outer lower left corner; the port wires cross its bottom side
RING_W = 0.8
M5_ENC = 0.6           # the PCell's metal5 plate beyond the MIM (Mim.c)
RING_GAP = 0.5         # ring to metal5 plate
CAP_GAP = 1.2          # metal5 plate to plate (M5.f asks 0.6 of wide lines)
X_CA = RX1 + RING_W + RING_GAP + M5_ENC                # lower left of MIM A
X_CB = X_CA + CAP_W + 2 * M5_ENC + CAP_GAP             # lower left of MIM B
SW_DX = 1.5            # switch active from its MIM's left edge
Y_SW = RY1 + RING_W + 1.6                              # bottom of the switch active
ISL_DX = 1.6           # drain strip to the CA via stack
ISL_GAP = 1.0          # metal5 island to the metal5 plate
STRAP_H = 2.0          # VSS strap above the ring

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(CELL)
li = {k: ly.layer(*v) for k, v in L.items()}


def grid(v):
    # the kit's drawing grid is 5 nm
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = grid(x1), grid(y1), grid(x2), grid(y2)
    top.shapes(li[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, w=0.3):
    # straight wire, horizontal or vertical, ends squared w/2 beyond the points
    h = w / 2
    box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def via(n, x, y):
    # via n joins metal n and metal n+1 (n = 1..4); 0.19 cut, 0.05 all round
    box("v%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in ("m%d" % n, "m%d" % (n + 1)):
        box(m, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y, lo, hi):
    # vias lo..hi-1 on one spot; the metals between get 0.4 x 0.4 for their minimum area
    for n in range(lo, hi):
        via(n, x, y)
    for n in range(lo + 1, hi):
        box("m%d" % n, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(metal, name, x, y, w=0.3, h=0.3):
    x, y = grid(x), grid(y)
    top.shapes(ly.layer(*PIN[metal])).insert(db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
    top.shapes(ly.layer(*TXT[metal])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def place(pcell, params, x, y):
    c = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(grid(x), grid(y)))))


def contacts_row(x1, x2, y):
    # contacts of 0.16 at 0.36 pitch centred on y, from x1 to x2
    n = int((x2 - x1 - 0.16) / 0.36) + 1
    x = grid(x1 + (x2 - x1 - (n - 1) * 0.36) / 2)
    for i in range(n):
        box("cont", x + i * 0.36 - 0.08, y - 0.08, x + i * 0.36 + 0.08, y + 0.08)


def contacts_col(x, y1, y2):
    n = int((y2 - y1 - 0.16) / 0.36) + 1
    y = grid(y1 + (y2 - y1 - (n - 1) * 0.36) / 2)
    for i in range(n):
        box("cont", x - 0.08, y + i * 0.36 - 0.08, x + 0.08, y + i * 0.36 + 0.08)


# p+ substrate tie ring, VSS, round both halves
Y_CAP = grid(Y_SW + SW_W / 2 + 0.75 + ISL_GAP + M5_ENC)    # lower edge of both MIMs, above the islands
rx1, ry1 = RX1, RY1
rx2 = grid(X_CB + CAP_W + M5_ENC + RING_GAP)                 # inner corner, upper right
ry2 = grid(Y_CAP + CAP_L + M5_ENC + RING_GAP)
c = RING_W / 2
outer = db.DBox(rx1, ry1, rx2 + RING_W, ry2 + RING_W)
inner = db.DBox(rx1 + RING_W, ry1 + RING_W, rx2, ry2)
ring = db.Region(outer.to_itype(ly.dbu)) - db.Region(inner.to_itype(ly.dbu))
top.shapes(li["activ"]).insert(ring)
top.shapes(li["psd"]).insert(ring.sized(int(0.1 / ly.dbu)))
m1ring = db.Region(outer.enlarged(-0.1, -0.1).to_itype(ly.dbu)) - db.Region(inner.enlarged(0.1, 0.1).to_itype(ly.dbu))
top.shapes(li["m1"]).insert(m1ring)
contacts_row(rx1 + RING_W, rx2, ry1 + c)
contacts_row(rx1 + RING_W, rx2, ry2 + c)
contacts_col(rx1 + c, ry1 + 0.2, ry2 + RING_W - 0.2)
contacts_col(rx2 + c, ry1 + 0.2, ry2 + RING_W - 0.2)
# VSS strap: metal1 along the top edge, one piece with the ring's top side
ys = ry2 + RING_W + STRAP_H
box("m1", rx1, ry2 + 0.1, rx2 + RING_W, ys)
label("m1", "VSS", (rx1 + rx2 + RING_W) / 2, ys - STRAP_H / 2, w=1.0, h=1.0)


def half(xc, sig, gate):
    # one capacitor at MIM corner (xc, Y_CAP), its reset below it, its ports at the bottom edge
    place("cmim", {"w": "%gu" % CAP_W, "l": "%gu" % CAP_L}, xc, Y_CAP)
    # bottom plate to VSS: metal5 up over the ring's top side, stacks down to its metal1
    box("m5", xc - M5_ENC, Y_CAP + CAP_L, xc + CAP_W + M5_ENC, ry2 + RING_W - 0.1)
    for i in range(10):
        stack(xc + 0.5 + i * (CAP_W - 1.0) / 9, ry2 + c, 1, 5)
    # reset switch; nmos PCell: active 0.3 + l + 0.38 wide, source strip left, drain right
    x0 = xc + SW_DX
    place("nmos", {"w": "%gu" % SW_W, "l": "%gu" % SW_L, "ng": "1"}, x0, Y_SW)
    ya, yt = Y_SW, Y_SW + SW_W
    ym = (ya + yt) / 2
    xs, xd = x0 + 0.15, x0 + 0.15 + SW_L + 0.38
    xg = x0 + 0.34 + SW_L / 2
    # gate: poly bar below the active, contact, via, metal2 down to the port
    box("poly", xg - 0.165, ya - 0.55, xg + 0.165, ya - 0.1)
    box("cont", xg - 0.08, ya - 0.48, xg + 0.08, ya - 0.32)
    box("m1", xg - 0.2, ya - 0.56, xg + 0.2, ya - 0.27)        # 0.4 wide for M1.d's area
    via(1, xg, ya - 0.4)
    wire("m2", xg, ya - 0.4, xg, 0.15)
    label("m2", gate, xg, 0.15)
    # source: metal1 left off the active, down to the ring
    xl = x0 - 0.8
    wire("m1", xs, ym, xl, ym)
    wire("m1", xl, ym, xl, ry1 + c)
    # drain: metal1 right to the stack, up to a metal5 island under the TopMetal1 tab of the top plate
    xi = xd + ISL_DX
    wire("m1", xd, ym, xi, ym)
    stack(xi, ym, 1, 5)
    box("m1", xi - 0.2, ym - 0.2, xi + 0.2, ym + 0.2)
    box("m5", xi - 0.75, ym - 0.75, xi + 0.75, ym + 0.75)
    box("tv1", xi - 0.21, ym - 0.21, xi + 0.21, ym + 0.21)
    box("tm1", xi - 1.0, ym - 1.0, xi + 1.0, Y_CAP + 1.0)
    assert ym + 0.75 + ISL_GAP <= Y_CAP - M5_ENC + 1e-6, "CA island too close to the metal5 plate"
    # the port: metal3 from the stack straight down to the bottom edge
    wire("m3", xi, ym, xi, 0.15)
    label("m3", sig, xi, 0.15)


half(X_CA, "CA", "RSTA")
half(X_CB, "CB", "RSTB")

out = globals().get("out", "build/layout/%s.gds" % CELL)
ly.write(out)

png = globals().get("png")
if png:
    import os
    import klayout.lay as klay
    view = klay.LayoutView()
    view.load_layout(out, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    bb = top.dbbox()
    view.save_image(png, 800, int(800 * bb.height() / bb.width()) + 20)
