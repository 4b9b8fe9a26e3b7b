# weavosc_en layout: power-down control, stop latch, HOLD and PD gates, timer and its MIM
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/weavosc_en.py -rd out=build/layout/weavosc_en.gds [-rd png=FILE]
# two row pairs left, the timer's MIM right (over nothing but its own plates).
# bottom to top: VSS rail; pair A (latch, NAND CLRB, gate caps): NMOS row, gate channel GA,
# PMOS row; VDD rail in the one n-well; pair B (NOR PD, OAI HOLD, inverters, timer): PMOS
# row, gate channel GB, NMOS row; VSS rail. A p+ column at the left edge joins the rails.
# each chain is PCells overlapped on a shared strip (a series or parallel stack); a row's
# strips leave away from its gate channel (rails straight, outputs to one level of Metal2),
# its gates as poly into the channel to a Metal2 level of their net. Metal3 trunks join a
# net's levels; Metal4 takes T to the MIM's TopMetal1 tab. CLK and CKB cross over in the
# clocked stages: their NMOS gates meet low levels of GA, their PMOS gates high ones.

import os
import klayout.db as db

CELL = "weavosc_en"
ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(CELL)
L = {k: ly.layer(*v) for k, v in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nw": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m1txt": (8, 25), "m2pin": (10, 2), "m2txt": (10, 25),
    "m3pin": (30, 2), "m3txt": (30, 25), "m4txt": (50, 25)}.items()}


def grid(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = grid(x0), grid(y0), grid(x1), grid(y1)
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def sq(layer, x, y, s):
    box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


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


def label(net, layer, x, y, w=0.2):
    # a port: pin shape and text on the metal
    sq(layer + "pin", x, y, w)
    for lay in (layer + "pin", layer + "txt"):
        top.shapes(L[lay]).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))


def name(net, layer, x, y):
    # an inner net's name, text only: benches probe T, S, M and DONE
    top.shapes(L[layer + "txt"]).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))


def via(n, x, y):
    # via n between metal n and n+1: 0.19 cut, pads of 0.29
    sq("v%d" % n, x, y, 0.19)
    sq("m%d" % n, x, y, 0.29)
    sq("m%d" % (n + 1), x, y, 0.29)


_pc = {}


def pcell(kind, w, l):
    key = (kind, w, l)
    if key not in _pc:
        c = ly.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"})
        act = db.Region(c.begin_shapes_rec(L["act"])).bbox().to_dtype(ly.dbu)
        poly = db.Region(c.begin_shapes_rec(L["poly"])).bbox().to_dtype(ly.dbu)
        m1 = sorted((p.bbox().to_dtype(ly.dbu) for p in db.Region(c.begin_shapes_rec(L["m1"])).merged().each()),
                    key=lambda b: b.left)
        _pc[key] = (c, act, poly, m1)
    return _pc[key]


# vertical plan; levels are Metal2 tracks at TP pitch, 0.29 wide (via pads' width)
TP = 0.5
Y_VSS_B = (0.2, 1.0)                        # bottom VSS rail, Metal1
Y_NA = 3.3                                  # NMOS A tops: the 2u gate caps reach down to 1.3
Y_C0 = Y_NA - 0.3 - 0.45                    # NMOS A strip level
GA = [Y_NA + 0.35 + TP * k for k in range(8)]
Y_PA = GA[-1] + 0.35                        # PMOS A bottoms
Y_C1 = Y_PA + 0.45 + 0.45                   # PMOS A strip level
Y_VDD = (Y_C1 + 0.45, Y_C1 + 1.15)          # VDD rail, Metal1
Y_C2 = [Y_VDD[1] + 0.35, Y_VDD[1] + 0.85]   # PMOS B strip levels: PDB to the edge, the rest
Y_PB = Y_C2[1] + 0.45 + 1.0                 # PMOS B tops: the 1u detector PMOS is the tallest
GB = [Y_PB + 0.35 + TP * k for k in range(6)]
Y_NB = GB[-1] + 0.35                        # NMOS B bottoms
Y_C3 = Y_NB + 0.6 + 0.45                    # NMOS B strip level
Y_VSS_T = (Y_C3 + 0.45, Y_C3 + 1.25)        # top VSS rail, Metal1
H = Y_VSS_T[1] + 0.2

# rows: channel-side active edge, gates up (True) or down; the strips leave the other way
ROWS = {
    "NA": dict(kind="nmos", edge=Y_NA, up=True, rail="VSS", rail_y=Y_VSS_B[1], pair="A"),
    "PA": dict(kind="pmos", edge=Y_PA, up=False, rail="VDD", rail_y=Y_VDD[0], pair="A"),
    "PB": dict(kind="pmos", edge=Y_PB, up=True, rail="VDD", rail_y=Y_VDD[1], pair="B"),
    "NB": dict(kind="nmos", edge=Y_NB, up=False, rail="VSS", rail_y=Y_VSS_T[0], pair="B"),
}
STRIP_Y = {"NA": {None: Y_C0}, "PA": {None: Y_C1}, "PB": {None: Y_C2[1], "PDB": Y_C2[0]},
           "NB": {None: Y_C3}}
# gate levels by net; CLK_n/CKB_n: NMOS gates of the clocked stages (low), CLK_p/CKB_p: PMOS (high)
GATE_Y = {
    "A": {"CLK_n": GA[0], "CLK": GA[0], "CKB_n": GA[1], "M": GA[2], "S": GA[2], "EN": GA[3],
          "DONE": GA[3], "F1B": GA[3], "MB": GA[4], "CLRB": GA[5], "CKB_p": GA[6], "CLK_p": GA[7]},
    "B": {"HOLDB": GB[0], "VBP": GB[0], "T": GB[0], "HOLD": GB[1], "EN": GB[1], "DONE": GB[2],
          "PD": GB[3], "F1B": GB[4], "TB": GB[5], "CLK": GB[5]},
}
INTERNAL = {"NM1", "NM3", "NS1", "NS3", "NF1", "NC1", "PM1", "PM3", "PS1", "PS3", "PP1", "PH2"}

# stages: chains (row, dx, w, [(gate, l)], strips left to right), a stage's rows from one x;
# each chain is PCells overlapped on shared strips. Devices of spice/weavosc_en.spice beside.
N, P = 0.3, 0.45                # logic NMOS and PMOS widths
STAGES = [[
    ("K", [("NA", 0, N, [("CLK", .13)], ["VSS", "CKB"]),                                  # XNK
           ("PA", 0, P, [("CLK", .13)], ["VDD", "CKB"])]),                                # XPK
    ("master", [("NA", 0, N, [("EN", .13), ("CKB", .13), ("CLK", .13), ("MB", .13), ("M", .13)],
                 ["VSS", "NM1", "M", "NM3", "VSS", "MB"]),            # XNM1 XNM2 XNM4 XNM3 XNMI
                ("PA", 0, P, [("EN", .13), ("CLK", .13), ("CKB", .13), ("MB", .13), ("M", .13)],
                 ["VDD", "PM1", "M", "PM3", "VDD", "MB"])]),          # XPM1 XPM2 XPM4 XPM3 XPMI
    ("clrb", [("NA", 0, N, [("EN", .13), ("DONE", .13)], ["CLRB", "NC1", "VSS"]),         # XNC1 XNC2
              ("PA", 0, P, [("EN", .13), ("DONE", .13)], ["VDD", "CLRB", "VDD"])]),       # XPC1 XPC2
    ("caps", [("NA", 0, 2.0, [("M", 2.0), ("S", 2.0)], ["VSS", "VSS", "VSS"])]),          # XCM XCS
    ("slave", [("NA", 0, N, [("MB", .13), ("CLK", .13), ("CKB", .13), ("F1B", .13), ("CLRB", .13),
                             ("S", .13)],
                ["VSS", "NS1", "S", "NS3", "VSS", "NF1", "F1B"]),     # XNS1 XNS2 XNS4 XNS3 XNF2 XNF1
               ("PA", 0, P, [("MB", .13), ("CKB", .13), ("CLK", .13), ("F1B", .13), ("CLRB", .13),
                             ("S", .13)],
                ["VDD", "PS1", "S", "PS3", "VDD", "F1B", "VDD"])]),   # XPS1 XPS2 XPS4 XPS3 XPF2 XPF1
], [
    ("nor", [("PB", 0, .9, [("HOLDB", .13), ("EN", .13), ("PD", .13)], ["PD", "PP1", "VDD", "PDB"]),
             # XPP2 XPP1 XPPI
             ("NB", 0, N, [("HOLDB", .13), ("EN", .13)], ["VSS", "PD", "VSS"]),           # XNP2 XNP1
             ("NB", 1.62, .6, [("PD", .13)], ["VSS", "PDB"])]),                            # XNPI
    ("oai", [("PB", 0, .9, [("DONE", .13), ("F1B", .13), ("CLK", .13)], ["HOLD", "VDD", "PH2", "HOLD"]),
             # XPH1 XPH2 XPH3
             ("NB", 0, .6, [("DONE", .13), ("F1B", .13), ("CLK", .13)], ["HOLD", "NH1", "VSS", "NH1"])]),
             # XNH1 XNH2 XNH3
    ("inv", [("PB", 0, P, [("HOLD", .13), ("TB", .13)], ["HOLDB", "VDD", "DONE"]),        # XPHI XPDN
             ("NB", 0, N, [("HOLD", .13), ("TB", .13)], ["HOLDB", "VSS", "DONE"])]),      # XNHI XNDN
    ("timer", [("PB", 0, .6, [("VBP", 4.0)], ["VDD", "T"]),                               # XPT
               ("PB", 5.28, .15, [("TB", .5)], ["T", "VDD"]),                             # XPKT
               ("PB", 7.12, 1.0, [("T", .13)], ["VDD", "TB"]),                            # XPD
               ("NB", 4.38, N, [("PD", .13)], ["T", "VSS"]),                              # XNT
               ("NB", 6.655, .15, [("T", 1.0)], ["TB", "VSS"])]),                         # XND, gate on XPD's
]]
RISER_DX = {"VBP": 3.9}         # where XPT's 4u gate meets its level; other gates at their centre
GAP = 0.6                       # active to active between stages
X0 = 1.8                        # first active from the cell's left edge

STRIPS, GATES, ACTS = [], [], {r: [] for r in ROWS}


def place_chain(row, x, w, gates, strips):
    # each PCell's right strip is the next one's left strip
    r = ROWS[row]
    assert len(strips) == len(gates) + 1
    for i, (g, l) in enumerate(gates):
        c, act, poly, m1 = pcell(r["kind"], w, l)
        y = r["edge"] - act.height() if r["up"] else r["edge"]
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(grid(x), grid(y)))))
        ACTS[row].append(db.DBox(x, y, x + act.width(), y + act.height()))
        GATES.append(dict(row=row, net=g, x=x + RISER_DX.get(g, poly.center().x),
                          start=y + (poly.top if r["up"] else poly.bottom)))
        for k, s in ((0, m1[0]), (1, m1[-1])):
            if k == 1 or i == 0:
                STRIPS.append(dict(row=row, net=strips[i + k], x=x + s.center().x,
                                   end=y + (s.bottom if r["up"] else s.top)))
        x += act.width() - 0.30
    return x + 0.30


X_ST = {}
for stages in STAGES:
    x = X0
    for nm, chains in stages:
        X_ST[nm] = x
        x = max(place_chain(row, x + dx, w, gates, strips) for row, dx, w, gates, strips in chains) + GAP
X_LOGIC = max(a.right for acts in ACTS.values() for a in acts) + 0.6

# trunks (Metal3): one x per net, on an output strip where there is one
XS = X_ST
TRUNK = {
    "CKB": XS["K"] + 0.66, "M": XS["master"] + 1.17, "MB": XS["master"] + 2.70,
    "CLRB": XS["clrb"] + 0.66, "S": XS["slave"] + 1.17, "F1B": XS["slave"] + 2.70,
    "PD": XS["nor"] + 0.15, "PDB": XS["nor"] + 2.28, "HOLD": XS["oai"] + 0.15,
    "HOLDB": XS["inv"] + 0.15, "DONE": XS["inv"] + 1.17, "T": XS["timer"] + 4.53,
    "TB": XS["timer"] + 6.805, "CLK": 1.3, "EN": 3.0, "VBP": XS["timer"] + 3.3,
}
# levels (Metal2): (y, net) -> x of its via1s; via2s where a trunk crosses its own net's level
LEVELS, VIA1 = {}, []


def at_level(net, x, y, v1=True):
    LEVELS.setdefault((round(y, 3), net), []).append(x)
    if v1:
        VIA1.append((x, y))


# strips: rails straight, inner nodes of a stack left alone, the rest to the row's strip level
for s in STRIPS:
    r = ROWS[s["row"]]
    if s["net"] in INTERNAL:
        # a stack's inner strip: Metal1 stretched away from the gates, for its area (M1.d)
        box("m1", s["x"] - 0.08, s["end"], s["x"] + 0.08, s["end"] + (-0.3 if r["up"] else 0.3))
        continue
    if s["net"] == r["rail"]:
        box("m1", s["x"] - 0.08, s["end"], s["x"] + 0.08, r["rail_y"] + (-0.05 if r["up"] else 0.05))
        continue
    y = STRIP_Y[s["row"]].get(s["net"], STRIP_Y[s["row"]][None])
    box("m1", s["x"] - 0.08, s["end"], s["x"] + 0.08, y)
    at_level(s["net"], s["x"], y)

# gates: poly from the gate's end to its level, contact, Metal1 pad, via1
RISERS = []
for g in GATES:
    pair = ROWS[g["row"]]["pair"]
    key = g["net"]
    if pair == "A" and key in ("CLK", "CKB") and g["x"] > XS["master"]:
        key += "_n" if g["row"] == "NA" else "_p"
    y = GATE_Y[pair][key]
    box("poly", g["x"] - 0.065, g["start"], g["x"] + 0.065, y)
    if abs(y - g["start"]) < 0.5:
        box("poly", g["x"] - 0.15, g["start"], g["x"] + 0.15, y)    # no notch under the pad (Gat.b)
    sq("poly", g["x"], y, 0.30)
    sq("cont", g["x"], y, 0.16)
    sq("m1", g["x"], y, 0.31)
    at_level(g["net"], g["x"], y)
    RISERS.append((g["row"], g["x"], y, g["net"]))
# two risers in one column from the two rows of a pair: the lower row's level must lie lower
for ra, xa, ya, na in RISERS:
    for rb, xb, yb, nb in RISERS:
        if ra in ("NA", "PB") and ROWS[rb]["pair"] == ROWS[ra]["pair"] and rb != ra \
                and abs(xa - xb) < 0.5 and na != nb:
            assert yb - ya > 0.45, ("risers meet", na, xa, nb, xb)

# ports and the MIM's tab beyond the levels
X_ISL = X_LOGIC + 0.9           # Metal5 island under the TopMetal1 tab
Y_ISL = GB[0]
PORT_LEVEL = {"PD": GB[3], "PDB": Y_C2[0]}      # these levels run on to the left edge
TRUNK_ENDS = {"CLK": [0.0], "HOLD": [0.0], "VBP": [0.0], "EN": [H], "T": [Y_ISL]}
for net, y in PORT_LEVEL.items():
    at_level(net, 0.0, y, v1=False)

VIA2, TRUNK_Y = [], {n: list(v) for n, v in TRUNK_ENDS.items()}
for (y, net), xs in LEVELS.items():
    if net in TRUNK:
        xs.append(TRUNK[net])
        VIA2.append((TRUNK[net], y))
        TRUNK_Y.setdefault(net, []).append(y)

# draw levels: 0.29 high, at least 0.5 long (Metal2 area); a lone via's pad grows away from
# its nearest neighbour on the level
SPANS = {}
for (y, net), xs in LEVELS.items():
    x0, x1 = min(xs) - 0.145, max(xs) + 0.145
    SPANS[(y, net)] = [x0, x1]
for (y, net), sp in SPANS.items():
    if sp[1] - sp[0] < 0.5:
        others = [s for (yy, nn), s in SPANS.items() if yy == y and nn != net]
        left = min((sp[0] - s[1] for s in others if s[1] <= sp[0]), default=99)
        right = min((s[0] - sp[1] for s in others if s[0] >= sp[1]), default=99)
        if right >= left:
            sp[1] = sp[0] + 0.5
        else:
            sp[0] = sp[1] - 0.5
for (y, net), (x0, x1) in SPANS.items():
    box("m2", max(x0, 0.0), y - 0.145, x1, y + 0.145)
# level spacing check (Metal2 0.21)
for (y, net), (x0, x1) in SPANS.items():
    for (yy, nn), (u0, u1) in SPANS.items():
        if yy == y and nn != net:
            assert x1 + 0.21 <= u0 + 1e-6 or u1 + 0.21 <= x0 + 1e-6, ("level clash", y, net, nn)
for x, y in VIA1:
    via(1, x, y)
for x, y in VIA2:
    via(2, x, y)
for net, x in TRUNK.items():
    ys = TRUNK_Y[net]
    box("m3", x - 0.1, max(min(ys) - 0.145, 0.0), x + 0.1, min(max(ys) + 0.145, H))
# trunk spacing check: 0.5 apart where their runs overlap
for a, xa in TRUNK.items():
    for b, xb in TRUNK.items():
        if a < b and abs(xa - xb) < 0.5:
            assert max(TRUNK_Y[a]) + 0.5 < min(TRUNK_Y[b]) or max(TRUNK_Y[b]) + 0.5 < min(TRUNK_Y[a]), \
                ("trunks meet", a, b)

# wells, implants, rails and ties
XW = X_LOGIC                                   # right end of the n-well and the VDD rail
box("nw", X0 - 0.6, Y_PA - 0.45, XW, Y_PB + 0.45)
for acts in (ACTS["PA"], ACTS["PB"]):
    box("psd", min(a.left for a in acts) - 0.2, min(a.bottom for a in acts) - 0.3,
        max(a.right for a in acts) + 0.2, max(a.top for a in acts) + 0.3)
# VDD: n+ tie under the rail in the n-well
box("act", X0 - 0.3, Y_VDD[0] + 0.1, XW - 0.3, Y_VDD[1] - 0.1)
cont_row(X0 - 0.15, XW - 0.45, Y_VDD[0] + 0.27, Y_VDD[1] - 0.27)
box("m1", X0 - 0.4, Y_VDD[0], XW - 0.2, Y_VDD[1])
label("VDD", "m1", X0 + 0.3, sum(Y_VDD) / 2)
# VSS: p+ ties under both rails across the whole cell, joined by a p+ column at the left edge
X_MIM = X_ISL + 0.75 + 1.0 + 0.6               # MIM's lower left: island, gap, Metal5 enclosure
CAP = 10.7                                     # XCT cap_cmim w=10.7u l=10.7u
W = X_MIM + CAP + 0.6 + 0.6
for y0, y1 in (Y_VSS_B, Y_VSS_T):
    box("act", 0.15, y0 + 0.1, W - 0.15, y1 - 0.1)
    box("psd", 0.05, y0, W - 0.05, y1)
    cont_row(0.3, W - 0.3, y0 + 0.27, y1 - 0.27)
    box("m1", 0.0, y0, W, y1)
box("act", 0.15, Y_VSS_B[1] - 0.1, 0.65, Y_VSS_T[0] + 0.1)
box("psd", 0.05, Y_VSS_B[1], 0.75, Y_VSS_T[0])
cont_row(0.32, 0.48, Y_VSS_B[1] + 0.2, Y_VSS_T[0] - 0.2)
box("m1", 0.0, Y_VSS_B[1], 0.7, Y_VSS_T[0])
label("VSS", "m1", X0 + 0.3, sum(Y_VSS_B) / 2)

# timer cap: MIM right of the logic, between the rails; Metal5 plate to the bottom rail
Y_MIM = Y_VSS_B[1] + 1.6
c = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % CAP, "l": "%gu" % CAP})
top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(grid(X_MIM), grid(Y_MIM)))))
box("m5", X_MIM + 0.5, Y_VSS_B[0] + 0.1, X_MIM + CAP - 0.5, Y_MIM - 0.6)
for i in range(8):
    xs = X_MIM + 1.0 + i * (CAP - 2.0) / 7
    ys = sum(Y_VSS_B) / 2
    for n in (1, 2, 3, 4):
        via(n, xs, ys)
    for m in ("m2", "m3", "m4"):
        sq(m, xs, ys, 0.4)
# top plate: TopMetal1 tab left to a Metal5 island, down to Metal4, along to T's trunk
sq("m5", X_ISL, Y_ISL, 1.5)
sq("tv1", X_ISL, Y_ISL, 0.42)
box("tm1", X_ISL - 1.0, Y_ISL - 1.0, X_MIM + 1.2, Y_ISL + 1.0)
via(4, X_ISL, Y_ISL)
sq("m4", X_ISL, Y_ISL, 0.4)
via(3, TRUNK["T"], Y_ISL)
box("m4", TRUNK["T"] - 0.145, Y_ISL - 0.15, X_ISL, Y_ISL + 0.15)

# port labels: PD, PDB at the left edge (Metal2), EN at the top, CLK, VBP, HOLD at the bottom
# (Metal3); probed inner nets named on their levels
for net, y in PORT_LEVEL.items():
    label(net, "m2", 0.15, y)
for net, ends in TRUNK_ENDS.items():
    if net != "T":
        label(net, "m3", TRUNK[net], 0.15 if ends[0] == 0.0 else H - 0.15)
name("M", "m2", (TRUNK["M"] + XS["caps"]) / 2, GATE_Y["A"]["M"])
name("S", "m2", TRUNK["S"], GATE_Y["A"]["S"])
name("DONE", "m2", TRUNK["DONE"], GATE_Y["B"]["DONE"])
name("T", "m2", TRUNK["T"], GATE_Y["B"]["T"])

# output
gds = os.path.abspath(globals().get("out", "build/layout/%s.gds" % CELL))
os.makedirs(os.path.dirname(gds), exist_ok=True)
ly.write(gds)
bb = top.dbbox()
print("%s: %.2f x %.2f um -> %s" % (CELL, bb.width(), bb.height(), gds))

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
