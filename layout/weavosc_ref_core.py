# weavosc_ref_core layout: K = 4 wide-swing cascode beta multiplier with start-up (IHP SG13G2)
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/weavosc_ref_core.py -rd out=build/layout/weavosc_ref_core.gds [-rd png=FILE]
# bottom to top: K = 4 array beside the sink array (R_B over it); cascodes and start-up; n-well.
# power-down: the NMOS clamps in a row over the start-up, the PMOS switches at the n-well's
# right end; PD and PDB leave on Metal2 at the right edge.
# each row of devices has its own Metal2 tracks (sources, drains below; gates above);
# Metal3 trunks join one net's tracks across rows.
import math
import os
import klayout.db as db
import klayout.lay as lay

# device sizes (spice/weavosc_ref_core.spice)
UNIT_W, UNIT_L = 0.6, 5.0      # XM1 w=3u ng=5, XM2 w=12u ng=20, XMN4/XMO1/XMO2 w=3u ng=5 as unit fingers
M1_UNITS, M2_UNITS = 5, 20     # K = 4
SINK_UNITS = 5                 # XMO1, XMO2, XMN4: copies of M1
M5_W, M5_L = 0.6, 5.0          # XM5 w=0.6u l=5u
MS2_W, MS2_L = 3.0, 5.0        # XMS2, XMS6 w=3u l=5u
MS3_W, MS3_L = 0.5, 4.0        # XMS3, XMS4, XMS7, XMS8 w=0.5u l=4u
CAS_W, CAS_L = 18.0, 5.0       # XM1C, XM2C, XMN4C w=18u l=5u
MO1C_W, MO1C_L = 12.0, 5.0     # XMO1C w=12u l=5u
PU_W, PU_L, PU_UNITS = 2.0, 2.0, 4   # XMP1..3 w=8u l=2u ng=4 as units
PC_W, PC_L, PC_NG = 16.0, 1.0, 4     # XMP1C..3C w=16u l=1u ng=4
MP4_W, MP4_L = 0.8, 2.0        # XMP4 w=0.8u l=2u
CGP_W, CGP_L, CGP_NG = 10.0, 5.0, 2   # XCGP w=10u l=5u as two 5u fingers: the PMOS row grows 1 um, not 6
MSP_W, MSP_L = 0.15, 20.0      # XMS1, XMS5 w=0.15u l=20u
SW_W, SW_L = 0.3, 0.13         # XMS1S, XMS5S, XMQN, XMQX, XMQXN, XMQP, XMQR, XMQRC w=0.3u l=0.13u
RB_W, RB_L = 0.5, 77.0         # XRB rppd w=0.5u l=77u, drawn as equal strips in series

# layers
ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("weavosc_ref_core")
LAY = {k: ly.layer(*v) for k, v in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "m1t": (8, 25), "m2t": (10, 25), "m3t": (30, 25), "m2p": (10, 2)}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAY[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(LAY[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via1(x, y):
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def contacts(x1, y1, x2, y2):
    """a row or column of contacts along the long side of (x1, y1, x2, y2)"""
    horiz = (x2 - x1) >= (y2 - y1)
    a1, a2, c = (x1, x2, (y1 + y2) / 2) if horiz else (y1, y2, (x1 + x2) / 2)
    n = max(1, int((a2 - a1 + 0.18) / 0.36))
    start = round(((a1 + a2) - (n * 0.36 - 0.20)) / 2 / 0.005) * 0.005
    for i in range(n):
        p = start + i * 0.36
        if horiz:
            box("cont", p, c - 0.08, p + 0.16, c + 0.08)
        else:
            box("cont", c - 0.08, p, c + 0.08, p + 0.16)


def tie(x1, y1, x2, y2, well, ext=0.0):
    """substrate (p+) or n-well (n+) tie: active 0.5 wide, one contact row, Metal1 over it
    (ext: Metal1 carried on along the tie into the ties it abuts)"""
    box("act", x1, y1, x2, y2)
    if not well:
        box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if (x2 - x1) >= (y2 - y1):
        contacts(x1 + 0.12, y1 + 0.17, x2 - 0.12, y2 - 0.17)
        box("m1", x1 + 0.06 - ext, y1 + 0.11, x2 - 0.06 + ext, y2 - 0.11)
    else:
        contacts(x1 + 0.17, y1 + 0.12, x2 - 0.17, y2 - 0.12)
        box("m1", x1 + 0.11, y1 + 0.06 - ext, x2 - 0.11, y2 - 0.06 + ext)


# PCells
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


# tracks (Metal2, horizontal) and trunks (Metal3, vertical)
TRACKS = []   # [net, y, [x...]]
TRUNKS = []   # [net, x, [y...]]


def track(net, y, x):
    for t in TRACKS:
        if t[0] == net and abs(t[1] - y) < 1e-6:
            t[2].append(x)
            return
    TRACKS.append([net, y, [x]])


def trunk_at(net, x, y):
    """a via2 from the net's track at height y onto the Metal3 trunk at x"""
    track(net, y, x)
    for t in TRUNKS:
        if t[0] == net and abs(t[1] - x) < 1e-6:
            t[2].append(y)
            return
    TRUNKS.append([net, x, [y]])


TRACK_PITCH = 0.56


class Row:
    """devices side by side on one baseline; each Metal1 strip of a device goes down to the
    Metal2 track of its net, each gate up to the track of its gate net"""

    def __init__(self, y0, below, above, share=None):
        """share: a net that takes another's track height, on its own stretch of x"""
        self.y0, self.below, self.above = y0, below, above
        self.share = share or {}
        self.devs = []

    def top(self):
        """highest Metal1 or Metal2 edge of the drawn row"""
        used = [g for g in self.above if any(self.share.get(d[6], d[6]) == g for d in self.devs)]
        return max([self.y0 + self.wmax + 0.53] + [self.gy(g) + 0.145 for g in used])

    def ty(self, net):
        return self.y0 - 0.5 - TRACK_PITCH * self.below.index(self.share.get(net, net))

    def gy(self, net):
        return self.y0 + self.wmax + 0.38 + TRACK_PITCH * self.above.index(self.share.get(net, net))

    def add(self, kind, w, l, ng, x, strips, gate, name=None):
        """strips: net of each Metal1 strip, left to right; gate None: a dummy tied to strips[0]"""
        self.devs.append((kind, w, l, ng, x, strips, gate, name))

    def draw(self):
        self.wmax = max(pcell(k, w, l, ng)[3].height() for k, w, l, ng, *_ in self.devs)
        y0 = self.y0
        self.placed = {}
        for kind, w, l, ng, x, strips, gate, name in self.devs:
            c, m1, poly, act = pcell(kind, w, l, ng)
            top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(x, y0))))
            wa = act.top
            m1 = [b.moved(db.DVector(x, y0)) for b in m1]
            poly = [b.moved(db.DVector(x, y0)) for b in poly]
            self.placed[name] = m1
            # gate bar above the active, contacts over each finger
            px1, px2 = poly[0].left, poly[-1].right
            box("poly", px1, y0 + wa + 0.08, px2, y0 + wa + 0.56)
            if px2 - px1 < 0.3:
                # a short gate: its bar widens to a contact head 0.22 um clear of the active
                xm = (px1 + px2) / 2
                px1, px2 = xm - 0.18, xm + 0.18
                poly = [db.DBox(px1, y0 + wa + 0.22, px2, y0 + wa + 0.56)]
                box("poly", px1, y0 + wa + 0.22, px2, y0 + wa + 0.56)
            for p in poly:
                contacts(p.left + 0.07, y0 + wa + 0.30, p.right - 0.07, y0 + wa + 0.46)
            if gate is None:
                # dummy: gate, source and drain on one Metal1 piece, down to the tie net's track
                box("m1", m1[0].left, y0 + wa + 0.23, m1[-1].right, y0 + wa + 0.53)
                for s in m1:
                    box("m1", s.left, s.bottom, s.right, y0 + wa + 0.53)
                s = m1[0]
                yt = self.ty(strips[0])
                box("m1", s.left, yt, s.right, s.bottom + 0.01)
                via1(s.center().x, yt)
                track(strips[0], yt, s.center().x)
                continue
            yg = self.gy(gate)
            box("m1", px1, y0 + wa + 0.23, px2, max(y0 + wa + 0.53, yg + 0.145))
            xg = round((px1 + px2) / 2 / 0.005) * 0.005
            via1(xg, yg)
            track(gate, yg, xg)
            for s, net in zip(m1, strips):
                if net is None:
                    continue
                yt = self.ty(net)
                box("m1", s.left, yt, s.right, s.bottom + 0.01)
                via1(s.center().x, yt)
                track(net, yt, s.center().x)


def baseline(y_clear, below):
    """lowest baseline of a row whose tracks clear y_clear by 0.3 um"""
    return math.ceil((y_clear + 0.3 + 0.5 + TRACK_PITCH * (len(below) - 1) + 0.145) / 0.1 - 1e-9) * 0.1


# floor plan
PX, PY = 6.2, 4.0              # unit pitch in the two arrays
AX0, AY0 = 2.5, 4.0            # main array, col 0 / row 0
X_BETWEEN = 46.5               # tie between the two arrays
SX0 = X_BETWEEN + 2.5          # sink array, col 0
X_RIGHT = round(SX0 + (SINK_UNITS + 1) * PX + UNIT_L + 0.68 + 1.15, 1)   # right edge of the tie ring
Y_MID = 30.6                   # tie between the arrays and the cascodes

# K = 4 array: 5 x 5 in common centroid, M1 on the centre and the four diagonal neighbours
M1_SITES = {(1, 1), (1, 3), (2, 2), (3, 1), (3, 3)}
assert len(M1_SITES) == M1_UNITS and 25 - len(M1_SITES) == M2_UNITS
rows = []
for r in range(7):
    row = Row(AY0 + r * PY, ["VSS", "S2", "D1", "D2"], ["BRK_L"])
    for c in range(7):
        x = AX0 + c * PX
        if r in (0, 6) or c in (0, 6):
            row.add("nmos", UNIT_W, UNIT_L, 1, x, ["VSS"], None)
        elif (r - 1, c - 1) in M1_SITES:
            row.add("nmos", UNIT_W, UNIT_L, 1, x, ["VSS", "D1"], "BRK_L")
        else:
            row.add("nmos", UNIT_W, UNIT_L, 1, x, ["S2", "D2"], "BRK_L")
    row.draw()
    rows.append(row)
# trunks over column 3 (no via1 there): gate, then S2, D1, D2
XT = AX0 + 3 * PX
T_BRKL_A, T_S2_A, T_D1_A, T_D2_A = XT + 0.9, XT + 1.6, XT + 2.3, XT + 3.0
for r, row in enumerate(rows):
    # the VSS track of every row runs out to the left tie
    track("VSS", row.ty("VSS"), 0.75)
    via1(0.75, row.ty("VSS"))
    if r in (0, 6):
        continue
    trunk_at("BRK_L", T_BRKL_A, row.gy("BRK_L"))
    trunk_at("S2", T_S2_A, row.ty("S2"))
    if any((r - 1, c) in M1_SITES for c in range(5)):
        trunk_at("D1", T_D1_A, row.ty("D1"))
    trunk_at("D2", T_D2_A, row.ty("D2"))

# output sink array: rows MO1, MN4, MO2 of SINK_UNITS units, dummy ring
SINK_ROWS = ["O1", "N4", "IREFC"]
srows = []
for r in range(len(SINK_ROWS) + 2):
    row = Row(AY0 + r * PY, ["VSS", "DRN"], ["BRK_L"])
    for c in range(SINK_UNITS + 2):
        x = SX0 + c * PX
        if r in (0, len(SINK_ROWS) + 1) or c in (0, SINK_UNITS + 1):
            row.add("nmos", UNIT_W, UNIT_L, 1, x, ["VSS"], None)
        else:
            row.add("nmos", UNIT_W, UNIT_L, 1, x, ["VSS", SINK_ROWS[r - 1]], "BRK_L")
    row.below = ["VSS", SINK_ROWS[r - 1] if 0 < r <= len(SINK_ROWS) else "DRN"]
    row.draw()
    srows.append(row)
XS = SX0 + 3 * PX
T_BRKL_S = XS + 0.9
T_SNK = {"O1": XS + 1.6, "N4": XS + 2.3, "IREFC": XS + 3.0}
for r, row in enumerate(srows):
    track("VSS", row.ty("VSS"), X_RIGHT - 0.25)
    via1(X_RIGHT - 0.25, row.ty("VSS"))
    if 0 < r <= len(SINK_ROWS):
        trunk_at("BRK_L", T_BRKL_S, row.gy("BRK_L"))
        net = SINK_ROWS[r - 1]
        trunk_at(net, T_SNK[net], row.ty(net))

# R_B: equal rppd strips in series, lying over the sink array, a dummy strip above and below
# as few strips as fit: each joint adds two heads of 35 ohm*um / w (11 strips cost 5% of I_REF)
RB_X0, RB_Y0, RB_PITCH = 50.5, srows[-1].y0 + 1.8, 1.4
RB_STRIPS = math.ceil(RB_L / (X_RIGHT - 1.4 - RB_X0) - 1e-9)
RB_SEG = RB_L / RB_STRIPS
assert RB_Y0 + (RB_STRIPS + 1) * RB_PITCH + 0.7 < Y_MID - 0.45, "R_B needs more room above the sinks"
rb = ly.create_cell("rppd", "SG13_dev", {"w": f"{RB_W:g}u", "l": f"{RB_SEG:.4f}u", "b": "0"})
rb_heads = sorted((p.bbox().to_dtype(ly.dbu) for p in db.Region(rb.begin_shapes_rec(LAY["m1"])).merged().each()), key=lambda b: b.bottom)


def rb_place(i):
    """strip i (0: lower dummy) lying along x from RB_X0; its (left, right) Metal1 heads"""
    t = db.DTrans(1, False, db.DVector(RB_X0 + RB_SEG, RB_Y0 + i * RB_PITCH))
    top.insert(db.DCellInstArray(rb.cell_index(), t))
    return sorted((t * h for h in rb_heads), key=lambda h: h.left)


for i in range(RB_STRIPS + 2):
    hl, hr = rb_place(i)
    if i in (0, RB_STRIPS + 1):
        # dummy: both heads joined, to the sink array's dummy row below or the tie above
        box("m1", hl.left, hl.bottom, hr.right, hl.top)
        if i == 0:
            box("m1", hl.left, srows[-1].y0 + 0.9, hl.right, hl.top)
        else:
            box("m1", hl.left, hl.bottom, hl.right, Y_MID + 0.3)
            box("m1", hr.left, hr.bottom, hr.right, Y_MID + 0.3)
        continue
    k = i - 1
    start, end = (hl, hr) if k % 2 == 0 else (hr, hl)
    if k == 0:
        rb_s2 = start.center()
    if k < RB_STRIPS - 1:
        box("m1", end.left, end.bottom, end.right, end.top + RB_PITCH)
    else:
        box("m1", end.left, end.bottom, end.right, Y_MID + 0.3)

# cascode row: NMOS cascodes, sources and drains down to the channel tracks
CAS_BELOW = ["D1", "D2", "N4", "O1", "IREFC", "BRK_L", "VGP", "VPC", "S2"]
Y_CAS = baseline(Y_MID + 0.5, CAS_BELOW)
cas = Row(Y_CAS, CAS_BELOW, ["VNC"])
CX0, CPX = 3.0, max(CAS_L, MO1C_L) + 2.6
cas.add("nmos", MO1C_W, MO1C_L, 1, CX0 + 0 * CPX, ["O1", None], "VNC", "MO1C")
cas.add("nmos", CAS_W, CAS_L, 1, CX0 + 1 * CPX, ["N4", "VPC"], "VNC", "MN4C")
cas.add("nmos", CAS_W, CAS_L, 1, CX0 + 2 * CPX, ["D1", "BRK_L"], "VNC", "M1C")
cas.add("nmos", CAS_W, CAS_L, 1, CX0 + 3 * CPX, ["D2", "VGP"], "VNC", "M2C")
cas.draw()
# array trunks up into the channel
trunk_at("BRK_L", T_BRKL_A, cas.ty("BRK_L"))
trunk_at("S2", T_S2_A, cas.ty("S2"))
trunk_at("D1", T_D1_A, cas.ty("D1"))
trunk_at("D2", T_D2_A, cas.ty("D2"))
trunk_at("BRK_L", T_BRKL_S, cas.ty("BRK_L"))
for net, x in T_SNK.items():
    trunk_at(net, x, cas.ty(net))
# S2 down to the first R_B strip
T_S2_R = round(rb_s2.x / 0.005) * 0.005
trunk_at("S2", T_S2_R, cas.ty("S2"))
next(t for t in TRUNKS if t[0] == "S2" and t[1] == T_S2_R)[2].append(rb_s2.y)
via1(T_S2_R, rb_s2.y)
box("m2", T_S2_R - 0.21, rb_s2.y - 0.21, T_S2_R + 0.21, rb_s2.y + 0.21)

# start-up NMOS and M5
su = Row(Y_CAS + 4.6, ["VSS", "VNC", "X", "XN", "BRK_L", "VGP", "VPC"], ["VNC", "BRK_L", "X", "XN"])
UX0 = 52.0
su.add("nmos", M5_W, M5_L, 1, UX0, ["VSS", "VNC"], "VNC")
su.add("nmos", MS2_W, MS2_L, 1, UX0 + 6.2, ["VSS", "X"], "BRK_L")
su.add("nmos", MS2_W, MS2_L, 1, UX0 + 12.4, ["VSS", "XN"], "VNC")
for i, (d, g) in enumerate([("VGP", "X"), ("VPC", "X"), ("VGP", "XN"), ("VPC", "XN")]):
    su.add("nmos", MS3_W, MS3_L, 1, UX0 + 18.6 + (MS3_L + 1.4) * i, ["BRK_L", d], g)
su.draw()
track("VSS", su.ty("VSS"), X_RIGHT - 0.25)
via1(X_RIGHT - 0.25, su.ty("VSS"))

# power-down clamps over the start-up row: MQN over MS2, MQX over MS3, MQXN over MS7; each
# drain drops on Metal1 onto the gate of the device below it (BRK_L, X, XN): no added track
# on the start-up nodes. PD leaves at the right edge.
pd = Row(baseline(su.top() + 0.6, ["VSS"]), ["VSS"], ["PD"])    # its VSS track 1.2 um from XN's
clamps = []
for dev, net, k in (("MQN", "BRK_L", 1), ("MQX", "X", 3), ("MQXN", "XN", 5)):
    kind, w, l, ng, x, strips, gate, _ = su.devs[k]
    assert gate == net
    poly = pcell(kind, w, l, ng)[2]
    xq = round((x + (poly[0].left + poly[-1].right) / 2 - 0.5) / 0.1) * 0.1
    pd.add("nmos", SW_W, SW_L, 1, xq, [None, "VSS"], "PD", dev)
    clamps.append((net, dev))
pd.draw()
for net, dev in clamps:
    d = pd.placed[dev][0]
    box("m1", d.left, su.gy(net) - 0.1, d.right, d.bottom + 0.01)
track("VSS", pd.ty("VSS"), X_RIGHT - 0.25)
via1(X_RIGHT - 0.25, pd.ty("VSS"))
track("PD", pd.gy("PD"), X_RIGHT + 0.3)

# IREF on to the n-well for MQR: Metal2 from MO1C's drain, over the clamps, not beside X or XN
mo1c = cas.placed["MO1C"]
X_IREF = round(mo1c[1].center().x / 0.005) * 0.005
Y_IREF = round((pd.top() + 0.7) / 0.01) * 0.01
via1(X_IREF, mo1c[1].top - 0.3)
box("m2", X_IREF - 0.14, mo1c[1].top - 0.3, X_IREF + 0.14, Y_IREF)
track("IREF", Y_IREF, X_IREF)

# n-well: MS1 and MS5 at the left end, their series switches MS1S and MS5S at the right end
# (source on Metal1 to the well tie; PD on the gate tracks of BRK_L, past its end), then the PMOS row
Y_TOP_N = math.ceil((max(cas.top(), Y_IREF + 0.14) + 0.5) / 0.1) * 0.1    # substrate tie under the n-well
Y_NW = Y_TOP_N + 1.3
P_X0 = 2.5
X_SW = math.floor((X_RIGHT - 1.5 - pcell("pmos", SW_W, SW_L, 1)[3].width()) / 0.1) * 0.1
p1 = Row(baseline(Y_NW + 1.0, ["S1", "X"]), ["S1", "X"], ["BRK_L"], {"PD": "BRK_L"})
p1.add("pmos", MSP_W, MSP_L, 1, P_X0, ["S1", "X"], "BRK_L")
p1.add("pmos", SW_W, SW_L, 1, X_SW, ["S1", None], "PD", "MS1S")
p1.draw()
p2 = Row(baseline(p1.top(), ["S5", "XN"]), ["S5", "XN"], ["BRK_L"], {"PD": "BRK_L"})
p2.add("pmos", MSP_W, MSP_L, 1, P_X0, ["S5", "XN"], "BRK_L")
p2.add("pmos", SW_W, SW_L, 1, X_SW, ["S5", None], "PD", "MS5S")
p2.draw()
for row, dev in ((p1, "MS1S"), (p2, "MS5S")):
    src = row.placed[dev][1]
    box("m1", src.left, src.bottom, X_RIGHT - 0.2, src.top)
P3_BELOW = ["VDD", "P1", "P2", "P3", "BRK_D", "VGP", "VNC", "VPC"]
# MQP, MQR and MQRC at the row's right end: IREF, IREFC and PDB on the tracks of P1, P2 and VPC,
# past their ends
p3 = Row(baseline(p2.top(), P3_BELOW), P3_BELOW, ["VGP", "VPC"], {"IREF": "P1", "IREFC": "P2", "PDB": "VPC"})
PPX = 3.2
order = ["D", 1, 2, 3, 3, 2, 1, 1, 2, 3, 3, 2, 1, "D"]
assert all(order.count(k) == PU_UNITS for k in (1, 2, 3))
for i, k in enumerate(order):
    if k == "D":
        p3.add("pmos", PU_W, PU_L, 1, P_X0 + i * PPX, ["VDD"], None)
    else:
        p3.add("pmos", PU_W, PU_L, 1, P_X0 + i * PPX, ["VDD", f"P{k}"], "VGP")
xc = P_X0 + len(order) * PPX + 0.6
pc_span = pcell("pmos", PC_W, PC_L, PC_NG)[3].width()
for k, d in ((1, "BRK_D"), (2, "VGP"), (3, "VNC")):
    p3.add("pmos", PC_W, PC_L, PC_NG, xc, [f"P{k}", d] * (PC_NG // 2) + [f"P{k}"], "VPC", f"MP{k}C")
    xc += pc_span + 1.2
p3.add("pmos", MP4_W, MP4_L, 1, xc, ["VDD", "VPC"], "VPC", "MP4")
xc += pcell("pmos", MP4_W, MP4_L, 1)[3].width() + 1.2
# CGP: drain, source and bulk on VDD, gate on the VGP track
p3.add("pmos", CGP_W, CGP_L, CGP_NG, xc, ["VDD"] * (CGP_NG + 1), "VGP", "CGP")
xc += pcell("pmos", CGP_W, CGP_L, CGP_NG)[3].width() + 1.2
p3.add("pmos", SW_W, SW_L, 1, xc, ["VGP", "VDD"], "PDB", "MQP")
xc += pcell("pmos", SW_W, SW_L, 1)[3].width() + 1.2
p3.add("pmos", SW_W, SW_L, 1, xc, ["VDD", "IREF"], "PDB", "MQR")
xc += pcell("pmos", SW_W, SW_L, 1)[3].width() + 1.2
p3.add("pmos", SW_W, SW_L, 1, xc, ["VDD", "IREFC"], "PDB", "MQRC")
p3.draw()
track("PDB", p3.gy("PDB"), X_RIGHT + 0.3)

# trunks between the bands: gate nets in the gap between the cascodes and the start-up row
T_BRKL, T_VGP, T_VPC, T_VNC = 46.0, 46.7, 47.4, 48.1
trunk_at("BRK_L", T_BRKL, cas.ty("BRK_L"))
trunk_at("BRK_L", T_BRKL, su.ty("BRK_L"))
trunk_at("BRK_L", T_BRKL, su.gy("BRK_L"))
trunk_at("BRK_L", T_BRKL, p1.gy("BRK_L"))
trunk_at("BRK_L", T_BRKL, p2.gy("BRK_L"))
for net, x in (("VGP", T_VGP), ("VPC", T_VPC)):
    trunk_at(net, x, cas.ty(net))
    trunk_at(net, x, su.ty(net))
    trunk_at(net, x, p3.ty(net))
    trunk_at(net, x, p3.gy(net))
trunk_at("VNC", T_VNC, cas.gy("VNC"))
trunk_at("VNC", T_VNC, su.ty("VNC"))
trunk_at("VNC", T_VNC, su.gy("VNC"))
trunk_at("VNC", T_VNC, p3.ty("VNC"))
# X and XN at the right end, where MS1 and MS5 have their drains
T_X = round(P_X0 + pcell("pmos", MSP_W, MSP_L, 1)[3].width() + 1.0, 1)
T_XN = T_X + 0.7
for net, x, row in (("X", T_X, p1), ("XN", T_XN, p2)):
    trunk_at(net, x, su.ty(net))
    trunk_at(net, x, su.gy(net))
    trunk_at(net, x, row.ty(net))
# VDD track out to the left well tie
track("VDD", p3.ty("VDD"), 1.25)
via1(1.25, p3.ty("VDD"))
# power-down: PD up to MS1S and MS5S, IREF up to MQR
T_PD = X_SW - 0.9
T_IREF = T_PD - 0.7
assert T_IREF - 0.5 > p3.placed["MQR"][1].right
for y in (pd.gy("PD"), p1.gy("PD"), p2.gy("PD")):
    trunk_at("PD", T_PD, y)
trunk_at("IREF", T_IREF, Y_IREF)
trunk_at("IREF", T_IREF, p3.ty("IREF"))
# IREFC up to MQRC from its port in the channel: its track on along the channel, then a
# trunk right of PD's, past the end of XN's gate track (no wire beside X or XN)
T_IREFC = T_PD + 0.7
assert T_IREFC - 0.5 > max(max(t[2]) for t in TRACKS if t[0] in ("X", "XN"))
trunk_at("IREFC", T_IREFC, cas.ty("IREFC"))
trunk_at("IREFC", T_IREFC, p3.ty("IREFC"))

# ties
tie(0.5, 0.3, X_RIGHT, 0.8, False)
tie(0.5, Y_MID, X_RIGHT, Y_MID + 0.5, False)
tie(0.5, Y_TOP_N, X_RIGHT, Y_TOP_N + 0.5, False)
for xl in (0.5, X_BETWEEN, X_RIGHT - 0.5):
    tie(xl, 0.8, xl + 0.5, Y_MID, False, 0.4)
for xl in (0.5, X_RIGHT - 0.5):
    tie(xl, Y_MID + 0.5, xl + 0.5, Y_TOP_N, False, 0.4)
Y_NW_TOP = p3.gy("VPC") + 1.3
tie(1.0, Y_NW + 0.5, X_RIGHT, Y_NW + 1.0, True)
tie(1.0, Y_NW_TOP - 1.0, X_RIGHT, Y_NW_TOP - 0.5, True)
for xl in (1.0, X_RIGHT - 0.5):
    tie(xl, Y_NW + 1.0, xl + 0.5, Y_NW_TOP - 1.0, True, 0.4)
box("nwell", 0.5, Y_NW, X_RIGHT + 0.5, Y_NW_TOP)
# p+ implant over each PMOS row
for row in (p1, p2, p3):
    acts = [pcell(k, w, l, ng)[3].moved(db.DVector(x, row.y0)) for k, w, l, ng, x, *_ in row.devs]
    b = acts[0]
    for a in acts[1:]:
        b = b + a
    box("psd", b.left - 0.3, b.bottom - 0.3, b.right + 0.3, b.top + 0.3)

# draw tracks and trunks
for net, y, xs in TRACKS:
    box("m2", min(xs) - 0.2, y - 0.14, max(xs) + 0.2, y + 0.14)
for net, x, ys in TRUNKS:
    for y in ys:
        via2(x, y)
    box("m3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)

# ports
label("m1t", "VSS", 0.75, 15.0)
label("m1t", "VDD", 1.25, Y_NW + 5.0)
label("m1t", "IREF", mo1c[1].center().x, mo1c[1].center().y)
# IREFC where its sink trunk meets its track on to MQRC
label("m2t", "IREFC", T_SNK["IREFC"], cas.ty("IREFC"))
label("m2t", "BRK_D", min(x for t in TRACKS if t[0] == "BRK_D" for x in t[2]), p3.ty("BRK_D"))
label("m2t", "BRK_L", T_BRKL, cas.ty("BRK_L"))
# PD and PDB: pins at the right edge, on their Metal2 tracks
for net, y in (("PD", pd.gy("PD")), ("PDB", p3.gy("PDB"))):
    box("m2p", X_RIGHT - 0.1, y - 0.14, X_RIGHT + 0.5, y + 0.14)
    label("m2p", net, X_RIGHT + 0.2, y)
    label("m2t", net, X_RIGHT + 0.2, y)

out = globals().get("out", "build/layout/weavosc_ref_core.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
png = globals().get("png")
if png:
    # a small picture of the cell with the kit's layer colours, for the docs
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(out, "sg13g2")
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 660)
print(f"wrote {out}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
