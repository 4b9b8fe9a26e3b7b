"""The enable benches: EN's stop and the start from 1 us off (signoff bench
`enable`), the starts from other off states (`enoff`), and EN's return swept
across a stop that it cancels (`enreturn`).

    python3 -m weavosc.enablebench stops
    python3 -m weavosc.enablebench offstates
    python3 -m weavosc.enablebench return

All run benches/enable.sp. Each case goes on from one prefix's saved state, the
oscillating state 20 ns after the first CLK rise from 0.4 us, and its record is
the prefix's and its own runs' joined (weavosc.segments); EN's timed edges are
placed on the CLK edges that the prefix's last period predicts.

A start case is a stop at one phase, an off time, and the start from the off
state that the stop left, seen to its first two periods (the run ends 2.3
periods after the first CLK rise after EN's last rise, or 2.6 us after that
rise); an off stretch of 1 us or more (from 0.4 us after EN's fall, the stop
done, to 50 ns before its rise) runs on its own with a largest step of 20 ns,
since the macro is off and nothing switches (against one run at 1 ns, the
first edge moved by 0.1 ns after 10 us off at tt and by 0.6 ns after 2 us off at
slow, the pulses after it by 0.02 ns). Every case's stop is judged too.

stops, at every corner (DR-25, DR-26): off1, EN falling with CLK's rise and back
1 us later; a stop alone, EN falling with CLK's fall. These are the two worst
phases of release 0.5's eight (design notes), and the bench that the
en_wired_to_bias fault reruns at every corner stays this short.

offstates, at every corner (DR-32): off2 and off10, EN falling 32 ns after a
CLK fall and 16 ns after a rise, back 2 and 10 us later; toggle, EN falling 16
ns after a CLK fall, 0.5 us later toggling as a 117 ns square wave, nine high
pulses (1.05 us), then high.

Figures of both: per stop stop_periods_pK, stop_min_pulse_pct_pK, edge_pK,
phase_pK_ns and the worst; per start first_edge_us_CASE and
start_min_pulse_pct_CASE (weavosc.enable.first_start) and the worst. off1's
record stays in enable_start_wave.txt for the datasheet's plot.

return, at every corner (DR-30): EN falls 2 ns before a CLK rise, which samples
the stop; a second prefix runs to 5 ns before the CLK fall that follows. From
its state, 21 steps: EN back d after that fall, d from 0 to 5 ns by 0.25 ns,
each run ended 100 ns after the return and judged by its state there
(weavosc.enable.return_step). The worst step (weavosc.enable.worst) goes on
from its own end state (a rerun need not take the same side of a race that
can be narrower than a step) to two and a half periods past 5 us after EN's
return, for the start's first edge, the shortest pulse from EN's fall on and
the settling from 5 us against the period before EN's fall
(weavosc.enable.cancelled_start). Figures: per step, the count of steps not
re-armed, the shortest pulse of all steps, and the worst step's start."""

import os
import pathlib
import shutil
import sys

from . import enable
from .deckbench import row_params, signoff_setting
from .figures import FigureError
from .segments import Cases, StateError, join
from .spice import SimulationError

NEVER = 1.0
START_PERIODS = 2.3
START_BOUND_S = 2.6e-6
QUIET_FROM_S = 0.4e-6
QUIET_BEFORE_S = 50e-9
QUIET_STEP_S = 20e-9
QUIET_AT_LEAST_S = 1e-6
# (name, EN's fall after CLK's rise (1) or fall (0), by dly, its off time); a stop alone
# has no off time; a toggle case also its toggling's period and count of high pulses
STOP_CASES = [("off1", 1, 0.0, 1e-6), ("stop", 0, 0.0, None)]
OFF_CASES = [("off2", 0, 32e-9, 2e-6), ("off10", 1, 16e-9, 10e-6),
             ("toggle", 0, 16e-9, 0.5e-6, 117e-9, 9)]
STOP_PERIODS = 3.6
SAMPLE_BEFORE_S = 2e-9
RETURN_STEPS_NS = [0.25 * k for k in range(21)]
STEP_FROM_S = 5e-9
JUDGE_AFTER_S = 100e-9
SETTLE_PERIODS = 2.5


class Bench(Cases):
    """One corner's runs of benches/enable.sp, all from one prefix with EN high."""

    def __init__(self, setting, params):
        base = {"e0": 1, "tfall": NEVER, "tback": NEVER + 1, "ttog": NEVER, "ptog": 117e-9,
                "ntog": 9, "dret": -1, "tarm": 0.0, "tsnap": NEVER, "tafter": 20e-9,
                "tstop": 0.9e-6, "tmax": 1e-9}
        super().__init__("enable", setting, params, enable.COLUMNS, base)

    def edge_time(self, edge, dly):
        return (self.rise1 if edge else self.fall1) + dly

    def stop(self, name, edge, dly):
        """A stop alone, to two periods of CLK low after it (3.6 periods from EN's fall)."""
        t_fall = self.edge_time(edge, dly)
        return [self.spec(name, tfall=t_fall, tstop=t_fall + STOP_PERIODS * self.period)]

    def start(self, name, edge, dly, t_off):
        """A stop, t_off of off state, and the start seen to its first periods."""
        t_fall = self.edge_time(edge, dly)
        t_back = t_fall + t_off
        seen = {"tafter": START_PERIODS * self.period}
        quiet = (t_fall + QUIET_FROM_S, t_back - QUIET_BEFORE_S)
        if quiet[1] - quiet[0] < QUIET_AT_LEAST_S:
            return [self.spec(name, tfall=t_fall, tback=t_back, tsnap=t_back,
                              tstop=t_back + START_BOUND_S, **seen)]
        t_c = t_back - quiet[1]
        return [self.spec(f"{name}_a", tfall=t_fall, tstop=quiet[0]),
                self.spec(f"{name}_b", e0=0, tfall=0.1e-9, tstop=quiet[1] - quiet[0],
                          tmax=QUIET_STEP_S),
                self.spec(f"{name}_c", e0=0, tfall=0.1e-9, tback=t_c, tsnap=t_c,
                          tstop=t_c + START_BOUND_S, **seen)]

    def toggle(self, name, edge, dly, t_off, ptog, ntog):
        """A stop, t_off of off state, EN's ntog high pulses, and the start after them."""
        t_fall = self.edge_time(edge, dly)
        t_tog = t_fall + t_off
        t_last = t_tog + ntog * ptog
        return [self.spec(name, tfall=t_fall, tback=t_last, ttog=t_tog, ptog=ptog, ntog=ntog,
                          tsnap=t_last, tafter=START_PERIODS * self.period,
                          tstop=t_last + START_BOUND_S)]


def starts(bench, cases, plot=None):
    """Play `cases` (STOP_CASES, OFF_CASES) and print each one's stop and start figures
    and the worst of each; keep `plot`'s record as enable_start_wave.txt."""
    level = 0.5 * bench.vdd_v
    specs = []
    for name, edge, dly, t_off, *toggling in cases:
        if toggling:
            specs.append(bench.toggle(name, edge, dly, t_off, *toggling))
        elif t_off is None:
            specs.append(bench.stop(name, edge, dly))
        else:
            specs.append(bench.start(name, edge, dly, t_off))
    stops_run, started = [], {}
    for (name, edge, dly, *_), runs in zip(cases, bench.play(specs)):
        d = bench.record(runs, f"{name}_record.txt")
        t, clk, en = d[:, 0], d[:, 1], d[:, 3]
        en_rises, en_falls = enable.crossings(t, en, level)
        back = en_rises[en_rises > en_falls[0]]
        cut = t < back[0] if len(back) else slice(None)
        stops_run.append((edge, dly, enable.stop_figures(t[cut], clk[cut], en[cut], level)))
        if len(back):
            started[name] = enable.first_start(t, clk, en, level)
    if plot:
        folder = pathlib.Path(bench.setting[0])
        shutil.copy(folder / f"{plot}_record.txt", folder / "enable_start_wave.txt")
    for k, (edge, dly, figs) in enumerate(stops_run):
        for n in ("stop_periods", "stop_min_pulse_pct"):
            print(f"{n}_p{k} = {figs[n]:.10g}")
        print(f"phase_p{k}_ns = {1e9 * dly:.10g}")
        print(f"edge_p{k} = {edge}")
    print(f"stop_periods = {max(f['stop_periods'] for _, _, f in stops_run):.10g}")
    print(f"stop_min_pulse_pct = {min(f['stop_min_pulse_pct'] for _, _, f in stops_run):.10g}")
    print(f"stop_period_ns = {stops_run[0][2]['stop_period_ns']:.10g}")
    pulses = []
    for name, figs in started.items():
        print(f"first_edge_us_{name} = {figs['first_edge_us']:.10g}")
        if figs["start_min_pulse_pct"] is not None:
            print(f"start_min_pulse_pct_{name} = {figs['start_min_pulse_pct']:.10g}")
            pulses.append(figs["start_min_pulse_pct"])
    print(f"first_edge_us = {max(f['first_edge_us'] for f in started.values()):.10g}")
    if not pulses:
        raise enable.EnableError("no start held a whole CLK pulse")
    print(f"start_min_pulse_pct = {min(pulses):.10g}")


def returns(bench):
    t_fall = bench.rise1 - SAMPLE_BEFORE_S - 0.5e-9
    # the CLK fall after the sampling rise, on the cases' time
    fall2 = bench.fall1 + bench.period
    sample = bench.run("return_sample", state=bench.prefix.state, t0=bench.t0, tfall=t_fall,
                       tsnap=bench.rise1 - 10e-9, tafter=fall2 - bench.rise1 - STEP_FROM_S,
                       tstop=bench.rise1 + bench.period)
    fall2 -= sample.t_end - bench.t0
    specs = [bench.spec(f"return_s{k}", e0=0, tfall=0.1e-9, dret=1e-9 * d_ns, tarm=0.0,
                        tstop=fall2 + 1e-9 * d_ns + JUDGE_AFTER_S)
             for k, d_ns in enumerate(RETURN_STEPS_NS)]
    runs = bench.runs(specs, state=sample.state, t0=sample.t_end)
    steps = []
    for k, run in enumerate(runs):
        figs = enable.return_step(join([bench.prefix.wave, sample.wave, run.wave]), bench.vdd_v)
        steps.append(figs)
        for n in ("return_d_ns", "rearmed", "t_v", "done_v", "hold_v", "step_min_pulse_pct"):
            print(f"{n}_s{k} = {figs[n]:.10g}")
    if steps[-1]["hold_peak_v"] < enable.HIGH_SHARE * bench.vdd_v:
        raise enable.EnableError("the stop was not sampled: HOLD never rose before the latest return")
    k = enable.worst(steps)
    print(f"return_not_rearmed = {sum(1 for s in steps if not s['rearmed']):d}")
    print(f"return_min_pulse_pct = {min(s['step_min_pulse_pct'] for s in steps):.10g}")
    print(f"return_worst_step = {k}")
    print(f"return_worst_d_ns = {steps[k]['return_d_ns']:.10g}")
    # the worst step goes on from its own end, so that its start is the one judged
    on = bench.run("return_worst", state=runs[k].state, t0=runs[k].t_end,
                   tstop=enable.SETTLE_FROM_S + SETTLE_PERIODS * bench.period - JUDGE_AFTER_S)
    d = bench.record([sample, runs[k], on], "return_worst_record.txt")
    figs = enable.cancelled_start(d[:, 0], d[:, 1], d[:, 3], 0.5 * bench.vdd_v)
    for n in ("first_edge_us", "start_min_pulse_pct", "settle5_error_pct",
              "settle_1pct_us", "start_freq_mhz"):
        print(f"return_{n} = {figs[n]:.10g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("stops", "offstates", "return"):
        print("usage: python3 -m weavosc.enablebench stops|offstates|return", file=sys.stderr)
        return 2
    params = row_params(os.environ)
    try:
        setting = signoff_setting()
    except KeyError as exc:
        print(f"enable bench: missing signoff setting {exc}", file=sys.stderr)
        return 2
    try:
        bench = Bench(setting, params)
        if argv[1] == "stops":
            starts(bench, STOP_CASES, plot="off1")
        elif argv[1] == "offstates":
            starts(bench, OFF_CASES)
        else:
            returns(bench)
    except (SimulationError, StateError, FigureError, enable.EnableError, OSError,
            ValueError, IndexError) as exc:
        print(f"enable bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
