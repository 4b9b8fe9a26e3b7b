# weavosc_comp layout: two-stage comparator, PMOS input pair in its own n-well at TAIL
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/weavosc_comp.py -rd out=build/layout/weavosc_comp.gds [-rd png=FILE]
# bottom to top: VSS rail; NMOS row (mirror load, idle clamp, second stage, inverter NMOS);
# the pair's n-well (TAIL); the VDD n-well with the tail units and their steering switches,
# the second-stage PMOS and the inverter PMOS; VDD rail. Each row's drains and sources go
# down to Metal2 tracks of their nets, its gates up to gate tracks; Metal3 trunks join one
# net's tracks across rows.
# INN, TAIL and TO leave at the left edge (the top mirrors the two instances about the V_TH
# line, so the two tails meet between them); INP, VBP, OUT and HOLD at the right edge; RST
# and RSTO at the top edge, on Metal3, beside the latch.
import os
import klayout.db as db

# device sizes (spice/weavosc_comp.spice)
PAIR_F, PAIR_L = 4.0, 0.35     # XM1, XM2 w=24u l=0.35u ng=6: 4u fingers
# XM2 (X) as three ng=2 units, drain inside; XM1 (Y) as two ng=3 units at the ends
PDUM_W = 4.0                   # pair dummies: one 4u finger at each end, all on TAIL
TAIL_W, TAIL_L = 2.25, 2.0     # XMT1, XMT2 w=2.25u l=2u
SW_W, SW_L = 4.0, 0.13         # XS1, XS2, XO1, XO2 w=4u l=0.13u
P5_W, P5_L = 3.0, 2.0          # XMP5, XMP6 w=3u l=2u
LOAD_W, LOAD_L = 2.0, 1.0      # XM3, XM4 w=2u l=1u, and their dummies
M5_W, M5_L = 0.5, 0.75         # XM5 w=0.5u l=0.75u
PI_W, NI_W, INV_L = 1.0, 0.5, 0.13   # XPI w=1u, XNI w=0.5u, l=0.13u
MH_W = 0.3                     # XMH, XMC w=0.3u l=0.13u
MH_GAP = 0.3                   # drain beside drain, one short Metal1 bridge: XM5 to XMH on OB,
                               # and the four switches on D1, TAIL and D2

# layers
ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("weavosc_comp")
LAY = {k: ly.layer(*v) for k, v in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "m1pin": (8, 2), "m1txt": (8, 25), "m2pin": (10, 2), "m2txt": (10, 25),
    "m3pin": (30, 2), "m3txt": (30, 25)}.items()}


def grid(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = grid(x1), grid(y1), grid(x2), grid(y2)
    top.shapes(LAY[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(net, layer, x, y, w=0.2):
    # a port: pin shape and text on the metal
    box(layer + "pin", x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    for lay in (layer + "pin", layer + "txt"):
        top.shapes(LAY[lay]).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))


def name(net, layer, x, y):
    # an inner net's name, text only: the benches probe it (DR-18)
    top.shapes(LAY[layer + "txt"]).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))


def via1(x, y):
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def contacts(x1, y1, x2, y2):
    # a row or column of contacts along the long side of the box, centred
    horiz = (x2 - x1) >= (y2 - y1)
    a1, a2, c = (x1, x2, (y1 + y2) / 2) if horiz else (y1, y2, (x1 + x2) / 2)
    n = max(1, int((a2 - a1 + 0.2 + 1e-6) / 0.36))
    start = grid(((a1 + a2) - (n * 0.36 - 0.2)) / 2)
    for i in range(n):
        p = start + i * 0.36
        if horiz:
            box("cont", p, c - 0.08, p + 0.16, c + 0.08)
        else:
            box("cont", c - 0.08, p, c + 0.08, p + 0.16)


def tie(x1, y1, x2, y2, well, ext=0.0):
    # substrate (p+) or n-well (n+) tie: one contact row, Metal1 over it
    box("act", x1, y1, x2, y2)
    if not well:
        box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if (x2 - x1) >= (y2 - y1):
        contacts(x1 + 0.12, y1 + 0.17, x2 - 0.12, y2 - 0.17)
        box("m1", x1 + 0.06 - ext, y1 + 0.11, x2 - 0.06 + ext, y2 - 0.11)
    else:
        contacts(x1 + 0.17, y1 + 0.12, x2 - 0.17, y2 - 0.12)
        box("m1", x1 + 0.11, y1 + 0.06 - ext, x2 - 0.11, y2 - 0.06 + ext)


_cells = {}


def pcell(kind, w, l, ng=1):
    key = (kind, w, l, ng)
    if key not in _cells:
        c = ly.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        m1 = sorted((p.bbox() for p in db.Region(c.begin_shapes_rec(LAY["m1"])).merged().each()), key=lambda b: b.left)
        poly = sorted((p.bbox() for p in db.Region(c.begin_shapes_rec(LAY["poly"])).merged().each()), key=lambda b: b.left)
        act = db.Region(c.begin_shapes_rec(LAY["act"])).bbox()
        _cells[key] = (c, [b.to_dtype(ly.dbu) for b in m1], [b.to_dtype(ly.dbu) for b in poly], act.to_dtype(ly.dbu))
    return _cells[key]


TRACKS = []   # [net, y, [x...]]  Metal2, horizontal
TRUNKS = []   # [net, x, [y...]]  Metal3, vertical
TRACK_PITCH = 0.56


def track(net, y, x):
    for t in TRACKS:
        if t[0] == net and abs(t[1] - y) < 1e-6:
            t[2].append(x)
            return
    TRACKS.append([net, y, [x]])


def trunk_at(net, x, y):
    # a via2 from the net's track at y onto the net's trunk at x
    track(net, y, x)
    for t in TRUNKS:
        if t[0] == net and abs(t[1] - x) < 1e-6:
            t[2].append(y)
            return
    TRUNKS.append([net, x, [y]])


class Row:
    """devices side by side on one baseline; each Metal1 strip goes down to its net's track
    (the rail net's strips on to the rail), each gate up to its gate track"""

    def __init__(self, y0, below, above, wmax, rail=None):
        self.y0, self.below, self.above, self.wmax, self.rail = y0, below, above, wmax, rail
        self.acts = []

    def ty(self, net):
        # an entry of below may be a tuple, like one of above
        i = next(i for i, b in enumerate(self.below) if net == b or (isinstance(b, tuple) and net in b))
        return self.y0 - 0.5 - TRACK_PITCH * i

    def gy(self, net):
        # an entry of above may be a tuple: nets that share one gate track height apart in x
        i = next(i for i, a in enumerate(self.above) if net == a or (isinstance(a, tuple) and net in a))
        return self.y0 + self.wmax + 0.38 + TRACK_PITCH * i

    def strip_down(self, s, net):
        if self.rail and net == self.rail[0]:
            box("m1", s.left, self.rail[1], s.right, s.bottom + 0.01)
            return
        yt = self.ty(net)
        box("m1", s.left, yt, s.right, s.bottom + 0.01)
        via1(s.center().x, yt)
        track(net, yt, s.center().x)

    def add(self, kind, w, l, ng, x, strips, gate):
        """strips: net of each Metal1 strip, left to right (None: joined by hand, not taken
        down); gate None: a dummy on strips[0]"""
        c, m1, poly, act = pcell(kind, w, l, ng)
        y0 = self.y0
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(x, y0))))
        self.acts.append(act.moved(db.DVector(x, y0)))
        wa = y0 + act.top
        m1 = [b.moved(db.DVector(x, y0)) for b in m1]
        poly = [b.moved(db.DVector(x, y0)) for b in poly]
        # gate bar above the active, at least 0.3 wide for the contact on a short finger
        px1, px2 = poly[0].left, poly[-1].right
        xg = grid((px1 + px2) / 2)
        bx1, bx2 = min(px1, xg - 0.15), max(px2, xg + 0.15)
        box("poly", px1, wa + 0.08, px2, wa + 0.56)
        box("poly", bx1, wa + 0.18, bx2, wa + 0.56)
        for p in poly:
            if p.width() < 0.3:
                contacts(xg - 0.08, wa + 0.30, xg + 0.08, wa + 0.46)
            else:
                contacts(p.left + 0.07, wa + 0.30, p.right - 0.07, wa + 0.46)
        if gate is None:
            # dummy: gate, source and drain on one Metal1 piece, down with strips[0]'s net
            box("m1", m1[0].left, wa + 0.23, m1[-1].right, wa + 0.53)
            for s in m1:
                box("m1", s.left, s.bottom, s.right, wa + 0.53)
            self.strip_down(m1[0], strips[0])
            return m1
        yg = self.gy(gate)
        box("m1", bx1, wa + 0.23, bx2, max(wa + 0.53, yg + 0.145))
        via1(xg, yg)
        track(gate, yg, xg)
        for s, net in zip(m1, strips):
            if net is not None:
                self.strip_down(s, net)
        return m1

    def psd(self):
        # one p+ implant over the row, so the devices' own pSD leave no gaps
        b = self.acts[0]
        for a in self.acts[1:]:
            b = b + a
        box("psd", b.left - 0.3, b.bottom - 0.3, b.right + 0.3, b.top + 0.3)


GAP = 0.6                       # active to active in a row
X0 = 2.7                        # first active of the pair and PMOS rows
W = 24.5                        # cell width: the NMOS row and the second stage's PMOS above it
TIE_L, TIE_R = 0.3, W - 0.8     # left edges of the edge tie columns (0.5 wide)
TW = 0.5

# NMOS row: dummy, XM3, XM4, dummy, XMC, XM5, XMH, XNI; the mirror pair's sources meet in the
# middle. RST's and HOLD's gate tracks are at Y's height, right of Y's track
Y_RAIL = (0.3, 0.9)
nrow = Row(3.5, ["Y", "X", "OB", "OUT"], [("Y", "RST", "HOLD"), "X", "OB"], LOAD_W, rail=("VSS", Y_RAIL[1] - 0.11))
pw2 = pcell("pmos", 2 * PAIR_F, PAIR_L, 2)[3].width()
pw3 = pcell("pmos", 3 * PAIR_F, PAIR_L, 3)[3].width()
pdw = pcell("pmos", PDUM_W, PAIR_L, 1)[3].width()
XC = X0 + pdw + GAP + pw3 + GAP + pw2 + GAP + pw2 / 2     # centre of the pair, the middle XM2 unit's drain
lw = pcell("nmos", LOAD_W, LOAD_L)[3].width()
x_m3 = XC - GAP / 2 - lw
x_m4 = XC + GAP / 2
nrow.add("nmos", LOAD_W, LOAD_L, 1, x_m3 - GAP - lw, ["VSS"], None)
nrow.add("nmos", LOAD_W, LOAD_L, 1, x_m3, ["Y", "VSS"], "Y")                 # XM3, diode
nrow.add("nmos", LOAD_W, LOAD_L, 1, x_m4, ["VSS", "X"], "Y")                 # XM4
x_d = x_m4 + lw + GAP
nrow.add("nmos", LOAD_W, LOAD_L, 1, x_d, ["VSS"], None)
# XMC beyond the dummy, so the load pair keeps its surroundings; its drain on X's track
x_mc = x_d + lw + GAP
mcw = pcell("nmos", MH_W, INV_L)[3].width()
nrow.add("nmos", MH_W, INV_L, 1, x_mc, ["VSS", "X"], "RST")                  # XMC
x_m5 = x_mc + mcw + GAP
m1_m5 = nrow.add("nmos", M5_W, M5_L, 1, x_m5, ["VSS", "OB"], "X")            # XM5
x_mh = x_m5 + pcell("nmos", M5_W, M5_L)[3].width() + MH_GAP
m1_mh = nrow.add("nmos", MH_W, INV_L, 1, x_mh, [None, "VSS"], "HOLD")        # XMH
box("m1", m1_m5[1].left, m1_mh[0].bottom, m1_mh[0].right, m1_mh[0].top)    # OB: drain to drain
x_ni = x_mh + mcw + GAP
nrow.add("nmos", NI_W, INV_L, 1, x_ni, ["VSS", "OUT"], "OB")                 # XNI

# input pair in its own n-well: D A B B B A D, A = XM1 (INP, drain Y) ng=3, B = XM2 (INN,
# drain X) ng=2; common centroid about the middle B. Each B's drain is its inner strip, so X
# is three stripes in the middle; the A units turn TAIL towards the Bs. TAIL's track lies
# between X's and Y's (Y's alongside X's added 1.5 fF of Miller coupling to X)
prow = Row(9.3, ["X", "TAIL", "Y"], ["INP", "INN"], PAIR_F)
x = X0
prow.add("pmos", PDUM_W, PAIR_L, 1, x, ["TAIL"], None)
x += pdw + GAP
prow.add("pmos", 3 * PAIR_F, PAIR_L, 3, x, ["Y", "TAIL", "Y", "TAIL"], "INP")
x += pw3 + GAP
for i in range(3):
    prow.add("pmos", 2 * PAIR_F, PAIR_L, 2, x, ["TAIL", "X", "TAIL"], "INN")
    x += pw2 + GAP
prow.add("pmos", 3 * PAIR_F, PAIR_L, 3, x, ["TAIL", "Y", "TAIL", "Y"], "INP")
x += pw3 + GAP
prow.add("pmos", PDUM_W, PAIR_L, 1, x, ["TAIL"], None)
prow.psd()
PAIR_X1 = x + pdw

# VDD row: XMT1, the four switches, XMT2 at the left, under the pair's TAIL and beside the
# port edge; XMP5, XMP6 and XPI above XM5, so that OB's tracks and trunk stay short (OB is
# slewed by the weak XM5: each fF on it costs about 0.25 ns at fast). The switches stand drain
# beside drain: XO1 and XS1 share D1's strip, XS1 and XS2 TAIL's, XS2 and XO2 D2's; each
# unit's drain faces its switches across one gap, so D1 and D2 are under 2 um of Metal2 each
X_OB = x_mh - MH_GAP / 2                        # OB's trunk between XM5's and XMH's drains
# VBP's gate track runs the row's length to the right edge: OB's and RST's tracks keep a
# pitch from it (OB's alongside it cost 1.2 fF, RST's 1.6 fF of kick into the bank's gate line)
trow = Row(17.5, ["VDD", ("D1", "D2"), ("TO", "OB"), ("TAIL", "OUT")], ["VBP", "RSTO", ("RST", "OB")], SW_W)
tw = pcell("pmos", TAIL_W, TAIL_L)[3].width()
sw = pcell("pmos", SW_W, SW_L)[3].width()
x = X0
trow.add("pmos", TAIL_W, TAIL_L, 1, x, ["VDD", "D1"], "VBP")                 # XMT1
x += tw + GAP
m1_o1 = trow.add("pmos", SW_W, SW_L, 1, x, ["TO", "D1"], "RSTO")             # XO1
x += sw + MH_GAP
m1_s1 = trow.add("pmos", SW_W, SW_L, 1, x, [None, "TAIL"], "RST")            # XS1
x += sw + MH_GAP
m1_s2 = trow.add("pmos", SW_W, SW_L, 1, x, [None, "D2"], "RST")              # XS2
x += sw + MH_GAP
m1_o2 = trow.add("pmos", SW_W, SW_L, 1, x, [None, "TO"], "RSTO")             # XO2
x += sw + GAP
trow.add("pmos", TAIL_W, TAIL_L, 1, x, ["D2", "VDD"], "VBP")                 # XMT2
for a, b in ((m1_o1[1], m1_s1[0]), (m1_s1[1], m1_s2[0]), (m1_s2[1], m1_o2[0])):
    box("m1", a.left, a.bottom, b.right, a.top)                             # D1, TAIL, D2 bridges
p5w = pcell("pmos", P5_W, P5_L)[3].width()
x = X_OB - GAP / 2 - p5w
trow.add("pmos", P5_W, P5_L, 1, x, ["VDD", "OB"], "VBP")                     # XMP5
x += p5w + GAP
trow.add("pmos", P5_W, P5_L, 1, x, ["OB", "VDD"], "VBP")                     # XMP6
x += p5w + GAP
trow.add("pmos", PI_W, INV_L, 1, x, ["VDD", "OUT"], "OB")                    # XPI
X_OUT = x                                       # OUT's trunk: XPI's left edge, clear of OB's
trow.psd()

# trunks: X over XM4's drain, so its gate track starts right of Y's and ends left of OB's
# (Y and OB couple into X as Miller capacitance, about 0.3 and 0.5 ns/fF at tt); Y left of
# the pair's centre; TAIL beside it; RST from XMC's gate up to the top edge, where RSTO's
# stub leaves too
X_X, X_Y = XC + 2.0, XC - 2.5
X_TAIL = X_Y - 0.7                              # left of Y's trunk
X_RST = x_mc + mcw / 2                          # on XMC's gate via
X_RSTO = (m1_o1[1].center().x + m1_s1[0].center().x) / 2     # over D1's bridge, left of RST's track
trunk_at("X", X_X, prow.ty("X"))
trunk_at("X", X_X, nrow.gy("X"))
trunk_at("X", X_X, nrow.ty("X"))
trunk_at("Y", X_Y, prow.ty("Y"))
trunk_at("Y", X_Y, nrow.gy("Y"))
trunk_at("Y", X_Y, nrow.ty("Y"))
trunk_at("TAIL", X_TAIL, prow.ty("TAIL"))
trunk_at("TAIL", X_TAIL, trow.ty("TAIL"))
for y in (nrow.ty("OB"), nrow.gy("OB"), trow.ty("OB"), trow.gy("OB")):
    trunk_at("OB", X_OB, y)
trunk_at("OUT", X_OUT, nrow.ty("OUT"))
trunk_at("OUT", X_OUT, trow.ty("OUT"))
trunk_at("RST", X_RST, nrow.gy("RST"))
track("RST", nrow.gy("RST"), X_RST - 0.3)       # Metal2's least area at the stacked vias
trunk_at("RST", X_RST, trow.gy("RST"))
trunk_at("RSTO", X_RSTO, trow.gy("RSTO"))

# wells and ties
# VSS: rail along the bottom, p+ columns at both edges up to below the VDD well
Y_VW = 16.5                                     # VDD well bottom (1.8 um of p-well above the pair's)
tie(TIE_L, Y_RAIL[0], TIE_R + TW, Y_RAIL[1], False)
for xl in (TIE_L, TIE_R):
    tie(xl, Y_RAIL[1], xl + TW, Y_VW - 0.9, False, 0.4)
# TAIL: the pair's n-well, no wider than the pair (its area is TAIL's largest capacitance),
# n+ columns at its sides
NW_T = (TIE_L + TW + 0.5, 7.2, PAIR_X1 + 1.58, 14.6)
box("nwell", *NW_T)
for xl in (NW_T[0] + 0.3, NW_T[2] - 0.3 - TW):
    tie(xl, NW_T[1] + 0.3, xl + TW, NW_T[3] - 0.3, True)
    via1(xl + TW / 2, prow.ty("TAIL"))
    track("TAIL", prow.ty("TAIL"), xl + TW / 2)
# VDD: the top n-well, n+ columns at both edges and the n+ rail along the top
Y_TOP = trow.gy("RST") + 0.6
H = Y_TOP + TW + 0.3
box("nwell", 0.0, Y_VW, W, H)
tie(TIE_L, Y_TOP, TIE_R + TW, Y_TOP + TW, True)
for xl in (TIE_L, TIE_R):
    tie(xl, Y_VW + 0.3, xl + TW, Y_TOP, True, 0.4)
    via1(xl + TW / 2, trow.ty("VDD"))
    track("VDD", trow.ty("VDD"), xl + TW / 2)

# ports out to the edges
track("INN", prow.gy("INN"), 0.0 + 0.2)
for net in ("TAIL", "TO"):
    track(net, trow.ty(net), 0.0 + 0.2)
for net, row in (("INP", prow), ("VBP", trow), ("OUT", nrow), ("HOLD", nrow)):
    y = row.ty(net) if net in row.below else row.gy(net)
    track(net, y, W - 0.2)

# draw tracks and trunks; RST's and RSTO's trunks run on to the top edge
for net, y, xs in TRACKS:
    box("m2", min(xs) - 0.2, y - 0.145, max(xs) + 0.2, y + 0.145)
for net, x, ys in TRUNKS:
    for y in ys:
        via2(x, y)
    box("m3", x - 0.15, min(ys) - 0.2, x + 0.15, (H if net in ("RST", "RSTO") else max(ys) + 0.2))

label("INN", "m2", 0.15, prow.gy("INN"))
label("TAIL", "m2", 0.15, trow.ty("TAIL"))
label("TO", "m2", 0.15, trow.ty("TO"))
label("INP", "m2", W - 0.15, prow.gy("INP"))
label("VBP", "m2", W - 0.15, trow.gy("VBP"))
label("OUT", "m2", W - 0.15, nrow.ty("OUT"))
label("HOLD", "m2", W - 0.15, nrow.gy("HOLD"))
label("RST", "m3", X_RST, H - 0.15)
label("RSTO", "m3", X_RSTO, H - 0.15)
label("VSS", "m1", W / 2, (Y_RAIL[0] + Y_RAIL[1]) / 2)
label("VDD", "m1", W / 2, Y_TOP + TW / 2)
# inner nets that benches probe
name("X", "m2", X_X, prow.ty("X"))
name("Y", "m2", X_Y, prow.ty("Y"))
name("OB", "m2", X_OB, trow.ty("OB"))
name("D1", "m2", m1_o1[1].center().x, trow.ty("D1"))
name("D2", "m2", m1_s2[1].center().x, trow.ty("D2"))

out = globals().get("out", "build/layout/weavosc_comp.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
bb = top.dbbox()
png = globals().get("png")
if png:
    import klayout.lay as lay
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(out, "sg13g2")
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 600, int(600 * bb.height() / bb.width()) + 20)
print(f"wrote {out}: {bb.width():.2f} x {bb.height():.2f} um")
