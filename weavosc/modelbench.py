"""The model bench (signoff command bench `model`, design review DR-10).

At the corner it sets the real-number model's parameters from block runs,
runs the model in Icarus at codes 0, 64 and 127, counts the whole macro on
transistors at the same codes, and prints the worst difference.

Block runs:
- benches/model_bias.sp (DC): the reference, the mirror bank and R_T at codes
  127 and 127 - 2^k, with I_TH read in series with R_T; R_FIX = R_T(127) and
  segment k = R_T(127 - 2^k) - R_FIX. The charging leg's current is swept
  over the ramp's range: I_CH is its mean over a ramp from 0 V to V_TH(64)
  (V_TH over the integral of dV / I).
- benches/model_ramp.sp (transient): the macro with R_T replaced by a source
  at the model's V_TH, at codes 0, 64 and 127: the slope over 20..80% of V_TH
  on the loaded node gives C_EFF = I_CH / (dV/dt), and T_D runs from that line
  meeting V_TH to the next ramp's line leaving 0 V (design notes 48).

Prints freq_error_pct (of the three codes, the error of largest magnitude,
model against transistors), the error and both frequencies at each code, and
the model's parameters. Writes model_params.txt (the iverilog -P settings) in
the run folder.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import count
from .deckbench import deck_text, signoff_setting
from .figures import FigureError, require
from .spice import ROOT, SimulationError, run_deck

CODES = (0, 64, 127)
SEG_CODES = tuple(127 - (1 << k) for k in range(7))
MODEL = ROOT / "model" / "weavosc.sv"
FREQ_TB = ROOT / "tb" / "weavosc_model_freq_tb.sv"
TB_TOP = "weavosc_model_freq_tb"


class ModelError(RuntimeError):
    """The model could not be built or run, or printed no frequency."""


def bias(workdir, header, netlist, code):
    """(V_TH, I_TH, V(IREF), I_CH sweep as (v, i)) of one DC run at `code`."""
    figs = run_deck(deck_text("model_bias", header, netlist, {"code": str(code)}),
                    workdir, f"model_bias_c{code}")
    vth, ith, code_read = require(figs, ["vth_v", "ith_a", "code"])
    if code_read != code:
        raise SimulationError(f"bias run ran code {code_read}, asked {code}")
    sweep = np.loadtxt(workdir / "model_ich.txt")
    return vth, ith, sweep[:, 0], sweep[:, 1]


def mean_current(v, i, vth):
    """The current that charges a capacitor from 0 V to vth in the same time."""
    vv = np.linspace(0.0, vth, 401)
    return vth / np.trapezoid(1.0 / np.interp(vv, v, i), vv)


def ramp(workdir, header, netlist, code, vth):
    """(slope in V/s, T_D in s, T_D at the node in s) of the ramp run at V_TH."""
    params = {"vth": f"{vth:.9g}", "tsettle": f"{count.TSETTLE_S:.4g}"}
    figs = run_deck(deck_text("model_ramp", header, netlist, params),
                    workdir, f"model_ramp_c{code}")
    sa, sb, tda, tdb, tde = require(figs, ["slope_a", "slope_b", "td_a", "td_b", "td_edge"])
    return 0.5 * (sa + sb), 0.5 * (tda + tdb), tde


def transistors(workdir, header, netlist, code):
    """The macro's frequency in Hz at `code`, one count of benches/count.sp."""
    figs = run_deck(deck_text("count", header, netlist, count.params(code)),
                    workdir, f"model_count_c{code}")
    freq, code_read = require(figs, ["freq_mhz", "code"])
    if code_read != code:
        raise SimulationError(f"count ran code {code_read}, asked {code}")
    return freq * 1e6


def parameters(workdir, header, netlist):
    """The model's parameters at this corner, from the block runs."""
    p = {}
    runs = {c: bias(workdir, header, netlist, c) for c in (127,) + SEG_CODES}
    rt = {c: r[0] / r[1] for c, r in runs.items()}
    p["R_FIX"] = rt[127]
    for k, c in enumerate(SEG_CODES):
        p[f"R_SEG{k}"] = rt[c] - rt[127]
    p["I_TH"] = float(np.mean([r[1] for r in runs.values()]))
    vth = {c: p["I_TH"] * r_trim(p, c) for c in CODES}
    v, i = runs[127][2], runs[127][3]
    p["I_CH"] = mean_current(v, i, vth[64])
    table = {}
    for c in CODES:
        slope, t_d, t_edge = ramp(workdir, header, netlist, c, vth[c])
        table[c] = (vth[c], p["I_CH"] / slope, t_d, t_edge)
    for c, tag in ((127, "LO"), (64, "MID"), (0, "HI")):
        p[f"VTH_{tag}"], p[f"C_{tag}"], p[f"TD_{tag}"], _ = table[c]
    return p, table


def r_trim(p, code):
    """R_T(code) as the model forms it."""
    return p["R_FIX"] + sum(p[f"R_SEG{k}"] for k in range(7) if not (code >> k) & 1)


def run_model(workdir, p, codes, vdd_v, name="model"):
    """{code: frequency in Hz} of the model in Icarus with parameters p."""
    vvp = workdir / f"{name}.vvp"
    sets = [f"-P{TB_TOP}.{k}={v:.10g}" for k, v in sorted(p.items())]
    sets.append(f"-P{TB_TOP}.VDD_V={vdd_v:.6g}")
    (workdir / f"{name}_params.txt").write_text("\n".join(sets) + "\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sets, str(MODEL), str(FREQ_TB)],
                           capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise ModelError(f"iverilog: {build.stderr.strip() or build.returncode}")
    args = [f"+codes={len(codes)}"] + [f"+c{k}={c}" for k, c in enumerate(codes)]
    run = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"vvp exited {run.returncode}: {run.stderr.strip()}")
    found = dict((int(c), float(f)) for c, f in
                 re.findall(r"^freq_hz_c(\d+) = (\S+)$", run.stdout, re.MULTILINE))
    missing = [c for c in codes if c not in found]
    if missing:
        raise ModelError(f"the model printed no frequency at codes {missing}")
    return found


def main():
    try:
        workdir, header, netlist = signoff_setting()
        vdd_v = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        print(f"model bench: missing or bad signoff setting {exc}", file=sys.stderr)
        return 2
    try:
        p, table = parameters(workdir, header, netlist)
        f_model = run_model(workdir, p, CODES, vdd_v)
        f_tran = {c: transistors(workdir, header, netlist, c) for c in CODES}
    except (SimulationError, FigureError, ModelError, OSError, ValueError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        return 1
    errors = {c: 100.0 * (f_model[c] / f_tran[c] - 1.0) for c in CODES}
    worst = max(errors.values(), key=abs)
    print(f"freq_error_pct = {worst:.5f}")
    for c in CODES:
        vth, c_eff, t_d, t_edge = table[c]
        print(f"freq_error_pct_c{c} = {errors[c]:.5f}")
        print(f"model_freq_mhz_c{c} = {f_model[c] / 1e6:.6f}")
        print(f"tran_freq_mhz_c{c} = {f_tran[c] / 1e6:.6f}")
        print(f"vth_mv_c{c} = {vth * 1e3:.4f}")
        print(f"c_eff_pf_c{c} = {c_eff * 1e12:.5f}")
        print(f"t_d_ns_c{c} = {t_d * 1e9:.4f}")
        print(f"t_d_edge_ns_c{c} = {t_edge * 1e9:.4f}")
    print(f"i_ch_ua = {p['I_CH'] * 1e6:.5f}")
    print(f"i_th_ua = {p['I_TH'] * 1e6:.5f}")
    print(f"r_fix_kohm = {p['R_FIX'] / 1e3:.5f}")
    print(f"r_lsb_ohm = {p['R_SEG0']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
