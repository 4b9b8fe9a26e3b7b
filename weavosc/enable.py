"""EN's stop and start, from the enable bench's waveforms (DR-25, DR-26).

benches/enable.sp writes enable_wave.txt (ngspice wrdata: CLK, EN, V_TH, PD and
HOLD, each as a time and value column pair). Levels are half the supply.

The stop, from EN's fall: the reference period is the last whole period
before the fall; stop_periods is the time from EN's fall to the
last CLK fall in periods (CLK must then stay low to the run's end, at least
two periods on, else the figure is the whole time to the end); stop_min_pulse_pct
is the shortest CLK high or low pulse that ends after EN's fall, in % of the
reference period.

The start, from EN's rise (when the run has one): first_edge_us, the first CLK
edge either way; start_min_pulse_pct, the shortest high or low pulse after it in %
of the final period (that of the run's last eight whole periods);
settle5_error_pct, the largest error of a period that starts 5 us or more after
EN's rise; settle_1pct_us, from EN's rise to the start of the first period from
which every period is within 1%.
"""

import numpy as np

from . import startup
from .startup import FINAL_PERIODS

SETTLE_FROM_S = 5e-6


class EnableError(ValueError):
    """The waveform does not hold what a figure needs."""


def crossings(t, v, level):
    """(rising, falling) times where v passes level, interpolated."""
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    dn = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]

    def at(i):
        return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return at(up), at(dn)


def pulses(rises, falls):
    """[(start, end, high)] of every whole pulse between consecutive edges."""
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    return [(a, b, sa == 1) for (a, sa), (b, _) in zip(edges[:-1], edges[1:])]


def stop_figures(t, clk, en, level):
    rises, falls = crossings(t, clk, level)
    _, en_falls = crossings(t, en, level)
    if not len(en_falls):
        raise EnableError("EN never falls")
    t_fall = en_falls[0]
    before = rises[rises < t_fall]
    if len(before) < 2:
        raise EnableError(f"only {len(before)} CLK rises before EN's fall")
    period = before[-1] - before[-2]
    t_end = t[-1]
    after = [x for x in np.concatenate([rises, falls]) if x > t_fall]
    stopped = (len(falls) and clk[-1] < level and falls[-1] > t_fall
               and (not len(rises) or rises[-1] < falls[-1])
               and t_end - falls[-1] >= 2 * period)
    if stopped:
        periods = (falls[-1] - t_fall) / period
    else:
        periods = (t_end - t_fall) / period
    widths = [b - a for a, b, _ in pulses(rises, falls) if b > t_fall]
    min_pulse = min(widths) if widths else period / 2
    return {"stop_period_ns": 1e9 * period, "stop_periods": periods,
            "stop_min_pulse_pct": 100 * min_pulse / period,
            "stop_edges_after_fall": float(len(after))}


def start_figures(t, clk, en, level):
    rises, falls = crossings(t, clk, level)
    en_rises, _ = crossings(t, en, level)
    if not len(en_rises):
        raise EnableError("EN never rises")
    t_on = en_rises[-1]
    rises, falls = rises[rises > t_on], falls[falls > t_on]
    if len(rises) < FINAL_PERIODS + 3:
        raise EnableError(f"only {len(rises)} CLK rises after EN's rise")
    first = min(rises[0], falls[0]) if len(falls) else rises[0]
    f_final, err = startup.period_errors(rises)
    widths = [b - a for a, b, _ in pulses(rises, falls)]
    late = rises[:-1] >= t_on + SETTLE_FROM_S
    if not late.any():
        raise EnableError(f"no whole period from {SETTLE_FROM_S * 1e6:g} us after EN's rise")
    settle_at = startup.settled_at(rises, err)
    return {"first_edge_us": 1e6 * (first - t_on),
            "start_min_pulse_pct": 100 * min(widths) * f_final,
            "settle5_error_pct": err[late].max(),
            "settle_1pct_us": 1e6 * (settle_at - t_on),
            "start_freq_mhz": f_final / 1e6}


def read(wave):
    d = np.loadtxt(wave)
    return d[:, 0], d[:, 1], d[:, 3]


def figures(wave, vdd_v, start=False):
    """{name: value} of one enable run's wrdata file `wave`."""
    t, clk, en = read(wave)
    level = 0.5 * vdd_v
    t_on = None
    if start:
        en_rises, _ = crossings(t, en, level)
        if not len(en_rises):
            raise EnableError("EN never rises")
        t_on = en_rises[-1]
    cut = t < t_on if start else slice(None)
    figs = stop_figures(t[cut], clk[cut], en[cut], level)
    if start:
        figs.update(start_figures(t, clk, en, level))
    return figs
