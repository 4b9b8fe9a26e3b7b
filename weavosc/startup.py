"""The start through a supply ramp, from the startup bench's waveforms (DR-19).

benches/startup.sp writes startup_wave.txt (ngspice wrdata: VDD, CLK, V_TH and
CA, each as a time and value column pair). From it:

- vth_peak_mv, ca_peak_mv: the highest V_TH and CA from the start to the end
  of the run (V_TH bound 0.45 V, also through start-up);
- first_edge_us: from the ramp's end to the first CLK rise (negative when the
  clock starts before the ramp ends);
- settle_1pct_us: from the ramp's end to the start of the first period from
  which every period is within 1% of the final frequency;
- settle2_error_pct: the largest error of a period that starts 2 us or more
  after the ramp's end, against the final frequency;
- min_pulse_pct: the shortest CLK high or low pulse from the first edge to the
  run's end, in % of the final period (DR-25); here an edge is CLK crossing half
  the supply of its instant (during a slow ramp at fast the clock starts below
  half the final supply, where a fixed level would cut its pulses), counted
  while the supply is at least VDD_EDGE_V (below that no device switches).

The final frequency is that of the run's last eight whole periods.
"""

import numpy as np

SETTLE_FROM_S = 2e-6
FINAL_PERIODS = 8
VDD_EDGE_V = 0.3


def rising_edges(t, v, level):
    """Times where v rises through level, interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def falling_edges(t, v, level):
    """Times where v falls through level, interpolated."""
    return rising_edges(t, -v, -level)


def period_errors(edges):
    """(the final frequency, that of the last FINAL_PERIODS whole periods; each
    period's error against it in %) of rising edges `edges`."""
    f_final = FINAL_PERIODS / (edges[-1] - edges[-1 - FINAL_PERIODS])
    return f_final, np.abs(1.0 / np.diff(edges) / f_final - 1.0) * 100.0


def settled_at(edges, err):
    """The start of the first period from which every period is within 1%; the
    last edge when the run ends outside 1%."""
    bad = np.nonzero(err > 1.0)[0]
    if not len(bad):
        return edges[0]
    return edges[bad[-1] + 1] if bad[-1] + 1 < len(edges) - 1 else edges[-1]


def figures(wave, tramp_s):
    """{name: value} of the start from the bench's wrdata file `wave`."""
    d = np.loadtxt(wave)
    t, vdd, clk, vth, ca = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    edges = rising_edges(t, clk, 0.5 * vdd[-1])
    if len(edges) < FINAL_PERIODS + 3:
        raise ValueError(f"{wave}: only {len(edges)} clock rises")
    f_final, err = period_errors(edges)
    late = edges[:-1] >= tramp_s + SETTLE_FROM_S
    if not late.any():
        raise ValueError(f"{wave}: no whole period from {SETTLE_FROM_S * 1e6:g} us after the ramp")
    settle_at = settled_at(edges, err)
    up = vdd >= VDD_EDGE_V
    rel = clk[up] - 0.5 * vdd[up]
    both = np.sort(np.concatenate([rising_edges(t[up], rel, 0.0), falling_edges(t[up], rel, 0.0)]))
    min_pulse = np.diff(both).min()
    return {"vth_peak_mv": 1e3 * vth.max(), "ca_peak_mv": 1e3 * ca.max(),
            "min_pulse_pct": 100 * min_pulse * f_final,
            "first_edge_us": 1e6 * (edges[0] - tramp_s),
            "settle_1pct_us": 1e6 * (settle_at - tramp_s),
            "settle2_error_pct": err[late].max()}
