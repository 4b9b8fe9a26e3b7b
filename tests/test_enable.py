"""weavosc/enable.py on made-up waveforms in the enable bench's wrdata layout."""

import numpy as np
import pytest

from weavosc import enable

VDD = 1.2
DT = 0.1e-9


def square(t, t0, period, high_first=True):
    """CLK from t0 on: a square wave starting with a high (or low) half period."""
    phase = ((t - t0) % period) < period / 2
    out = np.where(phase == high_first, VDD, 0.0)
    return np.where(t >= t0, out, 0.0)


def write(path, t, clk, en):
    cols = []
    for v in (clk, en, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)):
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols))
    return path


def stop_wave(t_fall, t_stop, period=125e-9, t_end=1.2e-6):
    """CLK running from 0, EN falling at t_fall, CLK low from t_stop."""
    t = np.arange(0, t_end, DT)
    clk = np.where(t < t_stop, square(t, 0.0, period), 0.0)
    en = np.where(t < t_fall, VDD, 0.0)
    return t, clk, en


def test_a_clean_stop_counts_periods_to_the_last_fall(tmp_path):
    # EN falls at 0.33 us; CLK's fall at 0.5625 us (4.5 periods) is its last
    t, clk, en = stop_wave(0.33e-6, 0.5625e-6 + 1e-10)
    f = enable.figures(write(tmp_path / "w.txt", t, clk, en), VDD)
    assert f["stop_periods"] == pytest.approx((0.5625e-6 - 0.33e-6) / 125e-9, abs=0.01)
    assert f["stop_min_pulse_pct"] == pytest.approx(50, abs=0.2)
    assert f["stop_period_ns"] == pytest.approx(125, abs=0.2)


def test_a_runt_at_the_stop_is_the_shortest_pulse(tmp_path):
    # the last high pulse cut to 20 ns: 16% of the period
    t, clk, en = stop_wave(0.33e-6, 0.5e-6 + 20e-9)
    f = enable.figures(write(tmp_path / "w.txt", t, clk, en), VDD)
    assert f["stop_min_pulse_pct"] == pytest.approx(16, abs=0.2)


def test_a_clock_that_does_not_stop_reads_the_whole_run(tmp_path):
    t, clk, en = stop_wave(0.33e-6, 10e-6)
    f = enable.figures(write(tmp_path / "w.txt", t, clk, en), VDD)
    assert f["stop_periods"] > 6


def test_a_clock_stuck_high_reads_the_whole_run(tmp_path):
    t, clk, en = stop_wave(0.33e-6, 10e-6)
    clk = np.where(t > 0.5e-6, VDD, clk)
    f = enable.figures(write(tmp_path / "w.txt", t, clk, en), VDD)
    assert f["stop_periods"] > 6


def start_wave(t_on, delay, period=125e-9, t_end=9e-6, runt=None):
    t = np.arange(0, t_end, DT)
    t_fall = 0.33e-6
    clk = np.where(t < 0.5e-6, square(t, 0.0, period), 0.0)
    clk = np.where(t >= t_on + delay, square(t, t_on + delay, period), clk)
    if runt:
        clk = np.where((t >= t_on + delay + runt) & (t < t_on + delay + period / 2), 0.0, clk)
    en = np.where((t < t_fall) | (t >= t_on), VDD, 0.0)
    return t, clk, en


def test_a_clean_start(tmp_path):
    t, clk, en = start_wave(1.5e-6, 1.2e-6)
    f = enable.figures(write(tmp_path / "w.txt", t, clk, en), VDD, start=True)
    assert f["first_edge_us"] == pytest.approx(1.2, abs=0.001)
    assert f["start_min_pulse_pct"] == pytest.approx(50, abs=0.2)
    assert f["settle5_error_pct"] < 0.2
    assert f["start_freq_mhz"] == pytest.approx(8.0, abs=0.01)


def test_a_runt_first_pulse_at_the_start(tmp_path):
    t, clk, en = start_wave(1.5e-6, 1.2e-6, runt=25e-9)
    f = enable.figures(write(tmp_path / "w.txt", t, clk, en), VDD, start=True)
    assert f["start_min_pulse_pct"] == pytest.approx(20, abs=0.2)


def test_a_start_too_short_to_judge_from_5_us_fails(tmp_path):
    t, clk, en = start_wave(1.5e-6, 1.2e-6, t_end=4e-6)
    with pytest.raises(enable.EnableError):
        enable.figures(write(tmp_path / "w.txt", t, clk, en), VDD, start=True)


def test_no_en_fall_fails(tmp_path):
    t = np.arange(0, 1e-6, DT)
    with pytest.raises(enable.EnableError, match="never falls"):
        enable.figures(write(tmp_path / "w.txt", t, square(t, 0, 125e-9), np.full_like(t, VDD)), VDD)


# the enable benches' records: CLK, EN, V_TH, PD, HOLD, T, DONE as time and value pairs
P = 125e-9


def record(t, clk, en, hold, tnode, done):
    z = np.zeros_like(t)
    cols = []
    for v in (clk, en, z, z, hold, tnode, done):
        cols += [t, v]
    return np.column_stack(cols)


def clock(t, edges):
    """CLK high between each pair of (rise, fall) in edges."""
    clk = np.zeros_like(t)
    for a, b in edges:
        clk[(t >= a) & (t < b)] = VDD
    return clk


def cancelled(d_ns, rearm=True, runt_ns=None, t_end=None):
    """Four periods, EN low 2 ns before the rise at 4P, back d after the fall at 4.5P;
    HOLD high from that fall; re-armed (T and DONE low) or not (HOLD falls 3 ns after
    the return and CLK rises runt_ns after the fall)."""
    t_back = 4.5 * P + d_ns * 1e-9
    t_end = t_end or t_back + 100e-9
    t = np.arange(0, t_end, DT)
    edges = [(k * P, (k + 0.5) * P) for k in range(5)]
    if runt_ns:
        edges.append((4.5 * P + runt_ns * 1e-9, 4.5 * P + runt_ns * 1e-9 + 0.5 * P))
    clk = clock(t, edges)
    en = np.where((t >= 4 * P - 2e-9) & (t < t_back), 0.0, VDD)
    hold_end = t_end if rearm else t_back + 3e-9
    hold = np.where((t >= 4.5 * P + 1e-9) & (t < hold_end), VDD, 0.0)
    reset = rearm & (t >= 4.5 * P + 2e-9)
    tnode = np.where(reset, 0.0, VDD)
    return record(t, clk, en, hold, tnode, tnode)


def test_a_step_that_re_arms(tmp_path):
    f = enable.return_step(cancelled(1.5), VDD)
    assert f["return_d_ns"] == pytest.approx(1.5, abs=0.02)
    assert f["rearmed"] == 1.0
    assert f["rearm_deviation"] == pytest.approx(0.0, abs=1e-6)
    # the high pulse that the fall after the sampling rise ends
    assert f["step_min_pulse_pct"] == pytest.approx(50, abs=0.2)
    assert f["hold_peak_v"] == pytest.approx(VDD)


def test_a_cancelled_step_with_a_runt(tmp_path):
    f = enable.return_step(cancelled(2.0, rearm=False, runt_ns=9), VDD)
    assert f["rearmed"] == 0.0
    assert f["rearm_deviation"] == pytest.approx(1.0)
    assert f["step_min_pulse_pct"] == pytest.approx(100 * 9 / 125, abs=0.2)


def test_the_worst_step_is_a_runt_else_the_furthest_from_re_armed():
    steps = [{"step_min_pulse_pct": 50.0, "rearm_deviation": 0.1},
             {"step_min_pulse_pct": 30.0, "rearm_deviation": 0.0},
             {"step_min_pulse_pct": 20.0, "rearm_deviation": 0.0},
             {"step_min_pulse_pct": 50.0, "rearm_deviation": 1.0}]
    assert enable.worst(steps) == 2
    assert enable.worst([s for s in steps if s["step_min_pulse_pct"] >= 40]) == 1
    # equally far from re-armed: the last
    tied = [{"step_min_pulse_pct": 50.0, "rearm_deviation": d} for d in (1.0, 0.99995, 1.0, 0.3)]
    assert enable.worst(tied) == 2


def test_a_step_whose_en_never_returns_fails():
    d = cancelled(1.0)
    d[:, 3] = np.where(d[:, 0] >= 4 * P - 2e-9, 0.0, VDD)
    with pytest.raises(enable.EnableError, match="come back"):
        enable.return_step(d, VDD)


def test_a_record_of_the_wrong_shape_fails():
    with pytest.raises(enable.EnableError, match="columns"):
        enable.columns(np.zeros((100, 10)))
    with pytest.raises(enable.EnableError, match="columns"):
        enable.columns(np.zeros((1, enable.COLUMNS)))


def test_the_start_after_a_cancelled_stop_against_the_period_before():
    d = cancelled(1.0, rearm=False, t_end=6e-6)
    t = d[:, 0]
    start = 4.5 * P + 1e-9 + 1.2e-6
    n = int((t[-1] - start) / P)
    clk = clock(t, [(k * P, (k + 0.5) * P) for k in range(5)]
                + [(start + k * P, start + (k + 0.5) * P) for k in range(n)])
    f = enable.cancelled_start(t, clk, d[:, 3], 0.5 * VDD)
    assert f["first_edge_us"] == pytest.approx(1.2, abs=1e-3)
    assert f["settle5_error_pct"] < 0.2
    # every pulse from EN's fall on: the stop's last high pulse and the start's
    assert f["start_min_pulse_pct"] == pytest.approx(50, abs=0.2)


def test_a_short_start_judged_against_the_period_before_the_stop():
    t = np.arange(0, 3e-6, DT)
    on = 1.5e-6
    clk = clock(t, [(k * P, (k + 0.5) * P) for k in range(3)]
                + [(on + 1.0e-6, on + 1.0e-6 + 20e-9)]
                + [(on + 1.0e-6 + k * P, on + 1.0e-6 + (k + 0.5) * P) for k in range(1, 3)])
    en = np.where((t >= 0.33e-6) & (t < on), 0.0, VDD)
    f = enable.first_start(t, clk, en, 0.5 * VDD)
    assert f["first_edge_us"] == pytest.approx(1.0, abs=1e-3)
    assert f["start_min_pulse_pct"] == pytest.approx(16, abs=0.2)


def test_a_start_with_no_edge_reads_the_whole_run():
    t = np.arange(0, 3e-6, DT)
    clk = clock(t, [(k * P, (k + 0.5) * P) for k in range(3)])
    en = np.where((t >= 0.33e-6) & (t < 1.5e-6), 0.0, VDD)
    f = enable.first_start(t, clk, en, 0.5 * VDD)
    assert f["first_edge_us"] == pytest.approx(1.5, abs=1e-3)
    assert f["start_min_pulse_pct"] is None


def test_a_cancelled_start_that_ends_before_5_us_fails():
    d = cancelled(1.0, rearm=False, t_end=3e-6)
    t = d[:, 0]
    start = 4.5 * P + 1e-9 + 1.2e-6
    clk = clock(t, [(k * P, (k + 0.5) * P) for k in range(5)]
                + [(start + k * P, start + (k + 0.5) * P) for k in range(10)])
    with pytest.raises(enable.EnableError, match="5 us"):
        enable.cancelled_start(t, clk, d[:, 3], 0.5 * VDD)
