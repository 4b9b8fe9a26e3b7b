"""The trim bench's guards of design review DR-8, and its use of the trim procedure (no simulation)."""

import io

import pytest

from weavosc import count, trimbench
from weavosc.spice import SimulationError
from weavosc.trim import Refusal
from weavosc.trimbench import Bench, _deck, counter_reading, trim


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


class _LineBench:
    """Stands in for the simulations: t_half = t0 + slope * code, in ns."""

    def __init__(self, t0, slope):
        self.t0, self.slope, self.codes, self.log = t0, slope, [], io.StringIO()
        self.f_min = {}

    def run(self, code, trim_point, temp_c, vdd_v, f_min_hz=None):
        self.codes.append(code)
        self.f_min[code] = f_min_hz
        return 1e9 / (2 * (self.t0 + self.slope * code)), temp_c, vdd_v


def test_counter_reading_floors_and_saturates():
    assert counter_reading(76, 8.0e6) == "76,32768,4096,1e+06,0,0"
    assert counter_reading(76, 8.0e6 - 1.0) == "76,32767,4096,1e+06,0,0"
    assert counter_reading(0, 16.0e6 - 245.0) == "0,65534,4096,1e+06,0,0"
    assert counter_reading(0, 16.0e6) == "0,65535,4096,1e+06,1,0"


def test_trim_counts_the_line_codes_and_three_verify_codes_once(tmp_path):
    bench = _LineBench(80.0, -0.23)  # 8 MHz at code 76.09
    decision, f_code, runs = trim(bench, tmp_path / "trim_counts.csv")
    assert bench.codes == [40, 104, 75, 76, 77] and runs == 5
    assert decision.code == 76 and f_code == pytest.approx(1e9 / (2 * (80.0 - 0.23 * 76)))
    lines = (tmp_path / "trim_counts.csv").read_text().splitlines()
    assert lines[1] == "code,count,window,ref_hz,overflow,stalled" and len(lines) == 7


def test_each_count_after_the_first_ends_after_nine_periods_of_its_known_bound(tmp_path):
    bench = _LineBench(80.0, -0.23)
    trim(bench, tmp_path / "trim_counts.csv")
    f = {c: 1e9 / (2 * (80.0 - 0.23 * c)) for c in (40, 104, 75, 76, 77)}
    assert bench.f_min[40] is None
    assert bench.f_min[104] == pytest.approx(f[40])
    for c in (75, 76, 77):
        assert bench.f_min[c] == pytest.approx(count.F_MARGIN * f[c])


def test_a_count_that_ends_too_early_runs_again_to_the_full_length(tmp_path, monkeypatch):
    decks = []

    def fake_run_deck(text, workdir, name):
        decks.append(text)
        if len(decks) == 1:
            raise SimulationError("measure t_r9 failed")
        return {"freq_mhz": 7.9, "temp_c": 27.0, "vdd_v": 1.2, "code": 76.0}

    monkeypatch.setattr(trimbench, "run_deck", fake_run_deck)
    bench = Bench(tmp_path, "h", "n", io.StringIO())
    assert bench.run(76, True, 27.0, 1.2, f_min_hz=8e6)[0] == pytest.approx(7.9e6)
    stops = [[l for l in d.splitlines() if l.startswith(".param tstop=")] for d in decks]
    assert stops == [[".param tstop=1.287e-06"], [f".param tstop={count.TSTOP_S:.4g}"]]  # 0.6 us + 5.5 / 8 MHz
    assert "run again to the full length" in bench.log.getvalue()


def test_trim_reuses_a_line_code_count(tmp_path):
    bench = _LineBench(87.5, -0.24)  # 8 MHz at code 104.17
    decision, _, runs = trim(bench, tmp_path / "trim_counts.csv")
    assert bench.codes == [40, 104, 103, 105] and runs == 4 and decision.code == 104


def test_a_die_out_of_reach_is_refused(tmp_path):
    with pytest.raises(Refusal, match="out of this die's reach"):
        trim(_LineBench(100.0, -0.2), tmp_path / "trim_counts.csv")
