# weavosc layout: the macro's top cell
# klayout -zz -r layout/weavosc.py -rd out=build/layout/weavosc.gds [-rd png=FILE]
# each leaf is read from build/layout/weavosc_*.gds as a child cell; sizes come from
# the bounding boxes and port places from the pin labels, so small leaf changes move
# the wiring with them.
#
# floorplan: left column rtrim (TRIM pins down to the bottom edge) under ref_core, a
# channel between them for VTH, IREF and IREFC; right column about the V_TH line x = XC,
# bottom to top: mirror, comparators A (mirrored) and B, latch (turned 180), timing,
# and weavosc_en beside ref_core's PD and PDB, its EN pin up to the top edge.
# wiring: Metal3 runs horizontal, Metal4 vertical (Metal4 over ref_core only for the
# drops and the strap); CA and CB, SA and SB, IREF to both VBP are mirror images about
# XC; the timing cell is two translated halves, so RSTA and RSTB are alike, not mirrored.
# Each comparator takes both resets at its top edge, beside the latch, and the two tails
# TA and TB cross in the gap between the comparators, above INN.

import os
import klayout.db as db

LEAVES = ["weavosc_ref_core", "weavosc_mirror", "weavosc_rtrim", "weavosc_comp",
          "weavosc_timing", "weavosc_latch", "weavosc_en"]
SRC = globals().get("leaves", "build/layout")

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("weavosc")

LAYERS = {"act": (1, 0), "psd": (14, 0), "cont": (6, 0), "nw": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
          "v3": (49, 0), "m4": (50, 0)}
for m, n in (("m1", 8), ("m2", 10), ("m3", 30), ("m4", 50)):
    LAYERS[m + "pin"] = (n, 2)
    LAYERS[m + "txt"] = (n, 25)
L = {k: ly.layer(a, b) for k, (a, b) in LAYERS.items()}
METAL = {8: "m1", 10: "m2", 30: "m3", 50: "m4"}
VIA = {"m1": "v1", "m2": "v2", "m3": "v3"}
UP = {"m1": "m2", "m2": "m3", "m3": "m4"}


def grid(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = grid(x0), grid(y0), grid(x1), grid(y1)
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hw(layer, x0, x1, y, w=0.3):
    box(layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)


def vw(layer, x, y0, y1, w=0.3):
    box(layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)


def stack(x, y, lo, hi, m1pad=0.29):
    # vias from metal lo up to metal hi at one point, pads of minimum area
    lay = lo
    while lay != hi:
        nxt = UP[lay]
        s = m1pad if lay == "m1" else 0.4
        box(lay, x - s / 2, y - s / 2, x + s / 2, y + s / 2)
        box(VIA[lay], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(nxt, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        lay = nxt


def cont_row(x0, x1, y0, y1, layer="cont", size=0.16, pitch=0.36):
    # a row (x0 < x1) or column of cuts centred in the box, as many as fit
    horiz = (x1 - x0) >= (y1 - y0)
    a0, a1 = (x0, x1) if horiz else (y0, y1)
    n = max(1, int((a1 - a0 - size) / pitch + 1e-6) + 1)
    start = (a0 + a1) / 2 - ((n - 1) * pitch + size) / 2
    c = ((y0 + y1) / 2 if horiz else (x0 + x1) / 2) - size / 2
    for i in range(n):
        p = start + i * pitch
        if horiz:
            box(layer, p, c, p + size, c + size)
        else:
            box(layer, c, p, c + size, p + size)


def v1_array(x0, y0, x1, y1):
    # Metal1 to Metal2 over a shared area
    for yy in frange(y0 + 0.2, y1 - 0.2, 0.5):
        cont_row(x0 + 0.15, x1 - 0.15, yy - 0.095, yy + 0.095, layer="v1", size=0.19, pitch=0.5)


def frange(a, b, step):
    n = max(1, int((b - a) / step + 1e-6) + 1)
    return [a + (b - a) / 2 - (n - 1) * step / 2 + i * step for i in range(n)]


def pin(net, layer, x0, y0, x1, y1):
    box(layer + "pin", x0, y0, x1, y1)
    box(layer, x0, y0, x1, y1)
    c = db.DVector(grid((x0 + x1) / 2), grid((y0 + y1) / 2))
    for lay in (layer + "pin", layer + "txt"):
        top.shapes(L[lay]).insert(db.DText(net, db.DTrans(c)))


def name(net, layer, x, y):
    # an inter-block net's name, text only: extraction and the wire loads keep it
    top.shapes(L[layer + "txt"]).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))


# leaves: one cell each, copied from its GDS; ports from its text labels on metal
CELLS = {}
for leaf in LEAVES:
    src = db.Layout()
    src.read(os.path.join(SRC, leaf + ".gds"))
    st = src.cell(leaf)
    c = ly.create_cell(leaf)
    c.copy_tree(st)
    ports = {}
    for li in src.layer_indexes():
        info = src.get_info(li)
        if info.datatype != 25 or info.layer not in METAL:
            continue
        met = db.Region(st.begin_shapes_rec(src.layer(info.layer, 0))).merged()
        for s in st.shapes(li).each():
            if not s.is_text() or s.text_string in ports:
                continue
            p = s.text_dtrans.disp
            pt = db.Point(round(p.x / src.dbu), round(p.y / src.dbu))
            own = [q.bbox().to_dtype(src.dbu) for q in met.each() if q.inside(pt)]
            ports[s.text_string] = (METAL[info.layer], db.DPoint(p.x, p.y), own[0] if own else None)
    CELLS[leaf] = (c, c.dbbox(), ports)


class Inst:
    # a placed leaf: rot is a DTrans code, (x, y) its box's lower left corner
    def __init__(self, leaf, rot, x, y):
        c, bb, self.ports = CELLS[leaf]
        b = rot * bb
        self.t = db.DTrans(db.DVector(x - b.left, y - b.bottom)) * rot
        self.bb = self.t * bb
        top.insert(db.DCellInstArray(c.cell_index(), self.t))

    def p(self, net):
        lay, pt, _ = self.ports[net]
        q = self.t * pt
        return q.x, q.y

    def shape(self, net):
        return self.t * self.ports[net][2]

    def at(self, net, y):
        # a point on the port's strip at the leaf's own height y (clear of its tracks)
        q = self.t * db.DPoint(self.ports[net][1].x, y)
        return q.x, q.y

    def local(self, net):
        return self.ports[net][2]


R0, R180, M90 = db.DTrans.R0, db.DTrans.R180, db.DTrans.M90
RING = 1.2          # tie ring width, Metal1 from the macro's edge
XL = 4.5            # left column's cells
YB = 2.5            # rtrim's bottom (TRIM pins run down from it)
CH = 4.5            # channel between rtrim and ref_core
ST = (2.0, 3.2)     # left VDD strap, Metal2
GAPX = 1.2          # pitch of the Metal4 drops and trunks

rt = Inst("weavosc_rtrim", R0, XL, YB)
ref = Inst("weavosc_ref_core", R0, XL, rt.bb.top + CH)
Y_VTH, Y_IREFC, Y_IREF = rt.bb.top + 0.9, rt.bb.top + 1.9, rt.bb.top + 2.9   # channel tracks
Y_VDDCH = (rt.bb.top + 0.6, rt.bb.top + 1.4)                                   # channel VDD, Metal2

# right column about XC
colx = max(rt.bb.right, ref.bb.right)
X_D = [colx + 1.2 + GAPX * i for i in range(3)]        # drops: VTH, IREFC, IREF
X_VDD = (X_D[2] + 0.9, X_D[2] + 2.1)                    # VDD riser, Metal2
cw = CELLS["weavosc_comp"][1].width()
XA_EDGE = X_VDD[1] + 1.1 + 4 * GAPX                     # comparator A's outer edge
GC = 3.0                                                # gap between the comparators
XC = XA_EDGE + cw + GC / 2

mw = CELLS["weavosc_mirror"][1]
mp = CELLS["weavosc_mirror"][2]
# mirror's IREF column on XC (its output tracks are centred there too)
mir = Inst("weavosc_mirror", R0, XC - (mp["IREF"][1].x - mw.left), 4.0)
Y_IB, Y_VT = mir.bb.top + 1.0, mir.bb.top + 2.0        # channel C1: IREF bus, VTH
ycmp = mir.bb.top + 3.2
ca_ = Inst("weavosc_comp", M90, XC - GC / 2 - cw, ycmp)
cb_ = Inst("weavosc_comp", R0, XC + GC / 2, ycmp)
lw = CELLS["weavosc_latch"][1]
lat = Inst("weavosc_latch", R180, XC - lw.width() / 2, ca_.bb.top)
Y_RA, Y_RB = lat.bb.top + 0.8, lat.bb.top + 1.8                               # channel C2
Y_J, Y_S = lat.bb.top + 2.8, lat.bb.top + 3.8
tp = CELLS["weavosc_timing"][2]
tim_x = XC - (tp["CA"][1].x + tp["CB"][1].x) / 2 + CELLS["weavosc_timing"][1].left
tim = Inst("weavosc_timing", R0, tim_x, lat.bb.top + 4.5)

X_A = [XA_EDGE - GAPX * (i + 1) for i in range(4)]        # A side: CA, IREF, SA, HOLD trunks
X_B = [2 * XC - x for x in X_A[:3]]                      # B side: CB, IREF, SB

# weavosc_en above the timing cell, its VDD rail level with ref_core's n-well ring;
# above the timing cell three Metal3 tracks: HOLD across both comparators' trunks,
# CLK from the right edge, VBP (IREF)
Y_HD, Y_K, Y_VB = tim.bb.top + 1.0, tim.bb.top + 2.0, tim.bb.top + 3.0
EN_RAIL = (8.85, 9.55)                                  # weavosc_en's VDD rail, its own y
en = Inst("weavosc_en", R0, ref.bb.right + 3.4, ref.shape("VDD").bottom + 1.5 - EN_RAIL[0])

W = max(tim.bb.right, cb_.bb.right, mir.bb.right, X_B[2]) + 3.2 + RING
XH, XK = W - RING - 2.2, W - RING - 1.0                   # right-edge risers: HOLD, CLK
H = max(ref.bb.top, tim.bb.top) + 1.5 + RING

# tie ring (VSS) at the macro's edge
for (a, b, c, d) in ((0, 0, W, RING), (0, H - RING, W, H), (0, 0, RING, H), (W - RING, 0, W, H)):
    box("psd", a, b, c, d)
    box("act", a + 0.1, b + 0.1, c - 0.1, d - 0.1)
    box("m1", a, b, c, d)
    if c - a > d - b:
        cont_row(a + 0.3, c - 0.3, b + 0.52, d - 0.52)
    else:
        cont_row(a + 0.52, c - 0.52, b + RING + 0.3, d - RING - 0.3)
pin("VSS", "m1", 0, 20.0, RING, 21.2)

# VDD: strap on the left, pin at the edge, into the channel and up the right column
box("m2", ST[0], YB + 0.4, ST[1], ref.bb.top - 2.0)
pin("VDD", "m2", 0, 60.0, ST[1], 61.2)
x0r, y0r, x1r, y1r = rt.shape("VDD").left, rt.shape("VDD").bottom, rt.shape("VDD").right, rt.shape("VDD").top
box("m1", ST[0], y0r, x0r + 0.4, y1r)                    # rtrim's VDD strip
v1_array(ST[0], y0r - 0.3, ST[1], y1r + 0.3)
box("m1", ST[0], y0r - 0.3, ST[1], y1r + 0.3)
rv = ref.shape("VDD")                                    # ref_core's n-well ring, left side
yv = rv.bottom + 3.0
box("m1", ST[0], yv, rv.left + 0.6, yv + 1.2)
v1_array(ST[0], yv, ST[1], yv + 1.2)
box("m2", ST[0], Y_VDDCH[0], X_VDD[1], Y_VDDCH[1])       # channel
box("m2", X_VDD[0], mir.p("VDD")[1] - 0.6, X_VDD[1], Y_VDDCH[1])
mv = mir.shape("VDD")                                    # mirror's VDD band, Metal2
box("m2", X_VDD[0], mir.p("VDD")[1] - 0.6, mv.left + 0.5, mir.p("VDD")[1] + 0.6)
# comparators' and latch's VDD: Metal1 across their n-well rings
yt = ca_.shape("VDD").top
box("m1", X_VDD[0], yt - 0.6, ca_.bb.right - 1.0, yt)
v1_array(X_VDD[0], yt - 0.6, X_VDD[1], yt)
box("m2", X_VDD[0], yt - 0.6, X_VDD[1], yt)
box("m1", XC - lw.width() / 2 + 0.5, yt - 0.6, XC + lw.width() / 2 - 0.5, lat.bb.bottom + 1.0)
box("m1", cb_.bb.left + 1.0, yt - 0.6, cb_.bb.right - 1.0, yt)

# VSS: Metal1 bridges between tie rings
rs = rt.shape("VSS")
box("m1", 0, rs.bottom + 15, rs.left + 0.6, rs.bottom + 17)
fs = ref.shape("VSS")
box("m1", 0, fs.bottom + 15, fs.left + 0.6, fs.bottom + 17)
xv = max(rs.left, fs.left) + 0.05
box("m1", xv, rs.top - 0.5, xv + 1.0, fs.bottom + 0.5)                       # rtrim to ref_core
for x in (XC - 10, XC + 10):
    box("m1", x - 0.5, 0, x + 0.5, mir.bb.bottom + 1.0)                     # mirror to the ring
    box("m1", x - 0.5, mir.bb.top - 1.0, x + 0.5, ycmp + 1.0)               # comparators to mirror
    xl = XC + (x - XC) / 2
    box("m1", xl - 0.5, lat.bb.top - 0.6, xl + 0.5, tim.bb.bottom + 1.4)    # latch to timing
box("m1", tim.bb.right - 1.0, tim.bb.bottom + 12, W, tim.bb.bottom + 14)   # timing to the ring

# TRIM pins straight down to the bottom edge
for i in range(7):
    s = rt.shape("TRIM%d" % i)
    pin("TRIM%d" % i, "m2", s.left, 0, s.right, 0.6)
    box("m2", s.left, 0, s.right, s.bottom + 0.3)

# reference: strap BRK_D to BRK_L (VGN) on Metal4
bd, bl = ref.p("BRK_D"), ref.p("BRK_L")
stack(*bd, "m2", "m4")
stack(*bl, "m2", "m4")
vw("m4", bl[0], bl[1], bd[1])
hw("m4", bl[0], bd[0], bd[1])
name("VGN", "m4", bl[0], (bl[1] + bd[1]) / 2)

# IREF: ref_core down to the channel, across, down the gap to the C1 bus
ir = ref.p("IREF")
stack(*ir, "m1", "m4")
vw("m4", ir[0], ir[1], Y_IREF)
stack(ir[0], Y_IREF, "m3", "m4")
hw("m3", ir[0], X_D[2], Y_IREF)
stack(X_D[2], Y_IREF, "m3", "m4")
vw("m4", X_D[2], Y_IREF, Y_IB)
stack(X_D[2], Y_IB, "m3", "m4")
hw("m3", X_D[2], X_B[1], Y_IB)
mi = mir.shape("IREF")                                   # mirror's IREF column, Metal3, up to the bus
vw("m3", XC, mi.top - 0.3, Y_IB)
for xt in (X_A[1], X_B[1]):
    stack(xt, Y_IB, "m3", "m4")
name("IREF", "m3", (X_D[2] + X_A[1]) / 2, Y_IB)

# IREFC: ref_core down to the channel, across, down the gap, under the mirror
ic = ref.p("IREFC")
stack(*ic, "m2", "m4")
vw("m4", ic[0], ic[1], Y_IREFC)
stack(ic[0], Y_IREFC, "m3", "m4")
hw("m3", ic[0], X_D[1], Y_IREFC)
stack(X_D[1], Y_IREFC, "m3", "m4")
Y_C0 = 2.5
vw("m4", X_D[1], Y_IREFC, Y_C0)
stack(X_D[1], Y_C0, "m3", "m4")
mc = mir.shape("IREFC")
xic = mir.p("IREFC")[0]
hw("m3", X_D[1], xic, Y_C0)
stack(xic, Y_C0, "m2", "m3")
vw("m2", xic, Y_C0, mc.bottom + 0.3)
name("IREFC", "m3", (X_D[1] + xic) / 2, Y_C0)

# VTH: rtrim's pin up to the channel, across, down the gap, C1 to XC, up between the
# comparators; the mirror's ITH track joins it at XC
vx, vy = rt.p("VTH")
vw("m3", vx, vy, Y_VTH)
hw("m3", vx, X_D[0], Y_VTH)
stack(X_D[0], Y_VTH, "m3", "m4")
vw("m4", X_D[0], Y_VTH, Y_VT)
stack(X_D[0], Y_VT, "m3", "m4")
hw("m3", X_D[0], XC, Y_VT)
yith = mir.p("ITH")[1]
yinn = ca_.p("INN")[1]
stack(XC, yith, "m2", "m4")
stack(XC, Y_VT, "m3", "m4")
vw("m4", XC, yith, yinn)
hw("m2", ca_.bb.right, cb_.bb.left, yinn, w=0.29)
stack(XC, yinn, "m2", "m4")
name("VTH", "m3", (X_D[0] + X_A[2]) / 2, Y_VT)

# CA and CB: mirror track, trunk, comparator input, timing plate, alike on both sides
tap = mp["ICHB"][1].x - mp["IREF"][1].x                 # tap offset from XC on the tracks
yicha, yichb = mir.p("ICHA")[1], mir.p("ICHB")[1]
ybot = min(yicha, yichb)
for net, comp, xt, side, ytrk in (("CA", ca_, X_A[0], -1, yicha), ("CB", cb_, X_B[0], 1, yichb)):
    xtap = XC + side * tap
    stack(xtap, ytrk, "m2", "m3")
    hw("m3", xtap, xt, ytrk)
    stack(xt, ytrk, "m3", "m4")
    vw("m4", xt, ybot, Y_J)                              # from the lower track on both sides: equal length
    yi = comp.p("INP")[1]
    hw("m2", comp.bb.left if side < 0 else comp.bb.right, xt, yi, w=0.29)
    stack(xt, yi, "m2", "m4")
    stack(xt, Y_J, "m3", "m4")
    s = tim.shape(net)
    xs = (s.left + s.right) / 2
    hw("m3", xt, xs, Y_J)
    vw("m3", xs, Y_J, s.bottom + 0.3)
    name(net, "m4", xt, (ytrk + Y_J) / 2)
    # IREF to VBP
    yb = comp.p("VBP")[1]
    xb = X_A[1] if side < 0 else X_B[1]
    hw("m2", comp.bb.left if side < 0 else comp.bb.right, xb, yb, w=0.29)
    stack(xb, yb, "m2", "m4")
    vw("m4", xb, Y_IB, yb)

# SA and SB: comparator output, trunk, into the latch on Metal3
for net, comp, xt, side in (("SA", ca_, X_A[2], -1), ("SB", cb_, X_B[2], 1)):
    yo = comp.p("OUT")[1]
    hw("m2", comp.bb.left if side < 0 else comp.bb.right, xt, yo, w=0.29)
    stack(xt, yo, "m2", "m4")
    lx, yl = lat.at(net, lat.local(net).top - 0.13)     # on the gate pad
    stack(lx, yl, "m1", "m3")
    stack(xt, yl, "m3", "m4")
    vw("m4", xt, yo, yl)
    hw("m3", xt, lx, yl)
    name(net, "m4", xt, (yo + yl) / 2)

# RSTA and RSTB: latch driver, up on Metal4 to a C2 track of its own, up to the timing
# switch gate, and down on Metal4 beside the latch to its own comparator's RST and the
# other's RSTO; the two tracks span alike, one comparator's RST to the other's RSTO
for net, yr, own, other in (("RSTA", Y_RA, ca_, cb_), ("RSTB", Y_RB, cb_, ca_)):
    xl_, yl = lat.at(net, lat.local(net).bottom + 0.2)  # in the NMOS, clear of the Metal2 tracks
    stack(xl_, yl, "m1", "m4")
    vw("m4", xl_, yl, yr)
    stack(xl_, yr, "m3", "m4")
    s = tim.shape(net)
    xs = (s.left + s.right) / 2
    stack(xs, yr, "m3", "m4")
    vw("m4", xs, yr, Y_S)
    stack(xs, Y_S, "m2", "m4")
    vw("m2", xs, Y_S, s.bottom + 0.3)
    xr = [xl_, xs]
    for comp, port in ((own, "RST"), (other, "RSTO")):
        xp, yp = comp.p(port)
        stack(xp, yp - 0.1, "m3", "m4")
        vw("m4", xp, yp - 0.1, yr)
        stack(xp, yr, "m3", "m4")
        xr.append(xp)
    hw("m3", min(xr), max(xr), yr)
    name(net, "m3", (xl_ + xs) / 2, yr)

# TA and TB: each comparator's TAIL to the other's TO, across the gap between them above
# INN, one micron from VTH's link; TA a Metal2 step, TB the same step's length with its
# crossing on Metal3. They carry the active pair's tail current and move at each switch-over
yt, yo = ca_.p("TAIL")[1], ca_.p("TO")[1]
xa, xb, xe = XC - 0.45, XC + 0.45, XC - 1.05
hw("m2", ca_.bb.right, xa, yt, w=0.29)
vw("m2", xa, yt, yo, w=0.29)
hw("m2", xa, cb_.bb.left, yo, w=0.29)
name("TA", "m2", xa, (yt + yo) / 2)
hw("m2", cb_.bb.left, xb, yt, w=0.29)
stack(xb, yt, "m2", "m3")
vw("m3", xb, yt, yo)
hw("m3", xe, xb, yo)
stack(xe, yo, "m2", "m3")
hw("m2", ca_.bb.right, xe, yo, w=0.29)
name("TB", "m3", (xe + xb) / 2, yo)

# CLK: latch buffer out to the right edge on Metal3; up the right edge to weavosc_en
xk, yk = lat.at("CLK", lat.local("CLK").bottom + 0.7)
stack(xk, yk, "m1", "m3")
hw("m3", xk, W - 0.15, yk)
pin("CLK", "m3", W - 0.6, yk - 0.15, W, yk + 0.15)
stack(XK, yk, "m3", "m4")
vw("m4", XK, yk, Y_K)
stack(XK, Y_K, "m3", "m4")


def en_stub(net, y):
    # a Metal3 track at y into weavosc_en's bottom-edge port, up on Metal4
    x, ye = en.p(net)
    hw("m3", x, x, y)
    stack(x, y, "m3", "m4")
    vw("m4", x, y, ye + 0.15)
    stack(x, ye + 0.15, "m3", "m4")
    return x


xc_en = en_stub("CLK", Y_K)
hw("m3", xc_en, XK, Y_K)
name("CLK", "m3", (xc_en + XK) / 2, Y_K)

# HOLD: weavosc_en to both comparators, A's trunk left of the timing cell, B's up the
# right edge (a level that moves only at a stop or a start: the halves need not match)
xh_en = en_stub("HOLD", Y_HD)
hw("m3", X_A[3], XH, Y_HD)
for comp, xt, side in ((ca_, X_A[3], -1), (cb_, XH, 1)):
    yh = comp.p("HOLD")[1]
    hw("m2", comp.bb.left if side < 0 else comp.bb.right, xt, yh, w=0.29)
    stack(xt, yh, "m2", "m4")
    stack(xt, Y_HD, "m3", "m4")
    vw("m4", xt, yh, Y_HD)
name("HOLD", "m3", (X_A[3] + xh_en) / 2, Y_HD)

# VBP: IREF's drop beside ref_core, on up to weavosc_en
xv_en = en_stub("VBP", Y_VB)
stack(X_D[2], Y_IREF, "m3", "m4")
vw("m4", X_D[2], Y_IREF, Y_VB)
stack(X_D[2], Y_VB, "m3", "m4")
hw("m3", X_D[2], xv_en, Y_VB)

# PD and PDB: ref_core's right edge to weavosc_en's left edge, a Metal3 jog each
for net, xj in (("PD", ref.bb.right + 0.9), ("PDB", ref.bb.right + 2.1)):
    xr, yr = ref.p(net)
    xe, ye = en.p(net)
    hw("m2", xr, xj, yr)
    stack(xj, yr, "m2", "m3")
    vw("m3", xj, yr, ye)
    stack(xj, ye, "m2", "m3")
    hw("m2", xj, xe, ye)
    name(net, "m3", xj, (yr + ye) / 2)

# EN: weavosc_en's pin straight up to the top edge
xe, ye = en.p("EN")
vw("m3", xe, ye, H - 0.15)
pin("EN", "m3", xe - 0.15, H - 0.6, xe + 0.15, H)

# weavosc_en's supplies: its top VSS rail up to the tie ring; VDD on Metal2 over its
# left VSS column, from ref_core's n-well ring to the rail
box("m1", en.bb.left + 8.0, en.bb.top - 0.8, en.bb.left + 10.0, H - RING + 0.3)
yv = en.bb.bottom + (EN_RAIL[0] + EN_RAIL[1]) / 2
rvr = ref.shape("VDD")
hw("m2", rvr.right - 0.6, en.bb.left + 3.0, yv)
for xv in (rvr.right - 0.45, en.bb.left + 2.6):
    box("v1", xv - 0.095, yv - 0.095, xv + 0.095, yv + 0.095)
    box("m1", xv - 0.2, yv - 0.15, xv + 0.2, yv + 0.15)

# output
gds = os.path.abspath(globals().get("out", "build/layout/weavosc.gds"))
os.makedirs(os.path.dirname(gds), exist_ok=True)
ly.write(gds)
bb = top.dbbox()
print("weavosc: %.2f x %.2f um -> %s" % (bb.width(), bb.height(), gds))

png = globals().get("png")
if png:
    import klayout.lay as lay
    png = os.path.abspath(png)
    os.makedirs(os.path.dirname(png), exist_ok=True)
    lv = lay.LayoutView()
    lv.load_layout(gds, "sg13g2")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    wpx = 800
    lv.save_image(png, wpx, int(wpx * bb.height() / bb.width()) + 20)
    print("png ->", png)
