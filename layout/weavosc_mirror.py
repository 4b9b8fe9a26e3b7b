# weavosc_mirror layout
# klayout -zz -r layout/weavosc_mirror.py -rd out=build/layout/weavosc_mirror.gds [-rd png=FILE]
#
# the ITH and ICHB tracks run the whole A1..A2 width, as ICHA must: ICHA and ICHB
# then carry the same wiring (duty cycle), at a little more load on ICHB and ITH.
# both rows end in dummies, so every unit main and cascode has a like neighbour
# on both sides; the cascode dummies are shorted to VDD (LVS drops them).

import os
import klayout.db as db

# XMR   NR   IREF VDD VDD sg13_lv_pmos w=3u l=2u ng=1   (and XMA1..XMT2, XMD1, XMD2)
MAIN_W, MAIN_L, MAIN_NG = "3u", "2u", "1"
# XCR   IREF IREFC NR  VDD sg13_lv_pmos w=10u l=0.5u ng=2   (and XCA1..XCT2, dummies XCD1, XCD2)
CASC_W, CASC_L, CASC_NG = "10u", "0.5u", "2"
# XB1   NBC  IREFC VDD VDD sg13_lv_pmos w=0.7u l=2u ng=1
XB1_W, XB1_L, XB1_NG = "0.7u", "2u", "1"
# XB2   IREFC IREFC NBC VDD sg13_lv_pmos w=10u l=0.5u ng=2
XB2_W, XB2_L, XB2_NG = "10u", "0.5u", "2"

# slot order of both rows
MAINS = ["XMD1", "XMA1", "XMT1", "XMB1", "XMR", "XMB2", "XMT2", "XMA2", "XMD2"]
CASCS = ["XCD1", "XCA1", "XCT1", "XCB1", "XCR", "XCB2", "XCT2", "XCA2", "XCD2"]
MAIN_NET = {"XMR": "NR", "XMA1": "NA1", "XMA2": "NA2", "XMB1": "NB1", "XMB2": "NB2",
            "XMT1": "NT1", "XMT2": "NT2"}
CASC_OUT = {"XCA1": "ICHA", "XCA2": "ICHA", "XCB1": "ICHB", "XCB2": "ICHB",
            "XCT1": "ITH", "XCT2": "ITH", "XCR": "IREF"}
# M2 tracks over the cascode row, bottom to top
TRACKS = ["ICHA", "ITH", "ICHB", "IREF"]

GAP = 0.92      # active to active between slots
ROWGAP = 1.0    # cascode active top to main active bottom
TRK_W = 0.3     # output track width (minimum-ish: it is load on the timing nodes)

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("weavosc_mirror")

L = {n: ly.layer(a, b) for n, (a, b) in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nw": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1txt": (8, 25),
    "v1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "m2txt": (10, 25),
    "v2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3txt": (30, 25)}.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cont_row(x0, x1, y0, y1, layer="cont", size=0.16, pitch=0.36):
    # a row (x0 < x1) or column of contacts centred in the box, as many as fit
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


def v1_col(x, y0, y1):
    # via1 column on a vertical M1 strip centred at x, M1 widened to carry it
    box("m1", x - 0.115, y0 - 0.05, x + 0.115, y1 + 0.05)
    cont_row(x - 0.095, x + 0.095, y0, y1, layer="v1", size=0.19, pitch=0.41)


def via_stack(x, y, to3=False):
    # M1-M2 (and M2-M3) at a point, pads of minimum area
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if to3:
        box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(net, layer, x, y, w=0.2):
    box(layer + "pin", x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    for lay in (layer + "pin", layer + "txt"):
        top.shapes(L[lay]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def name(net, layer, x, y):
    # an inner net's name, text only: the benches probe it (design review DR-18)
    top.shapes(L[layer + "txt"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def pmos(w, l, ng):
    c = ly.create_cell("pmos", "SG13_dev", {"w": w, "l": l, "ng": ng})
    act = db.Region(c.begin_shapes_rec(L["act"])).bbox().to_dtype(ly.dbu)
    fingers = sorted((p.bbox().to_dtype(ly.dbu) for p in db.Region(c.begin_shapes_rec(L["poly"])).merged().each()),
                     key=lambda b: b.left)
    strips = sorted((p.bbox().to_dtype(ly.dbu) for p in db.Region(c.begin_shapes_rec(L["m1"])).merged().each()),
                    key=lambda b: b.left)
    return c, act, [(f.left, f.right) for f in fingers], [(s.left + s.right) / 2 for s in strips]


main, m_act, m_fing, m_str = pmos(MAIN_W, MAIN_L, MAIN_NG)
casc, c_act, c_fing, c_str = pmos(CASC_W, CASC_L, CASC_NG)
xb1, b1_act, b1_fing, b1_str = pmos(XB1_W, XB1_L, XB1_NG)
xb2, b2_act, b2_fing, b2_str = pmos(XB2_W, XB2_L, XB2_NG)
assert len(m_str) == 2 and len(b1_str) == 2, "mains and XB1 are drawn as one finger"
assert len(c_str) % 2 == 1 and len(b2_str) % 2 == 1, "cascodes need an even finger count"

# cascode under its main: the cascode's last source strip below the main's drain strip
DX = m_str[1] - c_str[-1]
span0, span1 = min(0.0, DX), max(m_act.right, DX + c_act.right)
P = span1 - span0 + GAP
HC, HM, H1 = c_act.height(), m_act.height(), b1_act.height()
YC = 0.0
YM = YC + HC + ROWGAP
BAR = (YC + HC + 0.22, YC + HC + 0.52)          # cascode source bar, above the drain strips
HEAD_M = (YM + HM + 0.0, YM + HM + 0.7)          # main gate poly head, above the row
HEAD_C = (YC - 0.7, YC)                          # cascode gate poly head, below the row
IREF_BUS = (YM + HM + 0.35, YM + HM + 0.65)      # M1 gate line of the mains
IREFC_BUS = (YC - 0.61, YC - 0.35)               # M1 gate line of the cascodes
VDD_BAND = (YM + 0.3, YM + HM - 0.3)             # M2 over the main row


def trk_y(name):
    k = TRACKS.index(name)
    return YC + HC * (k + 0.5) / len(TRACKS)


def gate_head(x, fing, y0, y1, below, cx1=None):
    # poly head joining the fingers beyond their end caps, one contact row
    # (up to cx1), 0.4 um from the active
    gx0, gx1 = x + fing[0][0], x + fing[-1][1]
    if below:
        box("poly", gx0, y0, gx1, y1 - 0.18)
    else:
        box("poly", gx0, y0 + 0.18, gx1, y1)
    cy = y0 + 0.22 if below else y1 - 0.22
    cont_row(gx0 + 0.07, min(gx1 - 0.07, cx1 or gx1), cy - 0.08, cy + 0.08)
    return gx0, gx1, cy


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def casc_unit(cell, fing, strips, x, net_out=None, out_y=None):
    # cascode at (x, YC): sources (even strips) joined by a bar above the row,
    # gate head below on the IREFC line, drains (odd strips) to an M2 point
    place(cell, x, YC)
    src = strips[0::2]
    for s in src:
        box("m1", x + s - 0.08, YC + HC - 0.1, x + s + 0.08, BAR[1])
    box("m1", x + src[0] - 0.08, BAR[0], x + src[-1] + 0.08, BAR[1])
    gate_head(x, fing, HEAD_C[0], HEAD_C[1], below=True)
    drains = [x + d for d in strips[1::2]]
    if out_y is not None:
        for d in drains:
            box("m1", d - 0.115, YC, d + 0.115, YC + HC)
            box("v1", d - 0.095, out_y - 0.095, d + 0.095, out_y + 0.095)
    return drains


def casc_dummy(cell, fing, strips, x):
    # dummy cascode at (x, YC): every strip up to the source bar, and the gate
    # head above the row under the bar (the IREFC line runs below)
    place(cell, x, YC)
    for s in strips:
        box("m1", x + s - 0.08, YC + HC - 0.1, x + s + 0.08, BAR[1])
    box("m1", x + strips[0] - 0.08, BAR[0], x + strips[-1] + 0.08, BAR[1])
    gate_head(x, fing, YC + HC, YC + HC + 0.6, below=False)


# main row and cascode row
xs = [-span0 + i * P for i in range(len(MAINS))]         # main origin of each slot
trk_x = {}
for i, (mn, cn) in enumerate(zip(MAINS, CASCS)):
    x0 = xs[i]
    place(main, x0, YM)
    gx0, gx1, cy = gate_head(x0, m_fing, HEAD_M[0], HEAD_M[1], below=False)
    s, d = x0 + m_str[0], x0 + m_str[1]
    v1_col(s, VDD_BAND[0] + 0.05, VDD_BAND[1] - 0.05)               # source to VDD
    box("m1", d - 0.08, YC + HC, d + 0.08, YM + 0.1)               # drain down to its cascode
    if mn.startswith("XMD"):
        # dummy: drain and gate to VDD as well, and with them the dummy cascode
        v1_col(d, VDD_BAND[0] + 0.05, VDD_BAND[1] - 0.05)
        box("m1", s - 0.08, YM + HM - 0.1, s + 0.08, IREF_BUS[1])
        box("m1", d - 0.08, YM + HM - 0.1, d + 0.08, IREF_BUS[1])
        box("m1", s - 0.08, IREF_BUS[0], d + 0.08, IREF_BUS[1])
    else:
        name(MAIN_NET[mn], "m1", d, (YC + HC + YM) / 2)
    if cn.startswith("XCD"):
        casc_dummy(casc, c_fing, c_str, x0 + DX)
    else:
        net = CASC_OUT[cn]
        drains = casc_unit(casc, c_fing, c_str, x0 + DX, net, trk_y(net))
        trk_x.setdefault(net, []).extend(drains)

# main gate line IREF (mains 1..7) and cascode gate line IREFC
live = [i for i, n in enumerate(MAINS) if not n.startswith("XMD")]
box("m1", xs[live[0]] + m_fing[0][0], IREF_BUS[0], xs[live[-1]] + m_fing[-1][1], IREF_BUS[1])

# output tracks: ICHA, ITH, ICHB all span the full A1..A2 width, so the two I_CH
# tracks are equal in length and in what lies under and beside them
tx0 = min(min(v) for k, v in trk_x.items() if k != "IREF") - 0.2
tx1 = max(max(v) for k, v in trk_x.items() if k != "IREF") + 0.2
for net in ("ICHA", "ITH", "ICHB"):
    y = trk_y(net)
    box("m2", tx0, y - TRK_W / 2, tx1, y + TRK_W / 2)
    label(net, "m2", tx1 - 0.2, y)

# XCR drain (IREF) up to the main gate line on M3
xr = trk_x["IREF"][0]
yr = trk_y("IREF")
box("m2", xr - 0.2, yr - 0.2, trk_x["IREF"][-1] + 0.2, yr + 0.2)
box("v2", xr - 0.095, yr - 0.095, xr + 0.095, yr + 0.095)
yg = (IREF_BUS[0] + IREF_BUS[1]) / 2
via_stack(xr, yg, to3=True)
box("m3", xr - 0.15, yr - 0.2, xr + 0.15, yg + 0.2)
label("IREF", "m3", xr, (YM + YM + HM) / 2)

# cascode bias at the right end
xb = xs[-1] + P                                  # XB1 origin, one slot pitch on
yb1 = YM + 1.0                                   # above the XB2 source bar with its gate head
place(xb1, xb, yb1)
b1s, b1d = xb + b1_str[0], xb + b1_str[1]
v1_col(b1s, yb1 + H1 / 2 - 0.095, yb1 + H1 / 2 + 0.095)              # XB1 source to VDD
# XB2 drain strip at XB1's drain, as in the unit columns
xb2x = xb + (b1_str[1] - b2_str[-1])
b2d = casc_unit(xb2, b2_fing, b2_str, xb2x, "IREFC", trk_y("ITH"))
box("m1", b1d - 0.08, YC + HC, b1d + 0.08, yb1 + 0.1)                 # NBC: XB1 drain to XB2 sources
name("NBC", "m1", b1d, (YC + HC + yb1) / 2)
# XB1 gate head below it, pad with a via at its right end
pad1 = b1d - 0.08 - 0.3
gx0, gx1, cy = gate_head(xb, b1_fing, yb1 - 0.7, yb1, below=True, cx1=pad1 - 0.02)
pad = (gx0, pad1)
box("m1", pad[0], cy - 0.13, pad[1], cy + 0.13)
x_ic = b1d + 0.7                                  # M2 IREFC riser, right of the bias pair
box("v1", pad[1] - 0.25, cy - 0.095, pad[1] - 0.06, cy + 0.095)
box("m2", pad[1] - 0.3, cy - 0.15, x_ic + 0.15, cy + 0.15)
box("m2", x_ic - 0.15, IREFC_BUS[0] - 0.1, x_ic + 0.15, cy + 0.15)
# XB2 drains (IREFC, diode) over to the riser, clear of the output tracks
for d in b2d:
    y = trk_y("ITH")
    box("m2", d - 0.15, y - 0.15, x_ic + 0.15, y + 0.15)
# IREFC gate line from the first cascode to the riser, and its via
box("m1", xs[1] + DX + c_fing[0][0], IREFC_BUS[0], x_ic + 0.25, IREFC_BUS[1])
box("v1", x_ic - 0.095, IREFC_BUS[0] + 0.035, x_ic + 0.095, IREFC_BUS[0] + 0.225)
label("IREFC", "m2", x_ic, (YC + YC + HC) / 2)

# wells and ties
inner_x0 = xs[0] + m_act.left - 0.18 - 0.72                       # from the dummy's pSD
inner_x1 = x_ic + 0.25 + 0.6
inner_y0 = HEAD_C[0] - 0.18 - 0.4
inner_y1 = HEAD_M[1] + 0.6
TW = 0.5                                                         # tie width


def ring(x0, y0, x1, y1, w, layers):
    for (a, b, c, d) in ((x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                         (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)):
        for lay in layers:
            box(lay, a, b, c, d)
        cont_row(a + 0.1, c - 0.1, b + 0.1, d - 0.1)


# n-tap ring, VDD
ring(inner_x0, inner_y0, inner_x1, inner_y1, TW, ["act", "m1"])
nw = (inner_x0 - TW - 0.5, inner_y0 - TW - 0.5, inner_x1 + TW + 0.5, inner_y1 + TW + 0.5)
box("nw", *nw)
# VDD band on M2 over the main row, down to the ring's left side
xr_l = inner_x0 - TW / 2
box("m2", xr_l - 0.25, VDD_BAND[0], b1s + 0.2, VDD_BAND[1])
box("m2", b1s - 0.2, min(VDD_BAND[0], yb1 + H1 / 2 - 0.2), b1s + 0.2, max(VDD_BAND[1], yb1 + H1 / 2 + 0.2))
cont_row(xr_l - 0.095, xr_l + 0.095, VDD_BAND[0] + 0.05, VDD_BAND[1] - 0.05, layer="v1", size=0.19, pitch=0.41)
label("VDD", "m2", xr_l + 1.0, (VDD_BAND[0] + VDD_BAND[1]) / 2)

# p-tap ring, VSS (substrate tie; no device uses VSS)
g = 1.0
px0, py0, px1, py1 = nw[0] - g, nw[1] - g, nw[2] + g, nw[3] + g
ring(px0, py0, px1, py1, TW, ["act", "m1"])
box("psd", px0 - TW - 0.1, py0 - TW - 0.1, px1 + TW + 0.1, py0 + 0.1)
box("psd", px0 - TW - 0.1, py1 - 0.1, px1 + TW + 0.1, py1 + TW + 0.1)
box("psd", px0 - TW - 0.1, py0 - TW - 0.1, px0 + 0.1, py1 + TW + 0.1)
box("psd", px1 - 0.1, py0 - TW - 0.1, px1 + TW + 0.1, py1 + TW + 0.1)
label("VSS", "m1", (px0 + px1) / 2, py0 - TW / 2)

# output
gds = os.path.abspath(globals().get("out", "build/layout/weavosc_mirror.gds"))
os.makedirs(os.path.dirname(gds), exist_ok=True)
ly.write(gds)
bb = top.dbbox()
print("weavosc_mirror: %.2f x %.2f um -> %s" % (bb.width(), bb.height(), gds))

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
