# weavosc_rtrim layout: trimmed threshold resistor, seven bypass switches, V_TH filter cap
# klayout -zz -r layout/weavosc_rtrim.py -rd out=build/layout/weavosc_rtrim.gds [-rd png=...]
# Units in um; origin at the lower left of the cell.
import klayout.db as db

CELL = "weavosc_rtrim"

# device sizes, each with the line of spice/weavosc_rtrim.spice it matches
RES_W = 1.0                                      # every rppd: w=1u
L_RS = [0.66, 1.595, 3.465, 7.2]                # XRS0..XRS3 rppd l=0.66u 1.595u 3.465u 7.2u
L_UNIT = 14.675                                  # XRS4A XRS5A XRS5B XRS6A..D rppd l=14.675u
L_FIX = 24.51                                    # XRF1..XRF6 rppd l=24.51u
SW = [(40, 8), (40, 8), (40, 8), (40, 8),        # XN0..XN3 sg13_lv_nmos w=40u l=0.13u ng=8
      (30, 6),                                   # XN4 w=30u ng=6
      (20, 4), (20, 4)]                          # XN5, XN6 w=20u ng=4
SW_L = 0.13                                      # l=0.13u
CF_W = CF_L = 36.5                               # XCF cap_cmim w=36.5u l=36.5u

# layers
L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0),
         m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0),
         m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0))
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2)}
TXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

# floorplan
PITCH = 2.0            # resistor strips: 1 um poly, 1 um between
Y_SW = 6.0             # bottom of the switch active
SW_GAP = 2.0           # active to active in the switch row
# bypass wiring (DR-22): every path from a switch to its segment's ends under 21 ohm
W_BAR = 0.6            # source bars (metal1) and drain bars (metal2) along the switches
W_G = 1.0              # metal2 riser from a switch gap to its track
W_T = 1.0              # metal2 channel above the switches, one track per node S0..S6
TRACK_P = 1.5
W_V = 0.6              # metal2 drop from a track to a resistor tap, 1 um strip gaps
W_VL = 0.9             # the same inside the strip array, where no other drop runs beside it
PAD_H = 1.15           # via1 pads at the taps: three rows
RX1, RY1 = 0.1, 2.6    # p+ tie ring: outer lower left corner (its pSD reaches the cell's edge)
RING_W = 0.8
X_SW0 = RX1 + RING_W + 1.7
X_RES0 = RX1 + RING_W + 1.2
CAP_GAP = 1.5          # ring to MIM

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
    x1, y1, x2, y2 = grid(x1), grid(y1), grid(x2), grid(y2)
    box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def via(n, x, y):
    # via n joins metal n and metal n+1 (n = 1..4); 0.19 cut, 0.05 all round
    lower, upper = ("m%d" % n), ("m%d" % (n + 1))
    x, y = grid(x), grid(y)
    box("v%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in (lower, upper):
        box(m, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def vias(n, x1, y1, x2, y2):
    # via n array filling a box, metal n and n+1 over it; 0.19 cuts at 0.41, 0.05 inside
    x1, y1, x2, y2 = grid(x1), grid(y1), grid(x2), grid(y2)
    for m in ("m%d" % n, "m%d" % (n + 1)):
        box(m, x1, y1, x2, y2)
    nx, ny = int((x2 - x1 - 0.29) / 0.41 + 1e-6) + 1, int((y2 - y1 - 0.29) / 0.41 + 1e-6) + 1
    assert min(nx, ny) <= 3, "V1.b1: more than 3 x 3 cuts need 0.29 between"
    xc, yc = grid((x1 + x2) / 2 - (nx - 1) * 0.205), grid((y1 + y2) / 2 - (ny - 1) * 0.205)
    for i in range(nx):
        for j in range(ny):
            box("v%d" % n, xc + 0.41 * i - 0.095, yc + 0.41 * j - 0.095, xc + 0.41 * i + 0.095, yc + 0.41 * j + 0.095)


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
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(x, y))))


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


# switch row: XN0..XN6, node Sk between XNk and XNk+1
# nmos PCell: active from its origin, w/ng tall; metal1 source/drain strips 0.16 wide at a pitch of
# l + 0.38 (even strips source, odd strips drain). Gates are joined by a poly bar below, sources by
# metal1 above, drains by metal2 above that.
sd_p = SW_L + 0.38
x0 = X_SW0
g_node, y_node = {}, {}
for k, (w, ng) in enumerate(SW):
    place("nmos", {"w": "%gu" % w, "l": "%gu" % SW_L, "ng": str(ng)}, x0, Y_SW)
    wd = 0.3 + ng * sd_p                  # active width
    hf = w / ng
    ya, yt = Y_SW, Y_SW + hf
    xsd = [x0 + 0.15 + sd_p * j for j in range(ng + 1)]
    xg = [x0 + 0.34 + SW_L / 2 + sd_p * j for j in range(ng)]
    # gate: poly bar, contacts, metal1, via to the metal2 lead down to the TRIM pin
    box("poly", xg[0] - 0.165, ya - 0.55, xg[-1] + 0.165, ya - 0.1)
    for x in xg:
        box("cont", x - 0.08, ya - 0.48, x + 0.08, ya - 0.32)
    box("m1", xg[0] - 0.13, ya - 0.53, xg[-1] + 0.13, ya - 0.27)
    xc = (xg[0] + xg[-1]) / 2
    via(1, xc, ya - 0.4)
    wire("m2", xc, ya - 0.4, xc, 0.15)
    label("m2", "TRIM%d" % k, xc, 0.15)
    # sources: strips up to a metal1 bar, which runs left to the node below (XN0: the ring)
    ysb = yt + 0.6
    for x in xsd[0::2]:
        box("m1", x - 0.08, yt - 0.1, x + 0.08, ysb)
    xl = RX1 + RING_W / 2 if k == 0 else g_node[k - 1]
    box("m1", xl, ysb - W_BAR / 2, xsd[-1] + 0.08, ysb + W_BAR / 2)
    if k > 0:
        vias(1, xl - 0.555, ysb - 0.555, xl + 0.555, ysb + 0.555)
        y_node[k - 1] = ysb - 0.555
    # drains: a column of vias on every odd strip, metal2 strips up to a bar, which runs right to node k
    ydb = ysb + 0.8
    nv = int((hf - 0.8) / 0.45) + 1
    for x in xsd[1::2]:
        box("m1", x - 0.105, ya + 0.25, x + 0.105, yt - 0.25)
        for i in range(nv):
            yv = grid(ya + 0.4 + i * (hf - 0.8) / (nv - 1))
            box("v1", x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
        box("m2", x - 0.2, ya + 0.25, x + 0.2, ydb)
    g_node[k], y_node[k] = x0 + wd + SW_GAP / 2, ydb - W_BAR / 2
    box("m2", xsd[1] - 0.2, ydb - W_BAR / 2, g_node[k] + W_G / 2, ydb + W_BAR / 2)
    x0 += wd + SW_GAP
track0 = grid(ydb + W_BAR / 2 + 0.5 + W_T / 2)
Y_RES = grid(track0 + 6 * TRACK_P + W_T / 2 + 1.9)      # bottom of every strip body; taps' pads below

# resistor strips: segments 0..3, then the matched array between two dummies
# strip i sits at x = xs[i]; heads from the PCell: metal1 0.02..0.98 wide, 0.13..0.43 beyond the body.


def res(x, l):
    place("rppd", {"w": "%gu" % RES_W, "l": "%gu" % l, "b": "0"}, x, Y_RES)


def head(x, l, end):
    # centre of a strip's metal1 head: end 0 at the bottom, 1 at the top
    return (x + 0.5, Y_RES - 0.28) if end == 0 else (x + 0.5, Y_RES + l + 0.28)


def join(xa, la, ea, xb, lb, eb):
    # metal1 from one head to its neighbour's, through the gap between the strips
    (ax, ay), (bx, by) = head(xa, la, ea), head(xb, lb, eb)
    g = (xa + xb) / 2 + 0.5
    wire("m1", ax, ay, g, ay)
    wire("m1", g, ay, g, by)
    wire("m1", g, by, bx, by)
    return g, ay


xs_seg = [X_RES0 + PITCH * i for i in range(4)]          # XRS0..XRS3
x_dl = xs_seg[-1] + PITCH + 1.0                         # left dummy, unit length
array = ["RS4A", "RS5A", "RS5B", "RS6A", "RS6B", "RS6C", "RS6D",
         "RF1", "RF2", "RF3", "RF4", "RF5", "RF6"]
xa = {n: x_dl + PITCH * (i + 1) for i, n in enumerate(array)}
la = {n: (L_UNIT if n.startswith("RS") else L_FIX) for n in array}
x_dr = x_dl + PITCH * (len(array) + 1)                  # right dummy, R_FIX length

for x, l in zip(xs_seg, L_RS):
    res(x, l)
res(x_dl, L_UNIT)
for n in array:
    res(xa[n], la[n])
res(x_dr, L_FIX)

# series joins, bottom end 0, top end 1; tap[k] lists where node Sk leaves for the switches:
# (x of its metal2 drop, via pad x1, y1, x2, y2), pads over or under the heads
s = list(zip(xs_seg, L_RS))
tap = {}
g, y = join(*s[0], 1, *s[1], 1)
tap[0] = [(g, g - 1.35, y - 0.15, g + 0.35, head(*s[1], 1)[1] + 0.15)]      # over XRS0's head, up to XRS1's
g, y = join(*s[1], 0, *s[2], 0)
tap[1] = [(g, g - 1.3, y + 0.15 - PAD_H, g + 1.3, y + 0.15)]                # under both heads
g, y = join(*s[2], 1, *s[3], 1)
tap[2] = [(g, g - 1.35, y - 0.15, g + 0.35, y - 0.15 + PAD_H)]              # over XRS2's head
box("m1", g - 0.35, y, g + 0.35, head(*s[3], 1)[1])                         # and wide up to XRS3's
(x, y), (x4, y4) = head(*s[3], 0), head(xa["RS4A"], L_UNIT, 0)             # XRS3 and XRS4A
tap[3] = [(x, x - 0.35, y + 0.15 - PAD_H, x + 1.0, y + 0.15),
          (x4, x4 - 1.0, y4 + 0.15 - PAD_H, x4 + 0.35, y4 + 0.15)]
chain = [("RS4A", 1), ("RS5A", 0), ("RS5B", 1), ("RS6A", 0), ("RS6B", 1), ("RS6C", 0), ("RS6D", 1),
         ("RF1", 0), ("RF2", 1), ("RF3", 0), ("RF4", 1), ("RF5", 0)]
for (a, e), b in zip(chain, array[1:]):
    e_b = e if la[a] == la[b] else 1                                # XRS6D's top to XRF1's top
    g, y = join(xa[a], la[a], e, xa[b], la[b], e_b)
    k = {"RS4A": 4, "RS5B": 5, "RS6D": 6}.get(a)
    if k:                                                           # over both heads (XRF1's is higher)
        tap[k] = [(g, g - (1.0 if k < 6 else 1.35), y - 0.15, g + (1.0 if k < 6 else 0.35), y - 0.15 + PAD_H)]

# p+ substrate tie ring, VSS
rx1, ry1 = RX1, RY1
rx2 = grid(max(g_node[6] + 1.0, x_dr + 2.5))                       # inner corner, upper right
ry2 = grid(Y_RES + L_FIX + 1.7)
outer = db.DBox(rx1, ry1, rx2 + RING_W, ry2 + RING_W)
inner = db.DBox(rx1 + RING_W, ry1 + RING_W, rx2, ry2)
ring = db.Region(outer.to_itype(ly.dbu)) - db.Region(inner.to_itype(ly.dbu))
top.shapes(li["activ"]).insert(ring)
top.shapes(li["psd"]).insert(ring.sized(int(0.1 / ly.dbu)))
m1ring = db.Region(outer.enlarged(-0.1, -0.1).to_itype(ly.dbu)) - db.Region(inner.enlarged(0.1, 0.1).to_itype(ly.dbu))
top.shapes(li["m1"]).insert(m1ring)
c = RING_W / 2
contacts_row(rx1 + RING_W, rx2, ry1 + c)
contacts_row(rx1 + RING_W, rx2, ry2 + c)
contacts_col(rx1 + c, ry1 + 0.2, ry2 + RING_W - 0.2)
contacts_col(rx2 + c, ry1 + 0.2, ry2 + RING_W - 0.2)
label("m1", "VSS", rx1 + c, (ry1 + ry2) / 2, w=0.5, h=0.5)

# XRS0's lower end and the dummies to VSS; XN0's source bar joins XRS0 through a strap beside the ring
x, y = head(xs_seg[0], L_RS[0], 0)
wire("m1", rx1 + c, y, x, y)
ysb0 = Y_SW + SW[0][0] / SW[0][1] + 0.6                            # XN0's source bar
box("m1", rx1 + RING_W - 0.1, ysb0 - W_BAR / 2, xs_seg[0] - 0.1, y + 0.15)
g = x_dl - 0.5                                                     # gap left of the left dummy
for e in (0, 1):
    x, y = head(x_dl, L_UNIT, e)
    wire("m1", x, y, g, y)
    via(1, g, y)
wire("m2", g, head(x_dl, L_UNIT, 0)[1], g, ry2 + c)
via(1, g, ry2 + c)
for e in (0, 1):
    x, y = head(x_dr, L_FIX, e)
    wire("m1", x, y, rx2 + c, y)

# metal2 channel: node Sk rises in its switch gap to track k, runs left and drops into its taps.
# Tracks and switch gaps both rise left to right, so no two nodes cross.
for k in range(7):
    yk = track0 + TRACK_P * k
    box("m2", g_node[k] - W_G / 2, y_node[k], g_node[k] + W_G / 2, yk + W_T / 2)
    box("m2", min(t[0] for t in tap[k]) - W_V / 2, yk - W_T / 2, g_node[k] + W_G / 2, yk + W_T / 2)
    for (tx, x1, y1, x2, y2) in tap[k]:
        vias(1, x1, y1, x2, y2)
        ym = (y1 + y2) / 2
        box("m2", tx - W_V / 2, yk, tx + W_V / 2, min(ym, Y_RES + 0.5))
        if ym > Y_RES + 0.5:
            box("m2", tx - W_VL / 2, Y_RES + 0.5, tx + W_VL / 2, ym)

# VDD: n-well strip with an n+ tie along the bottom, labelled strap
box("nwell", rx1, 0.0, rx2 + RING_W, 1.9)
box("activ", rx1 + 0.5, 0.6, rx2 + RING_W - 0.5, 1.3)
contacts_row(rx1 + 0.6, rx2 + RING_W - 0.6, 0.95)
box("m1", rx1 + 0.5, 0.7, rx2 + RING_W - 0.5, 1.2)
label("m1", "VDD", rx1 + 1.0, 0.95)

# filter cap: MIM to the right of the ring; metal5 plate to VSS, top plate to VTH
X_CAP, Y_CAP = grid(rx2 + RING_W + CAP_GAP), 5.6               # lower left of the MIM
place("cmim", {"w": "%gu" % CF_W, "l": "%gu" % CF_L}, X_CAP, Y_CAP)
box("m5", rx2, Y_CAP + 1.0, X_CAP, Y_CAP + CF_L - 1.0)
for i in range(12):
    stack(rx2 + c, Y_CAP + 1.5 + i * (CF_L - 3.0) / 11, 1, 5)
# VTH: from XRF6's top head on metal3 over the right dummy and the ring, up to an island under the top plate
x, y = head(xa["RF6"], L_FIX, 1)
stack(x, y, 1, 3)
xi, yi = X_CAP + 3.0, y
wire("m3", x, y, xi, y)
stack(xi, yi, 3, 5)
box("m5", xi - 0.75, yi - 0.75, xi + 0.75, yi + 0.75)
box("tv1", xi - 0.21, yi - 0.21, xi + 0.21, yi + 0.21)
box("tm1", xi - 1.0, Y_CAP + CF_L - 1.0, xi + 1.0, yi + 1.0)
assert yi - 0.75 > Y_CAP + CF_L + 1.2, "VTH island too close to the metal5 plate"
label("m3", "VTH", x + 2.0, y)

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
