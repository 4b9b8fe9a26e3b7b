"""Layout-rule bench: LU.b and the wide-line spacing rules on a drawn cell (DR-16).

The kit deck flags an N+ active polygon for LU.b only where no part of it
touches the tie region grown by 20 um (not_interacting), so a long N+ strip
with one end near a tie passes. This bench measures every part of every N+
area against that region, and the wide-line spacing rules as the
specification states them.

    python3 -m weavosc.rules [GDS ...]

With no GDS it reads the drawn cells under build/layout/. The top cell is the
file's stem; figures are named after it without the weavosc_ prefix.
"""

import math
import os
import pathlib
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_GDS = [ROOT / "build" / "layout" / f"weavosc_{c}.gds"
               for c in ("ref_core", "mirror", "rtrim", "timing", "comp", "latch", "en")]
DEFAULT_GDS.append(ROOT / "build" / "layout" / "weavosc.gds")  # the macro's top cell

# the kit's layer map with every drawn layer (sg13g2.map holds the metals only)
KIT_LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
ACTIV = "Activ.drawing"        # 1/0
PSD = "pSD.drawing"            # 14/0
NSD_BLOCK = "nSD.block"        # 7/21
NWELL = "NWell.drawing"        # 31/0
PWELL_BLOCK = "PWell.block"    # 46/21
METALS = ["Metal1.drawing", "Metal2.drawing", "Metal3.drawing",   # 8/0 10/0 30/0
          "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing"]  # 50/0 67/0 134/0
LAYERS = [ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK] + METALS

LU_B_UM = 20.0
# grid noise: a merged piece under this area is not counted (an N+ corner
# up to 10 nm past 20 um, a 0.15 um strip end up to 0.7 nm past)
LU_B_FLOOR_UM2 = 1e-4
# the grown tie region's round corners: a 256-gon drawn about the circle,
# at most 1.5 nm beyond 20 um
DISK_SIDES = 256
REACH_STEP_UM = 0.005

# (rule, layer, line wider than um, parallel run above um, min space um)
WIDE_RULES = [("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22)]
for _n in (2, 3, 4, 5):
    WIDE_RULES += [(f"M{_n}.e", f"Metal{_n}.drawing", 0.39, 1.0, 0.24),
                   (f"M{_n}.f", f"Metal{_n}.drawing", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0))


class RuleError(RuntimeError):
    """The check cannot run: no layer map, no GDS, no such cell."""


def kit_lyp():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuleError("PDK_ROOT is not set: no layer map")
    return pathlib.Path(pdk) / KIT_LYP


def layer_map(path=None):
    """{layer name: (gds layer, datatype)} for LAYERS, read from the kit's .lyp."""
    path = pathlib.Path(path) if path else kit_lyp()
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise RuleError(f"layer map {path} can't be read: {e}") from None
    found = {}
    for p in root.iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if name in LAYERS and src:
            ld = src.strip().split("@")[0].split("/")
            try:
                found[name] = (int(ld[0]), int(ld[1]))
            except (IndexError, ValueError):
                raise RuleError(f"layer map {path}: bad source '{src}' for {name}") from None
    missing = [n for n in LAYERS if n not in found]
    if missing:
        raise RuleError(f"layer map {path} lacks {', '.join(missing)}")
    return found


def load(src, cell_name):
    """(layout, top cell) from a klayout.db.Layout or a GDS path."""
    if isinstance(src, db.Layout):
        ly = src
    else:
        path = pathlib.Path(src)
        if not path.is_file():
            raise RuleError(f"no GDS at {path}")
        ly = db.Layout()
        try:
            ly.read(str(path))
        except RuntimeError as e:
            raise RuleError(f"{path} can't be read: {e}") from None
    cell = ly.cell(cell_name)
    if cell is None:
        raise RuleError(f"no cell {cell_name} in the layout")
    return ly, cell


def _region(ly, cell, lmap, name):
    li = ly.find_layer(*lmap[name])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def _disk(r):
    rc = r / math.cos(math.pi / DISK_SIDES)
    return db.Polygon([db.Point(round(rc * math.cos(2 * math.pi * (k + 0.5) / DISK_SIDES)),
                                round(rc * math.sin(2 * math.pi * (k + 0.5) / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def grow(region, d):
    """`region` grown by `d` dbu in every direction (round corners).

    The polygons with a disk on every vertex and a band along every edge,
    that is every point within d of them; region.sized() would reach
    sqrt(2)*d out from a square corner.
    """
    out = region.dup()
    disk = _disk(d)
    for poly in region.each_merged():
        for e in poly.each_edge():
            out.insert(disk.moved(e.p1.x, e.p1.y))
            dx, dy = e.dx(), e.dy()
            n = math.hypot(dx, dy)
            if n == 0:
                continue
            ox, oy = -dy * d / n, dx * d / n
            pts = [(e.p1.x + ox, e.p1.y + oy), (e.p2.x + ox, e.p2.y + oy),
                   (e.p2.x - ox, e.p2.y - oy), (e.p1.x - ox, e.p1.y - oy)]
            out.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in pts]))
    return out.merged()


def _pieces(region, floor_dbu2):
    return [p for p in region.merged().each() if p.area() >= floor_dbu2]


def lu_b(src, cell_name, lmap=None, reach=True):
    """LU.b on the cell: {'violations', 'boxes' (um), 'reach_um'}.

    N+ active is Activ outside pSD and nSD.block; the part outside NWell
    is checked. A tie is P+ active (Activ in pSD) outside NWell and
    PWell.block, as the kit's ptap. reach_um is the largest distance of
    any N+ point from a tie (to REACH_STEP_UM; 0 with no N+, None with
    N+ and no tie).
    """
    lmap = lmap or layer_map()
    ly, cell = load(src, cell_name)
    dbu = ly.dbu
    activ = _region(ly, cell, lmap, ACTIV)
    psd = _region(ly, cell, lmap, PSD)
    nwell = _region(ly, cell, lmap, NWELL)
    nplus = (activ - psd - _region(ly, cell, lmap, NSD_BLOCK) - nwell).merged()
    ties = ((activ & psd) - nwell - _region(ly, cell, lmap, PWELL_BLOCK)).merged()
    floor = LU_B_FLOOR_UM2 / dbu ** 2

    def left(d):
        return _pieces(nplus - grow(ties, d), floor) if not ties.is_empty() else _pieces(nplus, floor)

    bad = left(round(LU_B_UM / dbu))
    res = {"violations": len(bad), "boxes": [p.bbox().to_dtype(dbu) for p in bad],
           "reach_um": None}
    if nplus.is_empty():
        res["reach_um"] = 0.0
    elif reach and not ties.is_empty():
        lo, hi = 0, round(LU_B_UM / dbu)
        if bad:
            lo, hi = hi, max(1, round((nplus + ties).bbox().perimeter() / 2))
        step = max(1, round(REACH_STEP_UM / dbu))
        while hi - lo > step:
            mid = (lo + hi) // 2
            if left(mid):
                lo = mid
            else:
                hi = mid
        res["reach_um"] = round(hi * dbu, 3)
    return res


def _key(ep):
    def edge(e):
        return tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)]))
    return tuple(sorted([edge(ep.first), edge(ep.second)]))


def wide_space(src, cell_name, lmap=None):
    """The wide-line spacing rules: {'violations', 'boxes' (um), 'by_rule'}.

    For each rule the parts wider than the width (an opening by half of it)
    are space-checked against the whole layer with projection metrics and a
    run above the limit. Unshielded: with shielding a wide line's own edges
    hide a second wide line (and a notch) from the check. A pair found from
    both sides, or by two rules of one layer, counts once.
    """
    lmap = lmap or layer_map()
    ly, cell = load(src, cell_name)
    dbu = ly.dbu
    seen, boxes, by_rule = set(), [], {}
    for rule, name, width, run, space in WIDE_RULES:
        metal = _region(ly, cell, lmap, name).merged()
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False,
                                       db.Metrics.Projection, None,
                                       round(run / dbu) + 1, None, False)
        keys = {_key(ep): ep for ep in pairs.each()}
        by_rule[rule] = len(keys)
        for k, ep in keys.items():
            if (name, k) not in seen:
                seen.add((name, k))
                boxes.append((rule, ep.bbox().to_dtype(dbu)))
    return {"violations": len(boxes), "boxes": boxes, "by_rule": by_rule}


def check(src, cell_name, lmap=None):
    """Both checks on one cell; refuses a cell with nothing on the kit's layers."""
    lmap = lmap or layer_map()
    ly, cell = load(src, cell_name)
    if all(_region(ly, cell, lmap, n).is_empty() for n in LAYERS):
        raise RuleError(f"cell {cell_name} has no shapes on the kit's layers")
    return lu_b(ly, cell_name, lmap), wide_space(ly, cell_name, lmap)


def _box(b):
    return f"({b.left:.3f}, {b.bottom:.3f})..({b.right:.3f}, {b.top:.3f}) um"


def main(argv=None):
    paths = [pathlib.Path(a) for a in (sys.argv[1:] if argv is None else argv)] or DEFAULT_GDS
    try:
        lmap = layer_map()
    except RuleError as e:
        print(f"rules: {e}", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        cell = path.stem
        tag = cell.removeprefix("weavosc_")
        try:
            lu, ws = check(path, cell, lmap)
        except RuleError as e:
            print(f"rules: {tag}: {e}", file=sys.stderr)
            status = 1
            continue
        for b in lu["boxes"]:
            print(f"{tag}: LU.b N+ beyond {LU_B_UM:g} um of a tie at {_box(b)}")
        for rule, b in ws["boxes"]:
            print(f"{tag}: {rule} space at {_box(b)}")
        print(f"lu_b_violations_{tag} = {lu['violations']}")
        print(f"wide_space_violations_{tag} = {ws['violations']}")
        if lu["reach_um"] is None:
            print(f"rules: {tag}: N+ and no substrate tie, no reach", file=sys.stderr)
        else:
            print(f"lu_b_reach_um_{tag} = {lu['reach_um']:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
