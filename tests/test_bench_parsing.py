"""The parsing in the jitter and flow benches, on small inputs written here."""

import json

import numpy as np
import pytest

from weavosc import flowbench, jitterbench
from weavosc.spice import SimulationError

RAW_REAL = """Title: noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tnoise
\t2\tonoise_n.xrt.x5.nr1\tnoise
Values:
 0\t1.0e3
\t2.0e-8
\t1.0e-8
 1\t1.0e4
\t3.0e-8
\t2.0e-8
"""

RAW_COMPLEX = """Title: ac
Flags: complex
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tv(out)\tvoltage
Values:
 0\t1.0e3,0.0
\t0.5,-0.25
"""

CELLS = """* cells
.subckt weavosc_mirror VDD VSS IREF IREFC ICHA ICHB ITH
xmr nr iref vdd vdd sg13_lv_pmos w=3u l=2u
xcr iref irefc nr vdd sg13_lv_pmos w=10u l=0.5u
xma1 na1 iref vdd vdd sg13_lv_pmos w=3u l=2u
xca1 icha irefc na1 vdd sg13_lv_pmos w=10u l=0.5u
xmb1 nb1 iref vdd vdd sg13_lv_pmos w=3u l=2u
xcb1 ichb irefc nb1 vdd sg13_lv_pmos w=10u l=0.5u
xmt1 nt1 iref vdd vdd sg13_lv_pmos w=3u l=2u
xct1 ith irefc nt1 vdd sg13_lv_pmos w=10u l=0.5u
c1 icha vss 1f
.ends
.subckt weavosc_rtrim VDD VSS VTH T0
xr0 s0 vss vss rppd w=1u l=0.545u
xn0 s0 t0 vss vss sg13_lv_nmos w=40u l=0.13u
xrf vth s0 vss rppd w=1u l=25u
.ends
"""


def test_read_raw_real(tmp_path):
    (tmp_path / "n.raw").write_text(RAW_REAL)
    raw = jitterbench.read_raw(tmp_path / "n.raw")
    assert list(raw["frequency"]) == [1e3, 1e4]
    assert list(raw["onoise_n.xrt.x5.nr1"]) == [1e-8, 2e-8]


def test_read_raw_complex(tmp_path):
    (tmp_path / "a.raw").write_text(RAW_COMPLEX)
    raw = jitterbench.read_raw(tmp_path / "a.raw")
    assert raw["v(out)"][0] == complex(0.5, -0.25) and raw["frequency"][0] == 1e3


def test_read_raw_refuses_a_short_file(tmp_path):
    (tmp_path / "s.raw").write_text(RAW_REAL.rsplit("\t", 1)[0])
    with pytest.raises(jitterbench.BenchError, match="values for 3 x 2"):
        jitterbench.read_raw(tmp_path / "s.raw")
    (tmp_path / "t.raw").write_text("not a raw file\n")
    with pytest.raises(jitterbench.BenchError, match="not an ASCII raw file"):
        jitterbench.read_raw(tmp_path / "t.raw")


def test_device_spectra_keeps_one_total_per_device():
    raw = {"onoise_spectrum": np.array([9.0]),
           "onoise_n.xrt.x5.nr1": np.array([2.0]),
           "onoise_n.xrt.x5.nr1_thermal": np.array([1.5]),
           "onoise_m.xdut.xm1.m1": np.array([3.0])}
    spectra = jitterbench.device_spectra(raw)
    assert spectra == {"xrt.x5": pytest.approx(np.array([4.0])),
                       "xdut.xm1": pytest.approx(np.array([9.0]))}


def test_mirror_legs_follow_each_output_through_its_cascode():
    legs = jitterbench.mirror_legs(CELLS)
    assert legs == {"ICHA": {"xca1", "xma1"}, "ICHB": {"xcb1", "xmb1"},
                    "ITH": {"xct1", "xmt1"}}


def test_rppd_instances_and_a_missing_cell():
    assert jitterbench.rppd_instances(CELLS, "weavosc_rtrim") == {"xr0", "xrf"}
    with pytest.raises(jitterbench.BenchError, match="no .subckt weavosc_comp"):
        jitterbench.subckt_lines(CELLS, "weavosc_comp")


def test_solver_check():
    jitterbench.solver_check("Using SPARSE 1.3 as Direct Linear Solver")
    for log in ("Using KLU as Direct Linear Solver", "no solver line"):
        with pytest.raises(SimulationError):
            jitterbench.solver_check(log)


def test_flow_logs_give_their_last_count(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 12.\n"
                   "[INFO DRT-0199]   Number of violations = 0.\n"
                   "[INFO ANT-0002] Found 3 net violations.\n")
    assert flowbench.last(flowbench.DRC, log) == 0
    assert flowbench.last(flowbench.ANTENNA, log) == 3
    (tmp_path / "empty.log").write_text("nothing here\n")
    with pytest.raises(flowbench.ToolError, match="has no line like"):
        flowbench.last(flowbench.DRC, tmp_path / "empty.log")
    with pytest.raises(flowbench.ToolError, match="is missing"):
        flowbench.last(flowbench.DRC, tmp_path / "absent.log")


def test_flow_metrics(tmp_path):
    (tmp_path / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 210,
        "finish__design__core__area": 1500.5, "finish__design__die__area": 2600.0}))
    assert flowbench.metrics(tmp_path) == {"cell_count": 210.0, "core_area_um2": 1500.5,
                                           "die_area_um2": 2600.0}
    (tmp_path / "6_report.json").write_text(json.dumps({"finish__design__die__area": 1}))
    with pytest.raises(flowbench.ToolError, match="has no finish__design__instance"):
        flowbench.metrics(tmp_path)


def test_flow_figure_lines():
    assert flowbench.FIGURE.match("setup_slack_ns = -0.1234").groups() == ("setup_slack_ns", "-0.1234")
    assert flowbench.FIGURE.match("setup_slack_ns = INF") is None
