"""weavosc.enstatic: weavosc_en replaced by its static loads in a cells file written here."""

import pytest

from weavosc import enstatic

CELLS = """* cells
.subckt weavosc_latch VDD VSS SA SB RSTA RSTB CLK
X0 q sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt weavosc_en VDD VSS EN CLK VBP PD PDB HOLD
X1 ckb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 CLK VSS 1f
.ends
.subckt weavosc_comp VDD VSS INP INN OUT VBP HOLD
X2 ob HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def test_only_weavosc_en_is_replaced(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    out = enstatic.static_netlist(cells, tmp_path)
    text = open(out).read()
    assert "X1 ckb" not in text and "C0 CLK" not in text
    assert "rhold HOLD VSS" in text and "cclk  CLK  VSS" in text
    assert "X0 q sb" in text and "X2 ob HOLD" in text
    assert text.count(".subckt weavosc_en ") == 1


@pytest.mark.parametrize("text", [CELLS.replace("weavosc_en", "weavosc_xx"),
                                  CELLS + CELLS[CELLS.index(".subckt weavosc_en"):]])
def test_none_or_two_are_refused(tmp_path, text):
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    with pytest.raises(enstatic.StaticEnError):
        enstatic.static_netlist(cells, tmp_path)
