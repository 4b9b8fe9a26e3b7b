"""The trim bench's guards of design review DR-8 (no simulation)."""

import io

from weavosc.trimbench import Bench, _deck


def _lines(trim_point):
    return _deck("/h/header.spice", "/n/cells.spice", 40, trim_point).splitlines()


def test_trim_runs_carry_the_27c_1v2_override_after_the_header():
    lines = _lines(True)
    assert ".temp 27" in lines and ".param vdd=1.2" in lines, \
        "trim run lost its 27 C / 1.2 V override"
    header = lines.index(".include /h/header.spice")
    assert lines.index(".temp 27") > header and lines.index(".param vdd=1.2") > header
    # the last .param vdd of the deck is the override (the last .param wins)
    vdd_params = [l for l in lines if l.startswith(".param vdd=")]
    assert vdd_params[-1] == ".param vdd=1.2"


def test_measurement_runs_keep_the_rows_point():
    lines = _lines(False)
    assert not any(l.startswith(".temp") for l in lines)
    assert not any(l.startswith(".param vdd=") for l in lines)
    assert ".param code=40" in lines and lines[-1] == ".end"


def test_readback_off_the_asked_point_is_refused():
    bench = Bench(".", "h", "n", io.StringIO())
    bench.readback = [("trim_c40", 27.0, 27.0, 1.2, 1.2),
                      ("trim_c104", 27.0, -20.0, 1.2, 1.2),
                      ("meas_c73", 105.0, 105.0, 1.08, 1.2)]
    assert [r[0] for r in bench.wrong_points()] == ["trim_c104", "meas_c73"]
