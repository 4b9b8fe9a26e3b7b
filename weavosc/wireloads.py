"""Wire loads of the drawn top cell, counted once (design review DR-27).

    python3 -m weavosc.wireloads OUT.spice [--top build/extracted/weavosc.spice]
        [--leaves build/extracted] [--spice spice]

Every whole-circuit bench simulates the leaves' own extractions, so the top's
wiring reaches them as loads: for each pair of nets above the leaves, the top's
flat extraction's capacitance between them less the leaves' own (a leaf's
ports mapped to the top's nets through the instances of spice/weavosc.spice and
spice/weavosc_ref.spice). A capacitor between two such nets stays between them;
a net's capacitance to a leaf's inner net (out of reach from outside the leaf)
goes to VSS, as does a coupling between nets of two levels (VGN, inside
weavosc_ref, and a top net). A supply's capacitance to a leaf's inner nets is
that net's own and stays with the leaf. A remainder below -TOL (a leaf holding more than
the whole top) is an error.

OUT defines the simulation's top: the non-leaf subcircuits with their lines
read from spice/ (never retyped) and the loads added; spice/weavosc.spice
itself stays devices only, for LVS. The top's own loads are a subcircuit of
their own, weavosc_loads, on every net of the top in the order the top's
schematic first names them, so that a deck of blocks without the top (the
model's ramp runs) can load its nets as the top does.
"""

import argparse
import os
import re
import sys
from collections import defaultdict

TOP = "weavosc"
SUPPLIES = ("vdd", "vss")
TOL = 0.05e-15      # F: extraction rounding between a leaf alone and in the top
MIN_CAP = 0.01e-15  # F: smaller loads are left out


class WireLoadError(Exception):
    pass


def read_lines(path):
    # spice lines with continuations joined, comments kept out
    out = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(path):
    """{name: (ports, body lines)} of a spice file, and its .include lines."""
    res, cur, incs = {}, None, []
    for line in read_lines(path):
        w = line.split()
        if not w or line.startswith("*"):
            continue
        k = w[0].lower()
        if k == ".include":
            incs.append(w[1].strip("'\""))
        elif k == ".subckt":
            cur = w[1]
            res[cur] = ([p for p in w[2:] if "=" not in p], [])
        elif k == ".ends":
            cur = None
        elif cur is not None:
            res[cur][1].append(line)
    return res, incs


def instance(line):
    """(name, nets, subcircuit) of an X line."""
    w = [t for t in line.split() if "=" not in t]
    return w[0], w[1:-1], w[-1]


def caps(path):
    """{frozenset(a, b) or (a,): F} from a flat extraction's C lines, names lower-case."""
    sub, _ = subckts(path)
    assert len(sub) == 1, "%s: one subcircuit expected" % path
    (name, (ports, body)), = sub.items()
    res = defaultdict(float)
    for line in body:
        w = line.split()
        if not w[0].lower().startswith("c"):
            continue
        a, b = w[1].lower(), w[2].lower()
        if a != b:
            res[frozenset((a, b))] += value(w[3])
    return name, [p.lower() for p in ports], res


def value(tok):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def hierarchy(spice_dir, leaves):
    """Walk the top: the non-leaf subcircuits, the flat name of each net above the
    leaves with its level, and each leaf instance with its port-to-net map."""
    defs = {}
    todo = [os.path.join(spice_dir, TOP + ".spice")]
    files = {}
    while todo:
        f = todo.pop()
        s, incs = subckts(f)
        for n in s:
            files[n] = f
        defs.update(s)
        todo += [os.path.join(os.path.dirname(f), i) for i in incs if not i.startswith("/")]
    upper = {}          # flat net name: subcircuit it lives in
    local = {}          # flat net name: its name there
    placed = []         # (leaf, {port: flat net})

    def walk(cell, prefix, netmap):
        ports, body = defs[cell]
        for line in body:
            if not line.split()[0].lower().startswith("x"):
                continue
            name, nets, sub = instance(line)
            flat = []
            for n in nets:
                key = n.lower()
                if key in netmap:
                    flat.append(netmap[key])
                else:
                    fn = (prefix + key) if prefix else key
                    upper.setdefault(fn, cell)
                    local.setdefault(fn, n)
                    flat.append(fn)
            if sub in leaves:
                lports = leaves[sub]
                if len(lports) != len(flat):
                    raise WireLoadError("%s: %d nets for %s's %d ports" % (name, len(flat), sub, len(lports)))
                placed.append((sub, dict(zip(lports, flat))))
            elif sub in defs:
                walk(sub, (prefix + name.lower() + "_"), dict(zip([p.lower() for p in defs[sub][0]], flat)))
            else:
                raise WireLoadError("%s: no subcircuit or extracted leaf %s" % (name, sub))

    top_ports = [p.lower() for p in defs[TOP][0]]
    for p in defs[TOP][0]:
        upper[p.lower()] = TOP
        local[p.lower()] = p
    walk(TOP, "", {p: p for p in top_ports})
    return defs, files, upper, local, placed


def loads(top_caps, leaf_caps, upper, placed, ground="vss"):
    """{(a, b): F} of the remainders, b == ground for a load to ground."""
    # net-to-net sums over the leaves, with the leaf's inner nets as None
    lsum = defaultdict(float)
    for leaf, pmap in placed:
        for pair, c in leaf_caps[leaf].items():
            a, b = sorted(pair)
            fa, fb = pmap.get(a), pmap.get(b)
            if fa is None and fb is None:
                continue
            if fa == fb:
                continue
            lsum[key(fa, fb)] += c
    tsum = defaultdict(float)
    for pair, c in top_caps.items():
        a, b = sorted(pair)
        fa = a if a in upper else None
        fb = b if b in upper else None
        if fa is None and fb is None:
            continue
        tsum[key(fa, fb)] += c
    out = defaultdict(float)
    bad = []
    for k in set(tsum) | set(lsum):
        if k[1] is None and k[0] in SUPPLIES:
            continue        # a supply to a leaf's inner net: that net's load, the leaf's own
        r = tsum.get(k, 0.0) - lsum.get(k, 0.0)
        if r < -TOL:
            bad.append("%s-%s: top %.3f fF, leaves %.3f fF" % (k[0], k[1] or "(inner)", tsum.get(k, 0) * 1e15,
                                                               lsum.get(k, 0) * 1e15))
            continue
        a, b = k
        if b is None:
            out[key(a, ground)] += max(r, 0.0)
        elif upper[a] != upper[b]:
            for n in (a, b):
                out[key(n, ground)] += max(r, 0.0)
        else:
            out[k] += max(r, 0.0)
    if bad:
        raise WireLoadError("negative wire load (a leaf holds more than the top):\n  " + "\n  ".join(sorted(bad)))
    return {k: v for k, v in out.items() if v >= MIN_CAP and k[0] != k[1]}


def key(a, b):
    # a pair with a known net first; None (a leaf's inner net) last
    if a is None:
        return (b, None)
    if b is None:
        return (a, None)
    return tuple(sorted((a, b)))


def level(k, upper):
    # the subcircuit a load is written in: its deeper net's
    deep = [upper[n] for n in k if upper[n] != TOP]
    return deep[0] if deep else TOP


LOADS = TOP + "_loads"


def top_nets(defs, upper, local):
    """The top's nets in the order its schematic first names them (ports first)."""
    ports, body = defs[TOP]
    order = [p.lower() for p in ports]
    for line in body:
        if line.split()[0].lower().startswith("x"):
            order += [n.lower() for n in instance(line)[1]]
    seen = []
    for n in order:
        if n not in seen and upper.get(n) == TOP:
            seen.append(n)
    return [local[n] for n in seen]


def write(out, defs, files, upper, local, result, sources):
    cells = [c for c in (TOP,) + tuple(sorted(set(upper.values()) - {TOP}))]
    lines = ["* weavosc_wires: the macro's top for simulation, with the drawn top's wiring as loads",
             "* generated by python3 -m weavosc.wireloads from %s; do not edit" % ", ".join(sources),
             "* each load: the top's flat extraction less the leaves' own, in fF (design review DR-27);",
             "* couplings to a leaf's inner nets and between levels go to VSS",
             "* decks .include this file in place of spice/weavosc.spice, which stays devices only for LVS"]
    for c in reversed(cells):
        ports, body = defs[c]
        # the definition's own lines, read from its file
        src = [l for l in read_lines(files[c])]
        start = next(i for i, l in enumerate(src) if l.split()[:2] and l.split()[0].lower() == ".subckt"
                     and l.split()[1] == c)
        end = next(i for i in range(start, len(src)) if src[i].split() and src[i].split()[0].lower() == ".ends")
        mine = sorted((k, v) for k, v in result.items() if level(k, upper) == c)
        caps = []
        for i, ((a, b), v) in enumerate(mine):
            na = "VSS" if a == "vss" else local[a]
            nb = "VSS" if b == "vss" else local[b]
            caps.append("cw%d %s %s %.4gf" % (i, na, nb, v * 1e15))
        lines.append("")
        if c == TOP:
            nets = top_nets(defs, upper, local)
            lines += [".subckt %s %s" % (LOADS, " ".join(nets))] + caps + [".ends " + LOADS, ""]
            lines += src[start:end]
            lines.append("* wire loads")
            lines.append("XLOADS %s %s" % (" ".join(nets), LOADS))
        else:
            lines += src[start:end]
            lines.append("* wire loads")
            lines += caps
        lines.append(src[end])
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


def build(out, top_path, leaf_dir, spice_dir):
    tname, tports, tcaps = caps(top_path)
    if tname != TOP:
        raise WireLoadError("%s holds %s, not %s" % (top_path, tname, TOP))
    leaves, lcaps = {}, {}
    for f in sorted(os.listdir(leaf_dir)):
        if f.endswith(".spice") and f != TOP + ".spice":
            n, p, c = caps(os.path.join(leaf_dir, f))
            leaves[n], lcaps[n] = p, c
    defs, files, upper, local, placed = hierarchy(spice_dir, leaves)
    result = loads(tcaps, lcaps, upper, placed)
    write(out, defs, files, upper, local, result,
          [top_path, os.path.join(leaf_dir, "weavosc_*.spice"), os.path.join(spice_dir, TOP + ".spice")])
    return result, upper


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out")
    ap.add_argument("--top", default="build/extracted/weavosc.spice")
    ap.add_argument("--leaves", default="build/extracted")
    ap.add_argument("--spice", default="spice")
    a = ap.parse_args(argv)
    try:
        result, upper = build(a.out, a.top, a.leaves, a.spice)
    except WireLoadError as e:
        print("wireloads: %s" % e, file=sys.stderr)
        return 1
    per = defaultdict(lambda: [0.0, 0.0])
    for (x, y), v in result.items():
        for n, o in ((x, y), (y, x)):
            per[n][0 if o == "vss" else 1] += v
    for n in sorted(per):
        if n not in ("vss",):
            print("%-10s to VSS %7.2f fF, coupling %7.2f fF" % (n, per[n][0] * 1e15, per[n][1] * 1e15))
    print("wrote", a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
