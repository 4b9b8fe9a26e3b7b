import pytest

from weavosc.deckbench import deck_text, row_params
from weavosc.spice import SimulationError, _scale_max_step


def test_row_parameters_are_the_non_setting_signoff_variables():
    env = {"SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-20", "SIGNOFF_SEED": "3",
           "SIGNOFF_HEADER": "h", "SIGNOFF_CODE": "126", "SIGNOFF_TRAMP": "1e-05",
           "SIGNOFF_RES": "wcs", "HOME": "/tmp"}
    assert row_params(env) == {"code": "126", "tramp": "1e-05"}


def test_row_parameters_come_after_the_deck():
    text = deck_text("count", "/h.spice", "/n.spice", {"code": "1"})
    lines = text.splitlines()
    assert lines[1] == ".include /h.spice" and lines[2] == ".include /n.spice"
    default = next(i for i, l in enumerate(lines) if l.startswith(".param code=64 "))
    assert lines.index(".param code=1") > default
    assert lines[-1] == ".end"


def test_only_the_largest_step_is_scaled():
    deck = "t\n.tran 0.1n 3.6u 0 1n\n.end\n"
    assert _scale_max_step(deck, 1.0) == deck
    assert ".tran 0.1n 3.6u 0 {1n*0.9}\n" in _scale_max_step(deck, 0.9)
    with pytest.raises(SimulationError):
        _scale_max_step("t\n.tran 0.1n 3.6u\n.end\n", 0.9)


def test_a_largest_step_given_as_an_expression_is_scaled_whole():
    deck = "t\n.tran 0.1n {tstop} 0 {tmax}\n.end\n"
    assert ".tran 0.1n {tstop} 0 {(tmax)*0.8}\n" in _scale_max_step(deck, 0.8)
