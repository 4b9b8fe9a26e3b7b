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
