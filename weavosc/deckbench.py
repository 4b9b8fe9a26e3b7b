"""Run a whole-oscillator deck of benches/ as a signoff command bench.

    python3 -m weavosc.deckbench BENCH [NAME=VALUE ...]

The deck is benches/BENCH.sp, run exactly as signoff would run it (its
$SIGNOFF_HEADER with models, corner, temperature, supply and seed, then the
cells of $SIGNOFF_NETLIST, then the deck, then each row parameter signoff
sets, such as code or tramp, as a last .param, after the command's own
NAME=VALUE .params), except that a run stopped by
ngspice's 'timestep too small' is repeated with a scaled largest step (see
weavosc.spice.run_deck). Prints every figure the deck prints, for the
startup bench the start's figures from its waveforms (weavosc.startup), and
for the offcur bench those of the start from EN's rise (weavosc.enable).
"""

import os
import pathlib
import sys

from . import enable, startup
from .figures import FigureError, require
from .spice import SimulationError, deck_body, run_deck

# signoff's own settings; any other SIGNOFF_<NAME> is a row parameter
_SETTINGS = {"HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP",
             "SEED", "RES", "CAP", "HBT"}


def row_params(environ):
    """{name: value} of the row parameters signoff passes in SIGNOFF_<NAME>."""
    return {k[len("SIGNOFF_"):].lower(): v for k, v in sorted(environ.items())
            if k.startswith("SIGNOFF_") and k[len("SIGNOFF_"):] not in _SETTINGS and v != ""}


def deck_text(bench, header, netlist, params, temp_c=None, state=None):
    """benches/BENCH.sp after signoff's header and cells, each of `params` as a
    last .param (the last .param wins), `.temp temp_c` if one is given, and the
    .ic lines of a saved node state (weavosc.segments) if one is given, after the
    deck's own (the last .ic of a node wins)."""
    lines = [f"weavosc {bench} bench run (written by weavosc/deckbench.py)",
             f".include {header}", f".include {netlist}", deck_body(bench)]
    lines += [f".param {k}={v}" for k, v in params.items()]
    if temp_c is not None:
        lines.append(f".temp {temp_c:g}")
    if state is not None:
        lines.append(f".include {state}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def signoff_setting():
    """(run folder, header, netlist) that signoff gives a command bench; KeyError if one is missing."""
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"])


def main(argv):
    if len(argv) < 2 or not all("=" in a for a in argv[2:]):
        print("usage: python3 -m weavosc.deckbench BENCH [NAME=VALUE ...]", file=sys.stderr)
        return 2
    bench = argv[1]
    params = dict(a.split("=", 1) for a in argv[2:])
    params.update(row_params(os.environ))
    try:
        workdir, header, netlist = signoff_setting()
    except KeyError as exc:
        print(f"{bench} bench: missing signoff setting {exc}", file=sys.stderr)
        return 2
    try:
        figs = run_deck(deck_text(bench, header, netlist, params),
                        workdir, bench)
    except (SimulationError, OSError) as exc:
        print(f"{bench} bench failed: {exc}", file=sys.stderr)
        return 1
    if bench == "startup":
        try:
            tramp_s, = require(figs, ["tramp_s"])
            figs.update(startup.figures(workdir / "startup_wave.txt", tramp_s))
        except (FigureError, ValueError, OSError) as exc:
            print(f"{bench} bench failed: {exc}", file=sys.stderr)
            return 1
    if bench == "offcur":
        try:
            vdd_v, = require(figs, ["vdd_v"])
            t, clk, en = enable.read(workdir / "offcur_wave.txt")
            figs.update(enable.start_figures(t, clk, en, 0.5 * vdd_v))
        except (FigureError, ValueError, OSError) as exc:
            print(f"{bench} bench failed: {exc}", file=sys.stderr)
            return 1
    for name, value in figs.items():
        if isinstance(value, float):
            print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
