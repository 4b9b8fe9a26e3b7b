"""Runs of a deck that go on from where an earlier run of it ended (DR-37).

A bench that repeats an event from one state runs the common part once: the
deck writes the node voltages of its last time point (ngspice wrnodev) and a
later run starts from them as .ic lines (deckbench.deck_text's state). The
state of a circuit of capacitors and quasi-static devices is its node voltages,
so the later run goes on as the first would have: the count deck split at
1.0 us this way gave every CLK rise of the next 1.4 us within 17 ps of the
unbroken run's. A long quiet stretch (the macro off, the supply at 0 V) can
so run with a longer largest step, between two states.

Only the macro's nodes (xdut.*) and CLK carry over. The deck's sources and
stimulus nodes start again from their own definition, so a run's sources must
hold at its start what the state was saved under; its waveform's times are
shifted by the saved state's time so that a case's runs join into one record.
"""

import pathlib
import re
import shutil

import numpy as np

from .deckbench import deck_text
from .figures import require
from .spice import run_deck
from .startup import falling_edges, rising_edges

_IC = re.compile(r"^\.ic v\((xdut\.[^)\s]+|clk)\) = (\S+)\s*$")
_TIME = re.compile(r"^\* Recorded at simulation time: (\S+)\s*$")


class StateError(RuntimeError):
    """A saved node state or a run's waveform is missing, empty or unreadable."""


def save_state(src, dst):
    """Copy the macro's and CLK's .ic lines of wrnodev's file `src` to `dst`;
    return the time at which they were recorded."""
    try:
        lines = pathlib.Path(src).read_text().splitlines()
    except OSError as exc:
        raise StateError(f"no node state: {exc}") from exc
    times = [float(m.group(1)) for m in map(_TIME.match, lines) if m]
    keep = [l for l in lines if _IC.match(l)]
    if len(times) != 1 or not keep:
        raise StateError(f"{src}: not a node state of the macro")
    for l in keep:
        try:
            v = float(_IC.match(l).group(2))
        except ValueError:
            v = float("nan")
        if not np.isfinite(v):
            raise StateError(f"{src}: not a number in {l!r}")
    pathlib.Path(dst).write_text("\n".join(keep) + "\n")
    return times[0]


def load_wave(path, columns):
    """The wrdata file `path` (time and value pairs) as an array; it must hold
    `columns` columns and at least two rows."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise StateError(f"unreadable waveform {path}: {exc}") from exc
    if d.shape[0] < 2 or d.shape[1] != columns or not np.isfinite(d).all():
        raise StateError(f"{path}: {d.shape[0]} rows of {d.shape[1]} columns, "
                         f"expected {columns} columns of finite numbers")
    return d


def shift(d, t0):
    """A wrdata array with every time column moved on by t0."""
    out = d.copy()
    out[:, 0::2] += t0
    return out


def join(parts):
    """One record of wrdata arrays that follow each other in time; where they
    overlap the later part starts after the earlier part's last time."""
    out = [parts[0]]
    for d in parts[1:]:
        out.append(d[d[:, 0] > out[-1][-1, 0]])
    return np.vstack(out)


class Run:
    """One run of benches/BENCH.sp: its figures, its waveform on the case's time
    (t0 on), its end time on that time and its saved end state."""

    def __init__(self, name, figs, wave, state, t_end):
        self.name, self.figs, self.wave, self.state, self.t_end = name, figs, wave, state, t_end


def run(bench, setting, name, params, columns, state=None, t0=0.0):
    """One run of benches/BENCH.sp with `params` from `state` (none: the deck's own
    start), its times moved on by t0. A Run."""
    workdir, header, netlist = setting
    workdir = pathlib.Path(workdir)
    for left in (f"{bench}_wave.txt", f"{bench}_state.ic"):
        (workdir / left).unlink(missing_ok=True)
    figs = run_deck(deck_text(bench, header, netlist, params, state=state), workdir, name)
    wave = workdir / f"{name}_wave.txt"
    shutil.copy(workdir / f"{bench}_wave.txt", wave)
    state_file = workdir / f"{name}_state.ic"
    t_end = t0 + save_state(workdir / f"{bench}_state.ic", state_file)
    return Run(name, figs, shift(load_wave(wave, columns), t0), state_file, t_end)


SNAP_FROM_S = 0.4e-6
PREFIX_STOP_S = 0.9e-6
PREFIX_AFTER_S = 20e-9


def param(x):
    """A time or level as a .param value."""
    return f"{x:.9e}" if isinstance(x, float) else x


class Cases:
    """One corner's cases of benches/BENCH.sp, all going on from one prefix.

    The prefix runs from the deck's own start (the oscillating state as in count)
    to PREFIX_AFTER_S after the first CLK rise from SNAP_FROM_S, a quiet instant
    in CLK's high phase; the deck ends a run so when its tsnap and tafter say.
    Its last whole period is the reference period, settled: the first period
    from the count start is 0.13% long at tt, the third within 0.011% (the
    settle bench's 0.4 us). That period and the prefix's CLK edges place the
    cases' timed events: a case goes on exactly as the prefix would have, so
    CLK's next edges come where that period puts them, to a few tens of ps.
    The deck's waveform has CLK in its second column.
    """

    def __init__(self, bench, setting, params, columns, base):
        self.bench, self.setting, self.columns = bench, setting, columns
        self.params = dict(params, **{k: param(v) for k, v in base.items()})
        run = self.run(f"{bench}_prefix", tsnap=SNAP_FROM_S, tafter=PREFIX_AFTER_S,
                       tstop=PREFIX_STOP_S)
        self.vdd_v, = require(run.figs, ["vdd_v"])
        self.prefix = run
        t, clk = run.wave[:, 0], run.wave[:, 1]
        rises = rising_edges(t, clk, 0.5 * self.vdd_v)
        falls = falling_edges(t, clk, 0.5 * self.vdd_v)
        if len(rises) < 2 or not len(falls[falls < rises[-1]]) or run.t_end - rises[-1] > 1.5 * PREFIX_AFTER_S:
            raise StateError("the prefix did not end just after a CLK rise")
        self.t0 = run.t_end
        self.period = rises[-1] - rises[-2]
        # CLK's next rise and fall after the prefix, on the cases' time (from t0)
        self.rise1 = rises[-1] + self.period - self.t0
        self.fall1 = falls[falls < rises[-1]][-1] + self.period - self.t0

    def spec(self, name, **p):
        """(name, the run's parameters): the bench's base with `p`."""
        unknown = set(p) - set(self.params)
        if unknown:
            raise StateError(f"parameters {sorted(unknown)} are not in the bench's base")
        return name, dict(self.params, **{k: param(v) for k, v in p.items()})

    def runs(self, specs, state=None, t0=0.0):
        """[Run] of (name, params) specs, each from the same saved state."""
        return [run(self.bench, self.setting, name, params, self.columns, state=state, t0=t0)
                for name, params in specs]

    def run(self, name, state=None, t0=0.0, **p):
        return self.runs([self.spec(name, **p)], state=state, t0=t0)[0]

    def play(self, cases):
        """Cases, each a list of specs, the first from the prefix's state and each
        other from the end of the one before. [[Run]]."""
        out = []
        for case in cases:
            runs = self.runs(case[:1], state=self.prefix.state, t0=self.t0)
            for spec in case[1:]:
                runs += self.runs([spec], state=runs[-1].state, t0=runs[-1].t_end)
            out.append(runs)
        return out

    def record(self, runs, name=None):
        """The prefix's and `runs`' waveforms joined; written to NAME in the run folder if given."""
        d = join([self.prefix.wave] + [r.wave for r in runs])
        if name:
            np.savetxt(pathlib.Path(self.setting[0]) / name, d)
        return d
