"""weavosc/brownout.py on made-up records in the brownout bench's wrdata layout."""

import numpy as np
import pytest

from weavosc import brownout

VDD = 1.2
DT = 0.1e-9
P = 125e-9
T_DIP, T_UP = 0.5e-6, 0.6e-6 + 2e-6


def supply(t, level, t_ret):
    v = np.full_like(t, VDD)
    fall = (t >= T_DIP) & (t < T_DIP + 0.1e-6)
    v[fall] = VDD + (level - VDD) * (t[fall] - T_DIP) / 0.1e-6
    v[(t >= T_DIP + 0.1e-6) & (t < T_UP)] = level
    ret = (t >= T_UP) & (t < T_UP + t_ret)
    v[ret] = level + (VDD - level) * (t[ret] - T_UP) / t_ret
    return v


def dip(level=0.0, t_ret=1e-6, restart=1.0e-6, first_ns=None, stop=4.5 * P,
        rearm=True, t_end=None, periods=None):
    """CLK at P until `stop` (a fall), low through the dip, again from `restart`
    after the supply is back (its first high pulse first_ns long); CLK's high
    level is the supply's; T and DONE low and HOLD high from the dip when
    re-armed, else T and DONE follow the supply and HOLD stays low."""
    t_back = T_UP + t_ret
    t_end = t_end or t_back + restart + 1e-6
    t = np.arange(0, t_end, DT)
    v = supply(t, level, t_ret)
    high = np.zeros_like(t, dtype=bool)
    for k in range(int(stop / P) + 1):
        high |= (t >= k * P) & (t < min(k * P + P / 2, stop))
    t_on = t_back + restart
    widths = periods or [P] * int((t_end - t_on) / P + 1)
    a = t_on
    for k, p in enumerate(widths):
        h = first_ns * 1e-9 if (k == 0 and first_ns) else p / 2
        high |= (t >= a) & (t < a + h)
        a += p
    clk = np.where(high, v, 0.0)
    armed = rearm & (t >= T_DIP)
    tnode = np.where(armed, 0.0, v)
    hold = np.where(armed, v, 0.0)
    cols = []
    for x in (clk, v, np.zeros_like(t), hold, tnode, tnode):
        cols += [t, x]
    return np.column_stack(cols), t_back


def test_a_re_armed_loss_and_its_held_start():
    d, t_back = dip()
    f = brownout.figures(d, T_DIP, T_UP, t_back, v_det=0.9, first_edge=True)
    assert f["rearmed"] == 1.0
    assert f["rearm_deviation"] == pytest.approx(0.0, abs=1e-6)
    assert f["hold_v"] == pytest.approx(1.0)
    assert f["first_edge_us"] == pytest.approx(1.0, abs=1e-3)
    assert f["early_restart"] == 0.0
    assert f["min_pulse_pct"] == pytest.approx(50, abs=0.2)
    assert f["period_ns"] == pytest.approx(125, abs=0.1)


def test_a_dip_not_re_armed_restarts_early_with_a_runt():
    d, t_back = dip(level=0.4, restart=-0.4e-6, first_ns=30, rearm=False)
    f = brownout.figures(d, T_DIP, T_UP, t_back, v_det=0.9, first_edge=True)
    assert f["rearmed"] == 0.0
    assert f["t_v"] == pytest.approx(1.0) and f["done_v"] == pytest.approx(1.0)
    assert f["first_edge_us"] == pytest.approx(-0.4, abs=1e-3)
    assert f["early_restart"] == 1.0
    assert f["min_pulse_pct"] == pytest.approx(24, abs=0.2)


def test_no_edge_while_the_supply_is_below_0_3_v():
    # CLK high at the dip follows the supply down and up: no pulse ends in the dip
    d, t_back = dip(stop=T_DIP + 0.5e-6, restart=1e-6, t_end=T_UP + 0.95e-6)
    d[:, 1] = np.where((d[:, 0] >= T_DIP - 20e-9), d[:, 3], d[:, 1])
    f = brownout.figures(d, T_DIP, T_UP, t_back, v_det=0.9)
    assert f["min_pulse_pct"] is None


def test_a_ride_through_settles_against_the_period_before():
    # one period 2% long from 5.25 us after the supply is back
    periods = [P] * 50
    periods[42] = 1.02 * P
    t_back = T_UP + 1e-6
    d, t_back = dip(level=0.92, restart=0.0, stop=t_back, rearm=False, t_end=t_back + 5.6e-6,
                    periods=periods)
    f = brownout.figures(d, T_DIP, T_UP, t_back, settle=True)
    assert f["settle5_error_pct"] == pytest.approx(2.0, abs=0.1)


def test_a_record_that_ends_before_the_return_fails():
    d, t_back = dip(t_end=T_UP - 0.1e-6)
    with pytest.raises(brownout.BrownoutError, match="before the supply's return"):
        brownout.figures(d, T_DIP, T_UP, t_back, v_det=0.9)


def test_a_return_that_never_reaches_v_det_fails():
    d, t_back = dip(t_end=T_UP + 0.5e-6)
    with pytest.raises(brownout.BrownoutError, match="never passes"):
        brownout.figures(d, T_DIP, T_UP, t_back, v_det=0.9)


def test_a_ride_through_run_too_short_to_settle_fails():
    d, t_back = dip(level=0.92, restart=0.0, stop=T_UP + 1e-6, rearm=False, t_end=T_UP + 1e-6 + 3e-6)
    with pytest.raises(brownout.BrownoutError, match="5 us"):
        brownout.figures(d, T_DIP, T_UP, t_back, settle=True)


def test_a_record_of_the_wrong_shape_fails():
    with pytest.raises(brownout.BrownoutError, match="columns"):
        brownout.columns(np.zeros((100, 14)))
