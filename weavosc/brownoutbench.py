"""The brown-out bench: EN tied to VDD, the supply dips from the oscillating state (DR-31, DR-37, DR-40).

    python3 -m weavosc.brownoutbench

Each dip goes on from one prefix's saved state (weavosc.segments.Cases): from
20 ns after it the supply falls in 0.1 us to its level, stays there and comes
back in 1 us (the startup bench's ramp), or in 0.1 us in the printed set:
V_det - 20 mV, V_det + 20 mV, 0.7 V and 0.4 V for 2 us; 0 V for 100 ns, 1 us
and 5 us. V_det is the re-arm's trip level at the corner (V_DET_V). A dip runs
to 20 ns before its return, where both returns go on from its state; a stretch
at 0 V of 0.8 us or more (from 0.1 us after the fall) runs on its own with a
largest step of 20 ns, since nothing is powered.

Judged by state where a state decides (DR-37):
- a dip below V_det runs until its return passes V_det and is judged there
  (weavosc.brownout): re-armed, its start is the held start that the startup
  bench's 1 us ramp runs to settling. The worst of these dips
  (weavosc.enable.worst: a runt first, else the one furthest from the re-armed
  state) goes on from there through its start, to 3.3 periods after the first
  CLK rise after the supply is back (2.6 us at most), for the first edge and
  the start's pulses;
- a dip above V_det, which the clock should ride through, runs to two and a
  half periods past 5 us after the supply is back, for its pulses and its
  settling from 5 us against the period before the dip.
The printed set: the same dips with the 0.1 us return, each below V_det judged
where it passes V_det, the others run 0.6 us past the supply's return for their
pulses.

Figures: per dip (DIP as in DIPS) min_pulse_pct_DIP, and t_v_DIP, done_v_DIP,
hold_v_DIP, rearmed_DIP below V_det; fast_min_pulse_pct_DIP and
fast_rearmed_DIP for the printed set; not_rearmed (the count of dips below V_det
not re-armed), min_pulse_pct (every dip, the worst's start included),
worst_dip, first_edge_us and early_restart (the worst's start), settle5_error_pct (the dips above
V_det); fast_not_rearmed and fast_min_pulse_pct; v_det_v.
"""

import os
import sys

from . import brownout, enable
from .deckbench import row_params, signoff_setting
from .figures import FigureError
from .segments import Cases, StateError
from .spice import SimulationError

# V_det, the re-arm's trip level, at each corner: PLACEHOLDERS until weavosc_en's
# re-arm is drawn and its trip level measured (DR-40); replace with the measured levels
V_DET_V = {"tt": 0.90, "slow": 0.95, "fast": 0.85}
BAND_V = 0.02
DIPS = [("vdet_m20", "vdet", -BAND_V, 2e-6), ("vdet_p20", "vdet", BAND_V, 2e-6),
        ("v0p7", 0.7, 0.0, 2e-6), ("v0p4", 0.4, 0.0, 2e-6),
        ("v0_100n", 0.0, 0.0, 100e-9), ("v0_1u", 0.0, 0.0, 1e-6), ("v0_5u", 0.0, 0.0, 5e-6)]
T_DIP = 20e-9
T_FALL = 0.1e-6
T_RETURN = 1e-6
T_RETURN_FAST = 0.1e-6
BRANCH_BEFORE_S = 20e-9
JUDGE_AFTER_S = 10e-9
QUIET_FROM_S = 0.1e-6
QUIET_STEP_S = 20e-9
QUIET_AT_LEAST_S = 0.8e-6
START_PERIODS = 3.3
START_BOUND_S = 2.6e-6
SETTLE_PERIODS = 2.5
RIDE_RUN_FAST_S = 0.6e-6
EARLY = 1e-12
NEVER = 1.0


class Bench(Cases):
    """One corner's dips of benches/brownout.sp, all from one prefix."""

    def __init__(self, setting, params, v_det):
        base = {"v0": "{vdd}", "tdip": NEVER, "tfall": T_FALL, "level": 0.0, "tup": NEVER + 1,
                "tret": T_RETURN, "tsnap": NEVER, "tafter": 20e-9, "tstop": 0.9e-6, "tmax": 1e-9}
        super().__init__("brownout", setting, params, brownout.COLUMNS, base)
        self.v_det = v_det

    def supply(self, v0, level, t_up, t_ret, t_dip=None):
        """The deck's supply parameters: from v0, a fall to level at t_dip (none when
        t_dip is None: at level from the start), the return from t_up in t_ret."""
        if t_dip is None:
            return {"v0": v0, "tdip": EARLY, "tfall": EARLY, "level": level,
                    "tup": max(t_up, 3 * EARLY), "tret": t_ret}
        return {"v0": v0, "tdip": t_dip, "tfall": T_FALL, "level": level, "tup": t_up,
                "tret": t_ret}

    def down(self, name, level, hold):
        """The dip's specs to BRANCH_BEFORE_S before its return, from the prefix."""
        t_up = T_DIP + T_FALL + hold
        t_br = t_up - BRANCH_BEFORE_S
        quiet = T_DIP + T_FALL + QUIET_FROM_S
        p = self.supply(self.vdd_v, level, t_up, T_RETURN, T_DIP)
        if level == 0.0 and t_br - quiet >= QUIET_AT_LEAST_S:
            return [self.spec(f"{name}_a", tstop=quiet, **p),
                    self.spec(f"{name}_b", tstop=t_br - quiet, tmax=QUIET_STEP_S,
                              **self.supply(0.0, 0.0, NEVER, T_RETURN))]
        return [self.spec(f"{name}_a", tstop=t_br, **p)]

    def back(self, name, level, t_up, t_ret, ride, ride_run, t_from):
        """The return's spec from the dip's state saved at t_from: to where it passes
        V_det, or ride_run past the supply's return for a dip the clock rides through."""
        local_up = t_up - t_from
        if ride:
            t_stop = local_up + t_ret + ride_run
        else:
            t_stop = local_up + t_ret * (self.v_det - level) / (self.vdd_v - level) + JUDGE_AFTER_S
        return self.spec(name, tstop=t_stop, **self.supply(level, level, local_up, t_ret))

    def start(self, name, judged, level, t_up):
        """The worst dip below V_det from its judged state through its start."""
        t_back = t_up + T_RETURN
        v_now = level + (self.vdd_v - level) * (judged.t_end - t_up) / T_RETURN
        rest = t_back - judged.t_end
        return self.run(name, state=judged.state, t0=judged.t_end, tsnap=rest,
                        tafter=START_PERIODS * self.period, tstop=rest + START_BOUND_S,
                        **self.supply(v_now, v_now, 0.0, rest))


def report(main_set, fast_set, worst):
    """Print the figures (module docstring)."""
    for tag, figs_set in (("", main_set), ("fast_", fast_set)):
        for name, figs in figs_set.items():
            for n in ("min_pulse_pct", "t_v", "done_v", "hold_v", "rearmed", "settle5_error_pct"):
                if figs.get(n) is not None:
                    print(f"{tag}{n}_{name} = {figs[n]:.10g}")
        print(f"{tag}not_rearmed = {sum(1 for f in figs_set.values() if f.get('rearmed') == 0.0):d}")
        pulses = [f["min_pulse_pct"] for f in figs_set.values() if f["min_pulse_pct"] is not None]
        if not tag and worst:
            if worst["min_pulse_pct"] is not None:
                pulses.append(worst["min_pulse_pct"])
            print(f"worst_dip = {[n for n, *_ in DIPS].index(worst['name'])}")
            print(f"first_edge_us = {worst['first_edge_us']:.10g}")
            print(f"early_restart = {worst['early_restart']:.10g}")
        if not pulses:
            raise brownout.BrownoutError("no dip held a whole CLK pulse")
        print(f"{tag}min_pulse_pct = {min(pulses):.10g}")
    settles = [f["settle5_error_pct"] for f in main_set.values() if "settle5_error_pct" in f]
    if not settles:
        raise brownout.BrownoutError("no dip above V_det was run to settling")
    print(f"settle5_error_pct = {max(settles):.10g}")


def main(argv):
    params = row_params(os.environ)
    try:
        setting = signoff_setting()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as exc:
        print(f"brownout bench: missing signoff setting {exc}", file=sys.stderr)
        return 2
    if corner not in V_DET_V:
        print(f"brownout bench: no trip level V_det for corner {corner}", file=sys.stderr)
        return 2
    v_det = V_DET_V[corner]
    print(f"v_det_v = {v_det:.10g}")
    try:
        bench = Bench(setting, params, v_det)
        main_set, fast_set, below = {}, {}, []
        levels = [(v_det if base == "vdet" else base) + offset for _, base, offset, _ in DIPS]
        downs = bench.play([bench.down(name, level, hold)
                            for (name, _, _, hold), level in zip(DIPS, levels)])
        t_dip = bench.t0 + T_DIP
        settle_run = brownout.SETTLE_FROM_S + SETTLE_PERIODS * bench.period
        for (name, _, _, hold), level, down in zip(DIPS, levels, downs):
            ride = level >= v_det
            t_up = bench.t0 + T_DIP + T_FALL + hold
            sets = ((T_RETURN, settle_run, main_set, name),
                    (T_RETURN_FAST, RIDE_RUN_FAST_S, fast_set, f"{name}_fast"))
            backs = bench.runs([bench.back(run_name, level, t_up, ret, ride, after, down[-1].t_end)
                                for ret, after, _, run_name in sets],
                               state=down[-1].state, t0=down[-1].t_end)
            for (ret, _, out, run_name), back in zip(sets, backs):
                d = bench.record(down + [back])
                out[name] = brownout.figures(d, t_dip, t_up, t_up + ret,
                                             v_det=None if ride else v_det,
                                             settle=ride and out is main_set)
            if not ride:
                below.append((name, level, t_up, down, backs[0]))
        worst = None
        if below:
            k = enable.worst([main_set[n] for n, *_ in below], pulse="min_pulse_pct")
            name, level, t_up, down, judged = below[k]
            on = bench.start(f"{name}_start", judged, level, t_up)
            d = bench.record(down + [judged, on], f"{name}_start_record.txt")
            worst = brownout.figures(d, t_dip, t_up, t_up + T_RETURN, first_edge=True)
            worst["name"] = name
        report(main_set, fast_set, worst)
    except (SimulationError, StateError, FigureError, brownout.BrownoutError,
            enable.EnableError, OSError, ValueError, IndexError) as exc:
        print(f"brownout bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
