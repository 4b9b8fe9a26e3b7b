"""The start's figures (weavosc.startup) on waveforms written here."""

import numpy as np
import pytest

from weavosc import startup


def wave(tmp_path, periods_ns, tramp=1e-6, vdd=1.2):
    """A wrdata file: VDD ramped over tramp, CLK high for each period's first
    half, V_TH and CA as given shapes; times in s, 0.1 ns steps."""
    edges = np.cumsum([1.5e-6] + [p * 1e-9 for p in periods_ns])
    t = np.arange(0, edges[-1] + 50e-9, 0.1e-9)
    clk = np.zeros_like(t)
    for a, b in zip(edges[:-1], edges[1:]):
        clk[(t >= a) & (t < (a + b) / 2)] = vdd
    v = np.minimum(t / tramp, 1.0) * vdd
    vth = 0.2 + 0.1 * np.exp(-((t - 1.6e-6) / 0.2e-6) ** 2)
    ca = 0.25 * (t > 1.5e-6)
    cols = np.column_stack([t, v, t, clk, t, vth, t, ca])
    path = tmp_path / "startup_wave.txt"
    np.savetxt(path, cols)
    return path


def test_a_settled_start(tmp_path):
    # four slow periods, then 125 ns for good
    f = startup.figures(wave(tmp_path, [150, 140, 130, 126] + [125] * 30), 1e-6)
    assert f["vth_peak_mv"] == pytest.approx(300, abs=0.5)
    assert f["ca_peak_mv"] == pytest.approx(250)
    assert f["first_edge_us"] == pytest.approx(0.5, abs=1e-3)
    # the first period within 1% (126 ns) starts 0.5 + (150 + 140 + 130) ns after the ramp
    assert f["settle_1pct_us"] == pytest.approx(0.92, abs=1e-3)
    assert f["settle2_error_pct"] < 0.1  # edges on the 0.1 ns grid


def test_a_late_bad_period_shows_from_2_us(tmp_path):
    periods = [125] * 20 + [140] + [125] * 12
    f = startup.figures(wave(tmp_path, periods), 1e-6)
    assert f["settle2_error_pct"] == pytest.approx(100 * (125 / 140 - 1) * -1, rel=1e-2)


def test_a_start_not_settled_by_the_end(tmp_path):
    periods = [125] * 20 + [125 + 2 * k for k in range(12)]
    f = startup.figures(wave(tmp_path, periods), 1e-6)
    assert f["settle_1pct_us"] > 3.0


def test_too_few_edges_fail(tmp_path):
    with pytest.raises(ValueError, match="clock rises"):
        startup.figures(wave(tmp_path, [125] * 5), 1e-6)


def test_the_shortest_pulse_of_a_settled_start(tmp_path):
    f = startup.figures(wave(tmp_path, [150, 140, 130, 126] + [125] * 30), 1e-6)
    assert f["min_pulse_pct"] == pytest.approx(50, abs=0.2)


def test_a_runt_shows_as_the_shortest_pulse(tmp_path):
    path = wave(tmp_path, [125] * 34)
    d = np.loadtxt(path)
    t = d[:, 0]
    # the third high pulse cut to 25 ns: 20% of the period
    a = 1.5e-6 + 2 * 125e-9
    d[(t >= a + 25e-9) & (t < a + 70e-9), 3] = 0.0
    np.savetxt(path, d)
    assert startup.figures(path, 1e-6)["min_pulse_pct"] == pytest.approx(20, abs=0.2)


def test_pulses_on_a_slow_ramp_are_timed_at_half_the_supply_of_their_instant(tmp_path):
    # the clock runs from 1.5 us while VDD still ramps (10 us ramp): a level of half
    # the final supply would cut its pulses; half the instant's supply does not
    path = wave(tmp_path, [125] * 120, tramp=10e-6)
    d = np.loadtxt(path)
    d[:, 3] = np.where(d[:, 3] > 0, d[:, 1], 0.0)
    np.savetxt(path, d)
    assert startup.figures(path, 10e-6)["min_pulse_pct"] == pytest.approx(50, abs=0.5)
