"""The settle bench (signoff command bench `settle`, design review DR-17).

From exactly the start that the trim runs use (benches/count.sp, weavosc.count,
on the cells with weavosc_en as its static loads, weavosc.enstatic) it runs the macro long at codes 0, 64 and 127 and compares the four-period
count after TSETTLE_S with a 16-period count from TLATE_S.

Prints settle_error_pct (the largest |f_count / f_late - 1| in percent over the
three codes) and, for each code, settle_error_pct_cN and freq_mhz_cN.
"""

import sys

from . import count, enstatic
from .deckbench import deck_text, signoff_setting
from .figures import FigureError, require
from .spice import SimulationError, run_deck

CODES = (0, 64, 127)


def main():
    try:
        workdir, header, netlist = signoff_setting()
    except KeyError as exc:
        print(f"settle bench: missing signoff setting {exc}", file=sys.stderr)
        return 2
    worst = 0.0
    try:
        cells = enstatic.static_netlist(netlist, workdir)
        for code in CODES:
            figs = run_deck(deck_text("count", header, cells, count.params(code, late=True)),
                            workdir, f"settle_c{code}")
            f8, flate, code_read = require(figs, ["freq_mhz", "freq_late_mhz", "code"])
            if code_read != code:
                raise SimulationError(f"ran code {code_read}, asked {code}")
            err = 100.0 * abs(f8 / flate - 1.0)
            worst = max(worst, err)
            print(f"settle_error_pct_c{code} = {err:.6f}")
            print(f"freq_mhz_c{code} = {flate:.6f}")
    except (SimulationError, FigureError, enstatic.StaticEnError, OSError) as exc:
        print(f"settle bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"settle_error_pct = {worst:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
