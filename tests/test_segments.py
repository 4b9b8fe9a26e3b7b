"""weavosc/segments.py: saved node states and joined records, on files written here."""

import numpy as np
import pytest

from weavosc import segments

STATE = """* Intermediate Transient Solution
* Circuit: weavosc enable bench run
* Recorded at simulation time: 2.3456e-07
.ic v(vdd) = 1.2
.ic v(en) = 1.2
.ic v(clk) = 1.19999
.ic v(xdut.ca) = 0.123456
.ic v(xdut.xen.t) = 1.2
.ic v(s2) = 20.0012
"""


def test_a_state_keeps_the_macro_and_clk_and_its_time(tmp_path):
    (tmp_path / "a.ic").write_text(STATE)
    t = segments.save_state(tmp_path / "a.ic", tmp_path / "b.ic")
    assert t == pytest.approx(2.3456e-07)
    assert (tmp_path / "b.ic").read_text().splitlines() == [
        ".ic v(clk) = 1.19999", ".ic v(xdut.ca) = 0.123456", ".ic v(xdut.xen.t) = 1.2"]


@pytest.mark.parametrize("text", ["", STATE.replace("* Recorded at simulation time: 2.3456e-07\n", ""),
                                  "* Recorded at simulation time: 1e-07\n.ic v(vdd) = 1.2\n",
                                  STATE.replace("0.123456", "nan0"), STATE.replace("0.123456", "nan")])
def test_an_incomplete_state_fails(tmp_path, text):
    (tmp_path / "a.ic").write_text(text)
    with pytest.raises(segments.StateError):
        segments.save_state(tmp_path / "a.ic", tmp_path / "b.ic")


def test_a_missing_state_fails(tmp_path):
    with pytest.raises(segments.StateError):
        segments.save_state(tmp_path / "none.ic", tmp_path / "b.ic")


def test_an_unreadable_or_short_waveform_fails(tmp_path):
    (tmp_path / "w.txt").write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    with pytest.raises(segments.StateError):
        segments.load_wave(tmp_path / "w.txt", 4)
    (tmp_path / "w.txt").write_text("0 1 0 2\n")
    with pytest.raises(segments.StateError):
        segments.load_wave(tmp_path / "w.txt", 4)
    (tmp_path / "w.txt").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(segments.StateError):
        segments.load_wave(tmp_path / "w.txt", 6)
    with pytest.raises(segments.StateError):
        segments.load_wave(tmp_path / "none.txt", 4)


def test_runs_join_on_the_case_time():
    a = np.array([[0.0, 1.0, 0.0, 5.0], [1.0, 2.0, 1.0, 6.0], [2.0, 3.0, 2.0, 7.0]])
    b = segments.shift(np.array([[0.0, 3.0, 0.0, 7.0], [1.0, 4.0, 1.0, 8.0]]), 2.0)
    assert b[:, 0].tolist() == [2.0, 3.0] and b[:, 2].tolist() == [2.0, 3.0]
    d = segments.join([a, b])
    assert d[:, 0].tolist() == [0.0, 1.0, 2.0, 3.0]
    assert d[:, 1].tolist() == [1.0, 2.0, 3.0, 4.0]
