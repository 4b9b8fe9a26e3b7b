# weavosc_latch layout: static CMOS SR latch, reset drivers and clock buffer
# klayout -zz -r layout/weavosc_latch.py -rd out=build/layout/weavosc_latch.gds [-rd png=FILE]
# one row of gate columns, PMOS on top in an n-well at VDD, NMOS below, a rail each;
# each column's PMOS and NMOS share one gate poly, contacted in the channel between them.
# left to right: CLK stage, CK1 stage, RSTB driver, Q half | QB half, RSTA driver, CK1 dummy;
# the halves and the drivers beside them are mirror images about the centre.
# Q runs on a Metal2 track under the gate contacts, QB on one above them.

import os
import klayout.db as db

# column: name, pmos (w, ng), nmos w, gate net, PMOS strip nets, NMOS strip nets, gate pad side
# (all l=0.13u; strips left to right; the pad sits beyond the strip on its side)
COLS = [
    ("C2", ("4u", "2"), "2u", "CK1", ["VDD", "CLK", "VDD"], ["VSS", "CLK"], "L"),   # XPC2 XNC2
    ("C1", ("1u", "1"), "0.5u", "Q", ["VDD", "CK1"], ["VSS", "CK1"], "L"),           # XPC1 XNC1
    ("RB", ("2u", "1"), "1u", "Q", ["VDD", "RSTB"], ["VSS", "RSTB"], "L"),           # XPRB XNRB
    ("Q1", ("1.1u", "1"), "0.5u", "SB", ["VDD", "NQ"], ["VSS", "Q"], "L"),           # XPQ1 XNQ1
    ("Q2", ("1.1u", "1"), "0.5u", "QB", ["NQ", "Q"], ["Q", "VSS"], "L"),             # XPQ2 XNQ2
    ("B2", ("1u", "1"), "0.5u", "Q", ["QB", "NQB"], ["VSS", "QB"], "R"),             # XPB2 XNB2
    ("B1", ("1u", "1"), "0.5u", "SA", ["NQB", "VDD"], ["QB", "VSS"], "R"),           # XPB1 XNB1
    ("RA", ("2u", "1"), "1u", "QB", ["RSTA", "VDD"], ["RSTA", "VSS"], "R"),          # XPRA XNRA
    ("D1", ("1u", "1"), "0.5u", "QB", ["DK1", "VDD"], ["DK1", "VSS"], "R"),          # XPD1 XND1
]
L_GATE = "0.13u"

COL_GAP = 0.39      # active to active between columns (pad, via and riser fit between)
X0 = 0.8            # first active from the cell's left edge
Y_VSS = (0.3, 0.8)  # substrate tie under the VSS rail
YN = 3.3            # NMOS active tops (the widest, 2u, starts 1.3 um up)
Y_Q = YN + 0.55     # Metal2 Q track
Y_G = Y_Q + 0.6     # gate contacts, and the CK1 track
Y_QB = Y_G + 0.6    # Metal2 QB track
YP = Y_QB + 0.55    # PMOS active bottoms
TRK_W = 0.2         # signal tracks at minimum width: they are Q and QB's load

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("weavosc_latch")

L = {n: ly.layer(a, b) for n, (a, b) in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nw": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1txt": (8, 25),
    "v1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "m2txt": (10, 25)}.items()}


def grid(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = grid(x0), grid(y0), grid(x1), grid(y1)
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


def via1(x, y):
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def label(net, layer, x, y, w=0.16):
    box(layer + "pin", x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    for lay in (layer + "pin", layer + "txt"):
        top.shapes(L[lay]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def name(net, layer, x, y):
    # an inner net's name, text only: benches set .ic on Q and QB and probe the others
    top.shapes(L[layer + "txt"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def device(kind, w, ng):
    c = ly.create_cell(kind, "SG13_dev", {"w": w, "l": L_GATE, "ng": ng})
    act = db.Region(c.begin_shapes_rec(L["act"])).bbox().to_dtype(ly.dbu)
    gates = sorted((p.bbox().to_dtype(ly.dbu) for p in db.Region(c.begin_shapes_rec(L["poly"])).merged().each()),
                   key=lambda b: b.left)
    strips = sorted((p.bbox().to_dtype(ly.dbu) for p in db.Region(c.begin_shapes_rec(L["m1"])).merged().each()),
                    key=lambda b: b.left)
    return c, act, gates, strips


# place the columns: NMOS tops on YN, PMOS bottoms on YP, one origin x per column
x = X0
col = {}
for nm, (pw, png_), nw_, gate, pnets, nnets, side in COLS:
    pc, pact, pgates, pstr = device("pmos", pw, png_)
    nc, nact, ngates, nstr = device("nmos", nw_, "1")
    assert len(pstr) == len(pnets) and len(nstr) == len(nnets), nm
    assert abs(pgates[0].left - ngates[0].left) < 1e-6, "PMOS and NMOS gates in one column"
    top.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(db.DVector(x, YP))))
    top.insert(db.DCellInstArray(nc.cell_index(), db.DTrans(db.DVector(x, YN - nact.height()))))
    col[nm] = dict(ptop=YP + pact.height(), nbot=YN - nact.height(), gate=gate, side=side,
                   pstr=[(x + s.left, x + s.right, n) for s, n in zip(pstr, pnets)],
                   nstr=[(x + s.left, x + s.right, n) for s, n in zip(nstr, nnets)],
                   gates=[(x + g.left, x + g.right) for g in pgates])
    x += pact.width() + COL_GAP
X_END = x - COL_GAP

# gates: poly down the channel from PMOS to NMOS, a bar at Y_G out to the pad beyond the
# outer strip on the pad's side, one contact and its Metal1 pad
pad = {}
for nm, c in col.items():
    g0, g1 = c["gates"][0]
    box("poly", g0, YN, g1, YP)
    for h0, h1 in c["gates"][1:]:
        box("poly", h0, Y_G, h1, YP)
    strip = c["pstr"][0] if c["side"] == "L" else c["pstr"][-1]
    xp = (strip[0] + strip[1]) / 2
    box("poly", min(xp - 0.15, g0), Y_G - 0.15, max(xp + 0.15, c["gates"][-1][1]), Y_G + 0.15)
    box("cont", xp - 0.08, Y_G - 0.08, xp + 0.08, Y_G + 0.08)
    box("m1", xp - 0.13, Y_G - 0.13, xp + 0.13, Y_G + 0.13)
    pad[nm] = xp

# rails: substrate tie under VSS at the bottom, n-well tie under VDD at the top
PTOP = max(c["ptop"] for c in col.values())
Y_VDD = (PTOP + 0.6, PTOP + 1.1)
XL, XR = X0 - 0.6, X_END + 0.6
for (y0, y1), well in ((Y_VSS, False), (Y_VDD, True)):
    box("act", XL, y0, XR, y1)
    if not well:
        box("psd", XL - 0.1, y0 - 0.1, XR + 0.1, y1 + 0.1)
    cont_row(XL + 0.12, XR - 0.12, y0 + 0.17, y1 - 0.17)
    box("m1", XL - 0.1, y0 - 0.1, XR + 0.1, y1 + 0.1)
box("nw", XL - 0.4, YP - 0.6, XR + 0.4, Y_VDD[1] + 0.4)
box("psd", X0 - 0.3, YP - 0.3, X_END + 0.3, PTOP + 0.3)
label("VSS", "m1", (XL + XR) / 2, sum(Y_VSS) / 2)
label("VDD", "m1", (XL + XR) / 2, sum(Y_VDD) / 2)

# sources out to the rails
for c in col.values():
    for s0, s1, n in c["pstr"]:
        if n == "VDD":
            box("m1", s0, c["ptop"] - 0.1, s1, Y_VDD[0])
    for s0, s1, n in c["nstr"]:
        if n == "VSS":
            box("m1", s0, Y_VSS[1], s1, c["nbot"] + 0.1)


def strip(nm, row, net):
    s = [(a, b) for a, b, n in col[nm][row] if n == net]
    assert len(s) == 1, (nm, row, net)
    return s[0]


def riser(s, y0, y1):
    box("m1", s[0], y0, s[1], y1)
    return (s[0] + s[1]) / 2


def bridge(a, b, y0, y1, net):
    # strip to strip across the gap between two columns' actives
    box("m1", a[0], y0, b[1], y1)
    name(net, "m1", (a[1] + b[0]) / 2, (y0 + y1) / 2)


# inverter columns: drain strips joined straight down the channel
outs = {}
for nm, net in (("C2", "CLK"), ("C1", "CK1"), ("RB", "RSTB"), ("RA", "RSTA"), ("D1", "DK1")):
    outs[nm] = riser(strip(nm, "pstr", net), YN - 0.1, YP + 0.1)

# the NOR halves: series PMOS joined by NQ and NQB, parallel NMOS drains bridged
bridge(strip("Q1", "pstr", "NQ"), strip("Q2", "pstr", "NQ"), YP + 0.3, YP + 0.8, "NQ")
bridge(strip("B2", "pstr", "NQB"), strip("B1", "pstr", "NQB"), YP + 0.3, YP + 0.8, "NQB")
bridge(strip("Q1", "nstr", "Q"), strip("Q2", "nstr", "Q"), YN - 0.4, YN - 0.1, "Q")
bridge(strip("B2", "nstr", "QB"), strip("B1", "nstr", "QB"), YN - 0.4, YN - 0.1, "QB")

# Q: Q1's NMOS drain up, Q2's PMOS drain down, to the track below the gate contacts
q_taps = [riser(strip("Q1", "nstr", "Q"), YN - 0.1, Y_Q), riser(strip("Q2", "pstr", "Q"), Y_Q, YP + 0.1)]
# QB: B2's PMOS drain down, B1's NMOS drain up, to the track above them
qb_taps = [riser(strip("B2", "pstr", "QB"), Y_QB, YP + 0.1), riser(strip("B1", "nstr", "QB"), YN - 0.1, Y_QB)]
# gate pads of Q's and QB's loads down or up to their track
for nm, c in col.items():
    if c["gate"] == "Q":
        box("m1", pad[nm] - 0.13, Y_Q, pad[nm] + 0.13, Y_G)
        q_taps.append(pad[nm])
    elif c["gate"] == "QB":
        box("m1", pad[nm] - 0.13, Y_G, pad[nm] + 0.13, Y_QB)
        qb_taps.append(pad[nm])
for net, y, taps in (("Q", Y_Q, q_taps), ("QB", Y_QB, qb_taps)):
    for t in taps:
        via1(t, y)
    box("m2", min(taps) - 0.145, y - TRK_W / 2, max(taps) + 0.145, y + TRK_W / 2)
    name(net, "m2", (min(taps) + max(taps)) / 2, y)
# CK1: C1's output over to C2's gate pad, on Metal2 at the contacts' height
via1(outs["C1"], Y_G)
via1(pad["C2"], Y_G)
box("m1", pad["C2"] - 0.13, Y_G - 0.35, pad["C2"] + 0.13, Y_G)       # Metal1 area
box("m2", pad["C2"], Y_G - TRK_W / 2, outs["C1"], Y_G + TRK_W / 2)

# inputs on their gate pads (Metal1 carried on down for its area), outputs on their risers
for nm, net in (("Q1", "SB"), ("B1", "SA")):
    box("m1", pad[nm] - 0.13, Y_G - 0.45, pad[nm] + 0.13, Y_G)
    label(net, "m1", pad[nm], Y_G - 0.2)
for nm, net in (("C2", "CLK"), ("RB", "RSTB"), ("RA", "RSTA")):
    label(net, "m1", outs[nm], (Y_G + YP) / 2)
name("CK1", "m1", outs["C1"], (Y_QB + YP) / 2)
name("DK1", "m1", outs["D1"], (Y_QB + YP) / 2)

# output
gds = os.path.abspath(globals().get("out", "build/layout/weavosc_latch.gds"))
os.makedirs(os.path.dirname(gds), exist_ok=True)
ly.write(gds)
bb = top.dbbox()
print("weavosc_latch: %.2f x %.2f um -> %s" % (bb.width(), bb.height(), gds))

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
