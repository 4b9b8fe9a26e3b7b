"""EN's stop, start and cancelled stop, from the enable benches' waveforms (DR-25, DR-26, DR-30, DR-32).

benches/enable.sp writes enable_wave.txt (ngspice wrdata: CLK, EN, V_TH, PD, HOLD,
weavosc_en's timer node T and DONE, each as a time and value column pair); a
case's runs are joined into one such record (weavosc.segments). Levels are half
the supply.

The stop, from EN's fall: the reference period is the last whole period before
the fall; stop_periods is the time from EN's fall to the last CLK fall in
periods (CLK must then stay low to the run's end, at least two periods on, else
the figure is the whole time to the end); stop_min_pulse_pct is the shortest
CLK high or low pulse that ends after EN's fall, in % of the reference period.

The start, from EN's (last) rise, run to settling: first_edge_us, the first CLK
edge either way; start_min_pulse_pct, the shortest high or low pulse after it
in % of the final period (that of the run's last eight whole periods);
settle5_error_pct, the largest error of a period that starts 5 us or more
after EN's rise; settle_1pct_us, from EN's rise to the start of the first
period from which every period is within 1%. After a cancelled stop
(cancelled_start) the final period is the reference period before EN's fall
(the same state, settled), so the run need only reach 5 us and two periods,
and the shortest pulse is of every whole pulse that ends after EN's fall.

A start seen to its first periods only (first_start): first_edge_us as above
(the whole time from EN's rise to the run's end when CLK has no edge), and
start_min_pulse_pct, the shortest whole pulse after EN's rise in % of the
reference period before EN's first fall (the same state, so the final period
to within the settle bench's 0.02%), None when the run holds no whole pulse.

A cancelled stop (return_step): EN low across a CLK rise, back d after the CLK
fall that follows, the run ended about 100 ns later. return_d_ns is EN's
return less that fall; the state at the run's end is re-armed when HOLD is high
(at least 0.9 VDD), T reset and DONE low (each at most 0.1 VDD);
rearm_deviation is the largest of T/VDD, DONE/VDD and 1 - HOLD/VDD there;
step_min_pulse_pct the shortest whole pulse that ends after EN's fall, in % of
the reference period; hold_peak_v the highest HOLD after EN's fall (a sweep
whose latest return never saw HOLD high did not sample the stop).
"""

import numpy as np

from . import startup
from .startup import FINAL_PERIODS

SETTLE_FROM_S = 5e-6
COLUMNS = 14
HIGH_SHARE = 0.9
LOW_SHARE = 0.1
# a pulse this short (% of the period) is a runt (architecture, Power-down); a step
# with one is the worst of a sweep before any step that only misses the state
RUNT_PCT = 40.0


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


def period_before(rises, t_event):
    """The last whole period before t_event."""
    before = rises[rises < t_event]
    if len(before) < 2:
        raise EnableError(f"only {len(before)} CLK rises before EN's fall")
    return before[-1] - before[-2]


def stop_figures(t, clk, en, level):
    rises, falls = crossings(t, clk, level)
    _, en_falls = crossings(t, en, level)
    if not len(en_falls):
        raise EnableError("EN never falls")
    t_fall = en_falls[0]
    period = period_before(rises, t_fall)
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


def cancelled_start(t, clk, en, level):
    """The start after a cancelled stop, run to settling (module docstring)."""
    rises, falls = crossings(t, clk, level)
    en_rises, en_falls = crossings(t, en, level)
    if not len(en_falls) or not len(en_rises) or en_rises[-1] < en_falls[-1]:
        raise EnableError("EN does not fall and come back")
    t_fall, t_on = en_falls[-1], en_rises[-1]
    period = period_before(rises, t_fall)
    widths = [b - a for a, b, _ in pulses(rises, falls) if b > t_fall]
    after = np.sort(np.concatenate([rises, falls]))
    after = after[after > t_on]
    rises = rises[rises > t_on]
    late = rises[:-1] >= t_on + SETTLE_FROM_S
    if not len(after) or not late.any():
        raise EnableError(f"no whole period from {SETTLE_FROM_S * 1e6:g} us after EN's return")
    err = np.abs(np.diff(rises) / period - 1.0) * 100.0
    return {"first_edge_us": 1e6 * (after[0] - t_on),
            "start_min_pulse_pct": 100 * min(widths) / period,
            "settle5_error_pct": err[late].max(),
            "settle_1pct_us": 1e6 * (startup.settled_at(rises, err) - t_on),
            "start_freq_mhz": 1e-6 / np.diff(rises)[late].mean()}


def first_start(t, clk, en, level):
    """The start from EN's last rise, seen to its first periods (module docstring)."""
    rises, falls = crossings(t, clk, level)
    en_rises, en_falls = crossings(t, en, level)
    if not len(en_rises) or not len(en_falls):
        raise EnableError("EN does not fall and rise again")
    t_on = en_rises[-1]
    period = period_before(rises, en_falls[0])
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges > t_on]
    first = edges[0] if len(edges) else t[-1]
    widths = np.diff(edges)
    return {"first_edge_us": 1e6 * (first - t_on),
            "start_min_pulse_pct": 100 * widths.min() / period if len(widths) else None}


def read(wave):
    d = np.loadtxt(wave)
    return d[:, 0], d[:, 1], d[:, 3]


def columns(d):
    """{name: values} of a wrdata array in benches/enable.sp's layout."""
    if d.ndim != 2 or d.shape[1] != COLUMNS or d.shape[0] < 2:
        raise EnableError(f"a waveform of shape {d.shape}, expected {COLUMNS} columns")
    names = ("clk", "en", "vth", "pd", "hold", "t", "done")
    out = {"time": d[:, 0]}
    out.update({n: d[:, 2 * k + 1] for k, n in enumerate(names)})
    return out


def return_step(d, vdd_v):
    """{name: value} of one step of the EN-return sweep (module docstring), from
    its joined record `d` (the prefix, the stop's sampling and the step)."""
    w = columns(d)
    t, level = w["time"], 0.5 * vdd_v
    rises, falls = crossings(t, w["clk"], level)
    en_rises, en_falls = crossings(t, w["en"], level)
    if not len(en_falls) or not len(en_rises) or en_rises[-1] < en_falls[-1]:
        raise EnableError("EN does not fall and come back")
    t_fall, t_back = en_falls[-1], en_rises[-1]
    fall_before = falls[(falls > t_fall) & (falls <= t_back)]
    if not len(fall_before):
        raise EnableError("no CLK fall between EN's fall and its return")
    period = period_before(rises, t_fall)
    widths = [b - a for a, b, _ in pulses(rises, falls) if b > t_fall]
    if not widths:
        raise EnableError("no whole CLK pulse after EN's fall")
    t_v, done_v, hold_v = w["t"][-1], w["done"][-1], w["hold"][-1]
    return {"return_d_ns": 1e9 * (t_back - fall_before[-1]),
            "judged_after_ns": 1e9 * (t[-1] - t_back),
            "t_v": t_v, "done_v": done_v, "hold_v": hold_v,
            "hold_peak_v": w["hold"][t > t_fall].max(),
            "rearmed": float(hold_v >= HIGH_SHARE * vdd_v and t_v <= LOW_SHARE * vdd_v
                             and done_v <= LOW_SHARE * vdd_v),
            "rearm_deviation": max(t_v / vdd_v, done_v / vdd_v, 1.0 - hold_v / vdd_v),
            "step_min_pulse_pct": 100 * min(widths) / period,
            "period_ns": 1e9 * period}


def worst(steps, pulse="step_min_pulse_pct", deviation="rearm_deviation"):
    """Index of a sweep's worst step: the shortest pulse where one is a runt,
    else the step furthest from the re-armed state, of those equally far (to
    0.001) the last, nearest the steps that re-arm, where DR-30's runts lie."""
    runts = [k for k, s in enumerate(steps) if s[pulse] is not None and s[pulse] < RUNT_PCT]
    if runts:
        return min(runts, key=lambda k: steps[k][pulse])
    return max(range(len(steps)), key=lambda k: (round(steps[k][deviation], 3), k))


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
