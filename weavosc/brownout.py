"""Supply dips with EN tied to VDD, from the brownout bench's waveforms (DR-31, DR-37, DR-40).

benches/brownout.sp writes brownout_wave.txt (ngspice wrdata: CLK, VDD, V_TH,
HOLD, weavosc_en's timer node T and DONE, each as a time and value column
pair); a dip's runs are joined into one record (weavosc.segments). An edge is
CLK crossing half the supply of its instant while the supply is at least
0.3 V (as weavosc.startup times a start), and a pulse lies between two edges
with the supply at least 0.3 V all along. Times of the dip: t_dip, its fall
begins; t_up, its return begins; t_back, the supply is back at VDD.

- min_pulse_pct: the shortest pulse that ends after t_dip, in % of the
  reference period, the record's last whole period before t_dip (at the full
  supply: the final period to within the settle bench's 0.02%); None when no
  pulse ends after t_dip (the clock stopped within the pulse it was in);
- t_v, done_v, hold_v: T, DONE and HOLD as shares of the supply where its
  return passes v_det (a dip below v_det); rearmed when HOLD is at least 0.9 and
  T and DONE at most 0.1; rearm_deviation, the largest of T, DONE and 1 - HOLD;
- first_edge_us: from t_back to the first edge after t_up (negative when the
  clock runs again before the supply is back, which a held start cannot do);
  early_restart: 1 when it does so, else 0;
- settle5_error_pct: the largest error of a period that starts 5 us or more
  after t_back, against the reference period (the same state, settled; so the
  run need only reach 5 us and two periods); freq_mhz, those periods' mean.
"""

import numpy as np

from . import startup
from .enable import HIGH_SHARE, LOW_SHARE
from .startup import VDD_EDGE_V

COLUMNS = 12
SETTLE_FROM_S = 5e-6


class BrownoutError(ValueError):
    """The waveform does not hold what a figure needs."""


def columns(d):
    """{name: values} of a wrdata array in benches/brownout.sp's layout."""
    if d.ndim != 2 or d.shape[1] != COLUMNS or d.shape[0] < 2:
        raise BrownoutError(f"a waveform of shape {d.shape}, expected {COLUMNS} columns")
    names = ("clk", "vdd", "vth", "hold", "t", "done")
    out = {"time": d[:, 0]}
    out.update({n: d[:, 2 * k + 1] for k, n in enumerate(names)})
    return out


def edges(t, clk, vdd):
    """[(rises, falls)] of each stretch of the record with the supply at least VDD_EDGE_V."""
    up = np.concatenate([[0], (vdd >= VDD_EDGE_V).astype(int), [0]])
    starts, ends = np.nonzero(np.diff(up) == 1)[0], np.nonzero(np.diff(up) == -1)[0]
    out = []
    for a, b in zip(starts, ends):
        rel = clk[a:b] - 0.5 * vdd[a:b]
        out.append((startup.rising_edges(t[a:b], rel, 0.0), startup.falling_edges(t[a:b], rel, 0.0)))
    return out


def figures(d, t_dip, t_up, t_back, v_det=None, first_edge=False, settle=False):
    """{name: value} of one dip's joined record `d` (module docstring)."""
    w = columns(d)
    t = w["time"]
    if t[-1] <= t_up:
        raise BrownoutError("the record ends before the supply's return")
    runs = edges(t, w["clk"], w["vdd"])
    rises = np.concatenate([r for r, _ in runs])
    before = rises[rises < t_dip]
    if len(before) < 2:
        raise BrownoutError(f"only {len(before)} CLK rises before the dip")
    period = before[-1] - before[-2]
    widths = []
    for r, f in runs:
        e = np.sort(np.concatenate([r, f]))
        widths += [b - a for a, b in zip(e[:-1], e[1:]) if b > t_dip]
    out = {"min_pulse_pct": 100 * min(widths) / period if widths else None,
           "period_ns": 1e9 * period}
    if v_det is not None:
        up = np.nonzero((t > t_up) & (w["vdd"] >= v_det))[0]
        if not len(up) or up[0] == 0:
            raise BrownoutError(f"the supply's return never passes {v_det:g} V")
        i = up[0]
        x = (v_det - w["vdd"][i - 1]) / (w["vdd"][i] - w["vdd"][i - 1])
        at = {n: w[n][i - 1] + x * (w[n][i] - w[n][i - 1]) for n in ("t", "done", "hold")}
        t_v, done_v, hold_v = at["t"] / v_det, at["done"] / v_det, at["hold"] / v_det
        out.update({"t_v": t_v, "done_v": done_v, "hold_v": hold_v,
                    "rearmed": float(hold_v >= HIGH_SHARE and t_v <= LOW_SHARE
                                     and done_v <= LOW_SHARE),
                    "rearm_deviation": max(t_v, done_v, 1.0 - hold_v)})
    if first_edge:
        after = np.sort(np.concatenate([np.concatenate([r, f]) for r, f in runs]))
        after = after[after > t_up]
        if not len(after):
            raise BrownoutError("no CLK edge after the supply's return")
        out["first_edge_us"] = 1e6 * (after[0] - t_back)
        # signoff takes a command bench's figure as printed, so a negative first
        # edge would meet its max: the early restart has its own 0/1 figure
        out["early_restart"] = float(after[0] < t_back)
    if settle:
        late_rises = rises[rises > t_back]
        late = late_rises[:-1] >= t_back + SETTLE_FROM_S
        if not late.any():
            raise BrownoutError(f"no whole period from {SETTLE_FROM_S * 1e6:g} us after the supply is back")
        periods = np.diff(late_rises)
        out.update({"settle5_error_pct": 100 * np.abs(periods[late] / period - 1).max(),
                    "freq_mhz": 1e-6 / periods[late].mean()})
    return out
