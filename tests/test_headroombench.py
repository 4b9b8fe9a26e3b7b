"""weavosc.headroombench: signoff's header rewritten to DR-2's worst crossing, or refused."""

import pytest

from weavosc import headroombench as hb

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def header(corner, mos, res, cap, hbt, dio, temp, vdd):
    return f"""* {corner}
.lib {MODELS}/cornerMOSlv.lib mos_{mos}
.lib {MODELS}/cornerMOShv.lib mos_{mos}
.lib {MODELS}/cornerRES.lib res_{res}
.lib {MODELS}/cornerCAP.lib cap_{cap}
.lib {MODELS}/cornerHBT.lib hbt_{hbt}
.lib {MODELS}/cornerDIO.lib dio_{dio}
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=trap reltol=1e-4 abstol=1e-11 vntol=1e-5
.temp {temp}
.param vdd={vdd}
"""


TT = header("tt", "tt", "typ", "typ", "typ", "tt", 27, 1.2)
SLOW = header("slow", "ss", "wcs", "wcs", "wcs", "ss", -20, 1.08)
FAST = header("fast", "ff", "bcs", "bcs", "bcs", "ff", 105, 1.32)


def test_tt_header_becomes_the_crossing():
    lines = hb.crossing_header(TT).splitlines()
    assert lines[0].startswith("*")
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss" in lines
    assert f".lib {MODELS}/cornerMOShv.lib mos_ss" in lines
    assert f".lib {MODELS}/cornerRES.lib res_bcs" in lines
    assert f".lib {MODELS}/cornerCAP.lib cap_bcs" in lines
    assert f".lib {MODELS}/cornerHBT.lib hbt_bcs" in lines
    assert f".lib {MODELS}/cornerDIO.lib dio_ss" in lines
    assert ".temp 105" in lines and ".param vdd=1.08" in lines
    # signoff's options and seed and the other includes pass unchanged
    assert ".option seed=1 method=trap reltol=1e-4 abstol=1e-11 vntol=1e-5" in lines
    assert f".include {MODELS}/sg13g2_bondpad.lib" in lines
    assert not any(l.startswith((".temp 27", ".param vdd=1.2")) or "_tt" in l or "_typ" in l for l in lines)


def test_every_corner_gives_the_same_header():
    assert hb.crossing_header(SLOW) == hb.crossing_header(TT) == hb.crossing_header(FAST)


@pytest.mark.parametrize("bad", [
    TT.replace(".temp 27\n", ""),                                     # no temperature
    TT.replace(".param vdd=1.2\n", ""),                               # no supply
    TT + f".lib {MODELS}/cornerRES.lib res_wcs\n",                    # a library twice
    TT.replace(f".lib {MODELS}/cornerCAP.lib cap_typ\n", ""),         # a library missing
    TT.replace("mos_tt", "mos_tt_mismatch"),                          # a mismatch sample
    TT.replace("res_typ", "res_typ_stat"),                            # a statistical section
    TT + f".lib {MODELS}/sg13g2_moslv_mod.lib mos_tt\n",              # a library it does not know
    TT + ".param vddio=3.3\n",                                        # a line it cannot rewrite
    TT + ".temp 27\n",                                                # a second temperature
    "",                                                               # nothing
])
def test_a_header_it_cannot_rewrite_is_refused(bad):
    with pytest.raises(hb.BenchError):
        hb.crossing_header(bad)


def test_the_bench_fails_on_such_a_header(tmp_path, monkeypatch):
    bad = tmp_path / "header.spice"
    bad.write_text(TT.replace("mos_tt", "mos_tt_mismatch"))
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt weavosc_comp VDD VSS INP INN OUT VBP HOLD RST RSTO TAIL TO\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(bad))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert hb.main() == 1
    assert not (tmp_path / "headroom_bias.sp").exists()


def test_comparator_ports_are_checked_by_name(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt weavosc_comp VDD VSS INP INN OUT VBP HOLD RST RSTO TAIL TO\n.ends\n")
    hb.check_comp_ports(cells)
    cells.write_text(".subckt weavosc_comp VDD VSS INP INN OUT VBP HOLD\n.ends\n")
    with pytest.raises(hb.BenchError):
        hb.check_comp_ports(cells)
    cells.write_text(".subckt weavosc_latch VDD VSS SA SB RSTA RSTB CLK\n.ends\n")
    with pytest.raises(hb.BenchError):
        hb.check_comp_ports(cells)


def test_the_bank_unit_is_read_from_the_mirror():
    unit, casc = hb.bank_device("XMR"), hb.bank_device("XCR")
    assert set(unit) == set(casc) == {"w", "l", "ng"}
    with pytest.raises(hb.BenchError):
        hb.bank_device("XNONE")


def test_a_run_off_the_crossing_is_refused():
    assert hb.read_back("run", {"temp_c": 105.0, "vdd_v": 1.08}) == (105.0, 1.08)
    for figs in ({"temp_c": 27.0, "vdd_v": 1.08}, {"temp_c": 105.0, "vdd_v": 1.2}):
        with pytest.raises(hb.BenchError):
            hb.read_back("run", figs)
