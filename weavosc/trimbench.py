"""The trim bench (signoff command bench `trim`).

For one process corner or mismatch sample it does what production does, in
simulation: it counts the frequency at two codes at 27 C and 1.2 V, solves the
linear half-period line for 8 MHz, verifies the rounded code (and, when that
misses by more than half a step, the neighbour toward 8 MHz, keeping the
better), then measures the chosen code at the row's supply and temperature.

Every run is one count of benches/count.sp (weavosc.count: the macro started
as it oscillates, eight periods counted after the settling that the settle
bench measures). Every run includes the same $SIGNOFF_HEADER (models, corner,
seed) and $SIGNOFF_NETLIST (cells); trim runs append only `.param vdd=1.2`
and `.temp 27`, every run only the count's own .params, so all draw the same
mismatch.
Each run reads its own temperature and supply back from the simulation
(design review DR-8); the bench exits non-zero if one is not what it asked.

Prints, as figures: freq_error_pct, code, trim_temp_c, trim_vdd_v,
meas_temp_c, meas_vdd_v, trim_freq_error_pct (at 27 C, 1.2 V).
"""

import os
import pathlib
import sys

from . import count, trimline
from .deckbench import deck_text
from .figures import require
from .spice import SimulationError, run_deck

TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.2
COUNT_CODES = (40, 104)
TEMP_TOL_C = 0.01
VDD_TOL_V = 1e-3


def _deck(header, netlist, code, trim_point):
    params = count.params(code)
    temp = None
    if trim_point:
        params["vdd"] = f"{TRIM_VDD_V:g}"
        temp = TRIM_TEMP_C
    return deck_text("count", header, netlist, params, temp)


class Bench:
    def __init__(self, workdir, header, netlist, log):
        self.workdir, self.header, self.netlist, self.log = workdir, header, netlist, log
        self.readback = []  # (what, temp asked, temp read, vdd asked, vdd read)

    def run(self, code, trim_point, temp_c, vdd_v):
        name = f"{'trim' if trim_point else 'meas'}_c{code}"
        figs = run_deck(_deck(self.header, self.netlist, code, trim_point),
                        self.workdir, name)
        freq, temp, vdd, code_read = require(
            figs, ["freq_mhz", "temp_c", "vdd_v", "code"])
        self.readback.append((name, temp_c, temp, vdd_v, vdd))
        self.log.write(f"{name}: freq {freq:.6f} MHz, read {temp:.4f} C, "
                       f"{vdd:.5f} V, code {code_read:g}\n")
        if abs(code_read - code) > 1e-6:
            raise SimulationError(f"{name}: ran code {code_read}, asked {code}")
        return freq * 1e6, temp, vdd

    def wrong_points(self):
        return [r for r in self.readback
                if abs(r[2] - r[1]) > TEMP_TOL_C or abs(r[4] - r[3]) > VDD_TOL_V]


def trim(bench):
    """Trim at 27 C, 1.2 V; returns (code, frequency there in Hz)."""
    at = (TRIM_TEMP_C, TRIM_VDD_V)
    (c1, c2) = COUNT_CODES
    f1, _, _ = bench.run(c1, True, *at)
    f2, _, _ = bench.run(c2, True, *at)
    real = trimline.solve(c1, f1, c2, f2)
    code = trimline.nearest_code(real)
    bench.log.write(f"line through codes {c1}, {c2}: 8 MHz at code {real:.3f}\n")
    f = {c1: f1, c2: f2}
    if code not in f:
        f[code] = bench.run(code, True, *at)[0]
    # one more step toward 8 MHz where the verified code misses by more than
    # half an ordinary step (a wide carry step can leave the best code there)
    if abs(trimline.error_pct(f[code])) > 0.5 * trimline.step_pct(c1, f1, c2, f2, code):
        other = trimline.neighbour(code, f[code])
        if other is not None:
            if other not in f:
                f[other] = bench.run(other, True, *at)[0]
            if abs(trimline.error_pct(f[other])) < abs(trimline.error_pct(f[code])):
                code = other
    return code, f[code]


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
            bench = Bench(workdir, header, netlist, log)
            code, f_trim = trim(bench)
            f_meas, t_read, v_read = bench.run(code, False, temp_c, vdd_v)
        except (SimulationError, trimline.TrimError, ValueError) as exc:
            log.write(f"failed: {exc}\n")
            print(f"trim bench failed: {exc}", file=sys.stderr)
            return 1
        trim_rows = [r for r in bench.readback if r[0].startswith("trim")]
        worst_t = max(trim_rows, key=lambda r: abs(r[2] - r[1]))
        worst_v = max(trim_rows, key=lambda r: abs(r[4] - r[3]))
        print(f"freq_error_pct = {trimline.error_pct(f_meas):.5f}")
        print(f"trim_freq_error_pct = {trimline.error_pct(f_trim):.5f}")
        print(f"code = {code}")
        print(f"trim_temp_c = {worst_t[2]:.4f}")
        print(f"trim_vdd_v = {worst_v[4]:.5f}")
        print(f"meas_temp_c = {t_read:.4f}")
        print(f"meas_vdd_v = {v_read:.5f}")
        wrong = bench.wrong_points()
        if wrong:
            for r in wrong:
                msg = (f"{r[0]} ran at {r[2]:.4f} C and {r[4]:.5f} V; "
                       f"asked {r[1]:g} C and {r[3]:g} V")
                log.write(msg + "\n")
                print("trim bench: " + msg, file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
