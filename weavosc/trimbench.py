"""The trim bench (signoff command bench `trim`).

For one process corner or mismatch sample it does what production does, in
simulation, with the production procedure itself (weavosc.trim): it counts the
frequency at the line codes at 27 C and 1.2 V, writes each count as the
tester's frequency counter would read it to trim_counts.csv in the run
folder, and lets weavosc.trim read that file: it names the codes to verify
(the solved code and both neighbours), which are counted and added, and then
decides the code or refuses the die. The chosen code is then measured at the
row's supply and temperature. A refusal fails the bench.

Every run is one count of benches/count.sp (weavosc.count: the macro started
as it oscillates, four periods counted after the settling that the settle
bench measures). A count ends after 5.5 periods of a frequency it is known to
exceed: the lowest a count may meet for the first line code, then 0.9 of what
the counts made so far predict (the trim line, or the chosen code's count for
the measurement); a count that ends too early is run again to the full
length. Every run includes the same $SIGNOFF_HEADER (models, corner,
seed) and $SIGNOFF_NETLIST (cells), with weavosc_en, static while EN is high,
as its measured loads (weavosc.enstatic; the enstatic bench bounds the
difference); trim runs append only `.param vdd=1.2`
and `.temp 27`, every run only the count's own .params, so all draw the same
mismatch.
Each run reads its own temperature and supply back from the simulation
(design review DR-8); the bench exits non-zero if one is not what it asked.

Prints, as figures: freq_error_pct, code, trim_temp_c, trim_vdd_v,
meas_temp_c, meas_vdd_v, trim_freq_error_pct (simulated, at 27 C, 1.2 V),
trim_verified_error_pct (from the counts, as the procedure judged it),
trim_solved_code, trim_counts (trim runs made).
"""

import math
import os
import pathlib
import sys

from . import count, enstatic, trimline
from . import trim as procedure
from .deckbench import deck_text
from .figures import FigureError, require
from .spice import SimulationError, run_deck

TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.2
TEMP_TOL_C = 0.01
VDD_TOL_V = 1e-3
# the tester's counter: 4096 cycles of 1 MHz, 32768 counts at 8 MHz (about
# 30 ppm a count); the 16-bit counter saturates at 16 MHz in this window
COUNT_WINDOW = 4096
COUNT_REF_HZ = 1.0e6
COUNTS_FILE = "trim_counts.csv"


def _deck(header, netlist, code, trim_point, f_min_hz=None):
    params = count.params(code, f_min_hz=f_min_hz)
    temp = None
    if trim_point:
        params["vdd"] = f"{TRIM_VDD_V:g}"
        temp = TRIM_TEMP_C
    return deck_text("count", header, netlist, params, temp)


class Bench:
    def __init__(self, workdir, header, netlist, log):
        self.workdir, self.header, self.netlist, self.log = workdir, header, netlist, log
        self.readback = []  # (what, temp asked, temp read, vdd asked, vdd read)

    def run(self, code, trim_point, temp_c, vdd_v, f_min_hz=None):
        name = f"{'trim' if trim_point else 'meas'}_c{code}"
        try:
            figs = run_deck(_deck(self.header, self.netlist, code, trim_point, f_min_hz),
                            self.workdir, name)
            freq, temp, vdd, code_read = require(
                figs, ["freq_mhz", "temp_c", "vdd_v", "code"])
        except (SimulationError, FigureError) as exc:
            if f_min_hz is None:
                raise SimulationError(str(exc)) from None
            self.log.write(f"{name}: ended before its ninth rise ({exc}); run again to the full length\n")
            return self.run(code, trim_point, temp_c, vdd_v)
        self.readback.append((name, temp_c, temp, vdd_v, vdd))
        self.log.write(f"{name}: freq {freq:.6f} MHz, read {temp:.4f} C, "
                       f"{vdd:.5f} V, code {code_read:g}\n")
        if abs(code_read - code) > 1e-6:
            raise SimulationError(f"{name}: ran code {code_read}, asked {code}")
        return freq * 1e6, temp, vdd

    def wrong_points(self):
        return [r for r in self.readback
                if abs(r[2] - r[1]) > TEMP_TOL_C or abs(r[4] - r[3]) > VDD_TOL_V]


def counter_reading(code, freq_hz):
    """The counter file's line for a clock of freq_hz: whole cycles in the
    window, saturating at 65535 with the overflow flag; never stalled."""
    n = math.floor(freq_hz * COUNT_WINDOW / COUNT_REF_HZ)
    return (f"{code},{min(n, procedure.COUNT_MAX)},{COUNT_WINDOW},{COUNT_REF_HZ:g},"
            f"{int(n > procedure.COUNT_MAX)},0")


def trim(bench, counts_path):
    """Trim at 27 C, 1.2 V by weavosc.trim; returns its Decision, the simulated
    frequency of the chosen code in Hz and the number of trim runs. Raises
    weavosc.trim.Refusal where the procedure refuses."""
    at = (TRIM_TEMP_C, TRIM_VDD_V)
    f = {}
    with open(counts_path, "w") as out:
        out.write("# trim bench: counts of the simulated clock at 27 C, 1.2 V, "
                  f"floor(f * {COUNT_WINDOW} / {COUNT_REF_HZ:g} Hz)\n{procedure.HEADER}\n")

    def count_at(codes, f_min):
        for code in codes:
            f[code] = bench.run(code, True, *at, f_min_hz=f_min(code))[0]
            with open(counts_path, "a") as out:
                out.write(counter_reading(code, f[code]) + "\n")

    # the first line code at full length; a higher code runs faster
    c1, c2 = procedure.LINE_CODES
    count_at([c1], lambda c: None)
    count_at([c2], lambda c: f[c1])
    step = procedure.decide_file(counts_path)
    if isinstance(step, procedure.Plan):
        line_codes = ", ".join(map(str, procedure.LINE_CODES))
        bench.log.write(f"line through codes {line_codes}: 8 MHz at code {step.solved:.3f}; "
                        f"next = {' '.join(map(str, step.codes))}\n")
        t0, slope = trimline.line(c1, f[c1], c2, f[c2])
        count_at(step.codes, lambda c: count.F_MARGIN * 0.5 / (t0 + slope * c))
        step = procedure.decide_file(counts_path)
    if not isinstance(step, procedure.Decision):
        raise procedure.Refusal(f"still asks for codes {step.codes} after the verify counts")
    bench.log.write(f"code = {step.code}, verified error {step.error_pct:+.5f}% "
                    f"(bound {step.bound_pct:.5f}%)\n")
    return step, f[step.code], len(f)


def main():
    try:
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd_v = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        print(f"trim bench: missing or bad signoff setting: {exc}", file=sys.stderr)
        return 2
    with open(workdir / "trim_log.txt", "w") as log:
        try:
            # weavosc_en as its static loads (weavosc.enstatic, design notes 82)
            bench = Bench(workdir, header, enstatic.static_netlist(netlist, workdir), log)
            decision, f_trim, runs = trim(bench, workdir / COUNTS_FILE)
            code = decision.code
            f_meas, t_read, v_read = bench.run(code, False, temp_c, vdd_v,
                                               f_min_hz=count.F_MARGIN * f_trim)
        except procedure.Refusal as exc:
            log.write(f"refused by the trim procedure: {exc}\n")
            print(f"trim bench: refused by the trim procedure: {exc}", file=sys.stderr)
            report_wrong_points(bench, log)
            return 1
        except (SimulationError, trimline.TrimError, ValueError, enstatic.StaticEnError, OSError) as exc:
            log.write(f"failed: {exc}\n")
            print(f"trim bench failed: {exc}", file=sys.stderr)
            return 1
        trim_rows = [r for r in bench.readback if r[0].startswith("trim")]
        worst_t = max(trim_rows, key=lambda r: abs(r[2] - r[1]))
        worst_v = max(trim_rows, key=lambda r: abs(r[4] - r[3]))
        print(f"freq_error_pct = {trimline.error_pct(f_meas):.5f}")
        print(f"trim_freq_error_pct = {trimline.error_pct(f_trim):.5f}")
        print(f"trim_verified_error_pct = {decision.error_pct:.5f}")
        print(f"trim_solved_code = {decision.solved:.3f}")
        print(f"trim_counts = {runs}")
        print(f"code = {code}")
        print(f"trim_temp_c = {worst_t[2]:.4f}")
        print(f"trim_vdd_v = {worst_v[4]:.5f}")
        print(f"meas_temp_c = {t_read:.4f}")
        print(f"meas_vdd_v = {v_read:.5f}")
        if report_wrong_points(bench, log):
            return 1
    return 0


def report_wrong_points(bench, log):
    """Log and print each run made off its asked point (DR-8); True if any."""
    wrong = bench.wrong_points()
    for r in wrong:
        msg = (f"{r[0]} ran at {r[2]:.4f} C and {r[4]:.5f} V; "
               f"asked {r[1]:g} C and {r[3]:g} V")
        log.write(msg + "\n")
        print("trim bench: " + msg, file=sys.stderr)
    return bool(wrong)


if __name__ == "__main__":
    sys.exit(main())
