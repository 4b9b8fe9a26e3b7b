import pathlib

import pytest

from weavosc.figures import FigureError, parse_figures, require

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_echo_and_meas_lines():
    figs = parse_figures((CASES / "ngspice_figures.txt").read_text())
    assert figs["freq_mhz"] == pytest.approx(7.71234)
    assert figs["vdd_v"] == pytest.approx(1.2)
    assert require(figs, ["duty_pct", "code"]) == [pytest.approx(50.12), 64.0]
    # a meas line with 'at=' after the value is not a plain figure line
    assert "t_r1" not in figs


def test_failed_measure_is_an_error_not_a_value():
    figs = parse_figures((CASES / "ngspice_failed_meas.txt").read_text())
    with pytest.raises(FigureError, match="freq_mhz"):
        require(figs, ["freq_mhz"])
    with pytest.raises(FigureError, match="idd_ua"):
        require(figs, ["idd_ua"])
