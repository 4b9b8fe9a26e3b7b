"""Merging the parallel fingers of an extracted cell (weavosc/extracted.py)."""

import pytest

from weavosc.extracted import merge

NETLIST = """* test cell, extracted by Magic
.subckt cell VDD VSS A B
X0 a g VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2u w=0.6u l=5u pre_layout=0
X1 VSS g a VSS sg13_lv_nmos ad=0.4p pd=2.2u as=0.1p ps=1u w=0.6u l=5u pre_layout=0
X2 a g VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.6u l=2u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0 ps=0 w=0.6u l=5u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos ad=0.2p pd=1.8u as=0 ps=0 w=2u l=2u pre_layout=0
X5 VSS VSS VSS rppd l=12.8u w=1u b=0
X6 A B VSS rppd l=12.8u w=1u b=0
C0 a VSS 1.5e-15
.ends cell
"""


def _devices(text):
    return [l.split() for l in text.splitlines() if l.startswith("X")]


def test_parallel_fingers_merge_either_way_round():
    devs = _devices(merge(NETLIST))
    x0 = next(d for d in devs if d[0] == "X0")
    p = dict(f.split("=") for f in x0[6:])
    assert x0[1:6] == ["a", "g", "VSS", "VSS", "sg13_lv_nmos"]
    assert p["w"] == "1.2u" and p["l"] == "5u" and p["ng"] == "2"
    # X1 is drawn the other way round: its source (0.1p) is at a
    assert float(p["ad"]) == pytest.approx(0.3e-12)
    assert float(p["as"]) == pytest.approx(0.7e-12)
    assert float(p["pd"]) == pytest.approx(2.8e-6)
    assert p["pre_layout"] == "0"


def test_other_lengths_stay_apart_and_dummies_go():
    names = [d[0] for d in _devices(merge(NETLIST))]
    assert names == ["X0", "X2", "X6"]


def test_capacitors_and_subckt_lines_stay():
    out = merge(NETLIST)
    assert "C0 a VSS 1.5e-15" in out
    assert ".subckt cell VDD VSS A B" in out and ".ends cell" in out
