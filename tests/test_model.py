"""The real-number model against its own equations (Icarus, no ngspice)."""

import re
import pytest

from weavosc.modelbench import MODEL, FREQ_TB, run_model

PARAM = re.compile(r"parameter real (\w+)\s*=\s*([-0-9.e+]+)")


def defaults(path):
    return {k: float(v) for k, v in PARAM.findall(path.read_text())}


def expected_hz(p, code):
    r_t = p["R_FIX"] + sum(p[f"R_SEG{k}"] for k in range(7) if not (code >> k) & 1)
    v = p["I_TH"] * r_t
    pts = [(p["VTH_LO"], p["C_LO"], p["TD_LO"]), (p["VTH_MID"], p["C_MID"], p["TD_MID"]),
           (p["VTH_HI"], p["C_HI"], p["TD_HI"])]
    if v <= pts[0][0]:
        c, td = pts[0][1:]
    elif v >= pts[2][0]:
        c, td = pts[2][1:]
    else:
        (v0, c0, t0), (v1, c1, t1) = (pts[0], pts[1]) if v <= pts[1][0] else (pts[1], pts[2])
        x = (v - v0) / (v1 - v0)
        c, td = c0 + x * (c1 - c0), t0 + x * (t1 - t0)
    return 0.5 / (c * v / p["I_CH"] + td)


def test_bench_defaults_are_the_models():
    model = defaults(MODEL)
    tb = defaults(FREQ_TB)
    tb.pop("VDD_V")
    model.pop("VDD_ON")
    assert tb == model


def test_model_follows_its_equations(tmp_path):
    p = defaults(MODEL)
    p.pop("VDD_ON")
    # codes 0, 64, 127 (the table's points) and two between them
    codes = [0, 30, 64, 100, 127]
    got = run_model(tmp_path, p, codes, 1.2)
    for c in codes:
        assert got[c] == pytest.approx(expected_hz(p, c), rel=1e-6), c


def test_model_below_table_holds_the_end_point(tmp_path):
    p = defaults(MODEL)
    p.pop("VDD_ON")
    p["R_FIX"] *= 0.8  # V_TH at code 127 now below the table's lowest point
    got = run_model(tmp_path, p, [127], 1.2)
    assert got[127] == pytest.approx(expected_hz(p, 127), rel=1e-6)
