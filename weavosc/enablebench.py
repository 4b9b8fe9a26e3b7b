"""The enable bench: EN's fall at several phases of the period, and one start a corner.

    python3 -m weavosc.enablebench

Each stop is a short run of benches/enable.sp from the oscillating state (DR-29):
EN falls `dly` after the first CLK rise (edge 1) or fall (edge 0) from 0.3 us. At
tt the eight phases are 0, 16, 32 and 48 ns after a rise and after a fall (a period
is about 125 ns); at slow and fast the two phases that tt finds worst (design
notes): EN falling with CLK's rise, where the sampling latch decides, and with its
fall, where HOLD meets the latch's own transition. The start is the run of the
first phase continued: EN rises again at 1.5 us, from the off state that the stop
left, and the run goes on 7 us. Figures (weavosc.enable): per phase, and the worst
over the phases; the start's. The start's waveforms stay in enable_start_wave.txt
for the datasheet's plot.
"""

import os
import shutil
import sys

from . import enable
from .deckbench import deck_text, row_params, signoff_setting
from .figures import FigureError, require
from .spice import SimulationError, run_deck

ALL_PHASES = [(1, 0), (1, 16e-9), (1, 32e-9), (1, 48e-9),
              (0, 0), (0, 16e-9), (0, 32e-9), (0, 48e-9)]
WORST_PHASES = [(1, 0), (0, 0)]
STOP_TSTOP = 0.9e-6
T_ON = 1.5e-6
START_RUN = 7e-6


def phases(corner):
    return ALL_PHASES if corner == "tt" else WORST_PHASES


def run_one(workdir, header, netlist, params, k, edge, dly, start):
    p = dict(params, edge=edge, dly=f"{dly:g}")
    if start:
        p.update(ton=f"{T_ON:g}", tstop=f"{T_ON + START_RUN:g}")
    else:
        p.update(ton="0", tstop=f"{STOP_TSTOP:g}")
    figs = run_deck(deck_text("enable", header, netlist, p), workdir, f"enable_p{k}")
    vdd_v, = require(figs, ["vdd_v"])
    wave = workdir / "enable_wave.txt"
    out = enable.figures(wave, vdd_v, start=start)
    shutil.copy(wave, workdir / ("enable_start_wave.txt" if start else f"enable_p{k}_wave.txt"))
    return out


def main(argv):
    params = row_params(os.environ)
    try:
        workdir, header, netlist = signoff_setting()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as exc:
        print(f"enable bench: missing signoff setting {exc}", file=sys.stderr)
        return 2
    results = []
    try:
        for k, (edge, dly) in enumerate(phases(corner)):
            figs = run_one(workdir, header, netlist, params, k, edge, dly, start=(k == 0))
            results.append(figs)
            for name in ("stop_periods", "stop_min_pulse_pct"):
                print(f"{name}_p{k} = {figs[name]:.10g}")
            print(f"phase_p{k}_ns = {1e9 * dly:.10g}")
            print(f"edge_p{k} = {edge}")
    except (SimulationError, FigureError, enable.EnableError, OSError, ValueError) as exc:
        print(f"enable bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"stop_periods = {max(r['stop_periods'] for r in results):.10g}")
    print(f"stop_min_pulse_pct = {min(r['stop_min_pulse_pct'] for r in results):.10g}")
    print(f"stop_period_ns = {results[0]['stop_period_ns']:.10g}")
    for name in ("first_edge_us", "start_min_pulse_pct", "settle5_error_pct",
                 "settle_1pct_us", "start_freq_mhz"):
        print(f"{name} = {results[0][name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
