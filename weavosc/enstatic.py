"""weavosc_en seen as its static loads in the count decks, and the bench that bounds it.

With EN high weavosc_en's outputs are static and its inputs only load CLK and
the bank's gate line; in a count its switching costs 44% of the simulation
(design notes 82). The trim and settle benches therefore run the count deck
on signoff's cells with weavosc_en replaced by benches/en_static.spice (its
measured output resistances and input charge), written beside the run as
cells_static_en.spice. The bench

    python3 -m weavosc.enstatic

runs the count at code 64 on both netlists and prints static_en_error_pct,
|f_static / f_whole - 1| in percent, with both frequencies.
"""

import pathlib
import re
import sys

from . import count
from .deckbench import deck_text, signoff_setting
from .figures import FigureError, require
from .spice import SimulationError, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
STATIC = ROOT / "benches" / "en_static.spice"
_BLOCK = re.compile(r"^\.subckt\s+weavosc_en\s.*?^\.ends\b[^\n]*\n", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class StaticEnError(RuntimeError):
    """The cells file does not hold exactly one weavosc_en."""


def static_netlist(netlist, workdir):
    """signoff's cells file with weavosc_en replaced by its static loads; the new path."""
    text = pathlib.Path(netlist).read_text()
    blocks = _BLOCK.findall(text)
    if len(blocks) != 1:
        raise StaticEnError(f"{netlist}: {len(blocks)} weavosc_en subcircuits, expected 1")
    stub = "".join(l + "\n" for l in STATIC.read_text().splitlines() if not l.startswith("*"))
    out = pathlib.Path(workdir) / "cells_static_en.spice"
    out.write_text(_BLOCK.sub(lambda m: stub, text))
    return str(out)


def main():
    try:
        workdir, header, netlist = signoff_setting()
    except KeyError as exc:
        print(f"enstatic bench: missing signoff setting {exc}", file=sys.stderr)
        return 2
    try:
        f = {}
        for name, cells in (("whole", netlist), ("static", static_netlist(netlist, workdir))):
            figs = run_deck(deck_text("count", header, cells, count.params(64)), workdir,
                            f"count_{name}")
            f[name], = require(figs, ["freq_mhz"])
    except (SimulationError, FigureError, StaticEnError, OSError) as exc:
        print(f"enstatic bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"freq_whole_mhz = {f['whole']:.10g}")
    print(f"freq_static_mhz = {f['static']:.10g}")
    print(f"static_en_error_pct = {100 * abs(f['static'] / f['whole'] - 1):.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
