"""The jitter bench (signoff command bench `jitter`): period jitter, an estimate from .noise.

    python3 -m weavosc.jitterbench

Not a transient measurement: the noise at each decision, from .noise at the
blocks' real operating point, over the ramp slope, two decisions a period.

1. benches/jitter_ramp.sp, one half period of the macro from the trim runs'
   start at code 64: the slope on the loaded timing node (20..80% of V_TH),
   the comparator's averaging time t_c (CA crossing V_TH to SA) and the
   decision delay t_d (to the reset edge).
2. The code whose half period C V_TH / I_CH + t_d is nearest 62.5 ns (8 MHz),
   from V_TH(64) and R_T(code) = R_FIX + (127 - code) R_LSB, so that the
   estimate is taken where the trimmed clock runs.
3. benches/jitter.sp at that code: comparator A at its trip point with the
   real V_TH node on INN, leg A held at V_TH, CB held by its reset; the
   per-device spectra at X, VTH, I_CH and CB, and the complex transfer of a
   gate-line test current to V_TH and I_CH.

The noise n at a decision is that of V(CA) - V(VTH) as the comparator sees
it, and each group of devices reaches it its own way (s the slope, C = I_CH/s):
- comparator: its own devices at X, where its first stage integrates,
  referred to INP (held flat above 1/(2 t_c));
- threshold: V(VTH) from R_T's rppd, the switches, the I_TH leg;
- charging: leg A's own devices, integrated on C over the ramp, T_r = V_TH/s:
  |H| = T_r sinc(f T_r) / C;
- reference: the gate line's noise (reference, mirror input and cascode bias)
  reaches I_CH and I_TH alike; it moves CA through the ramp and VTH through
  rho = V_TH/I_CH from the test current, H = (1 - e^{-jwT_r})/(jwC) - rho,
  which cancels where 1/RC does (correlation taken in full, with its phase);
- reset: the kT/C that CB's closed reset leaves on the cap, sampled at release.
All but the reset sample pass the comparator's averaging, sinc(f t_c).

Band: the period jitter here is the cycle-to-cycle jitter over sqrt(2), the
part of a period not shared with its neighbour, so noise that moves
consecutive periods alike (wander) drops out: each spectrum is weighted by
2 sin^2(pi f T), zero at DC and at multiples of f_clk, 1 on average above.
Two decisions a period: independent per side (comparators, legs, resets) adds
2, shared by both (threshold, reference) |1 + e^{-jwT/2}|^2 = 4 cos^2(pi f T/2).

Prints period_jitter_ps and its parts comparator_ps, threshold_ps,
charging_ps, reference_ps, reset_ps, rppd_share_pct (R_T's rppd devices'
share of the variance), and the operating point it used.
"""

import math
import pathlib
import sys

import numpy as np

from .deckbench import deck_text, signoff_setting
from .figures import FigureError, require
from .spice import SimulationError, run_deck

F_TARGET_HZ = 8.0e6
CODE_RAMP = 64
# weavosc_rtrim's line (architecture, DR-1)
R_FIX = 38.2e3
R_LSB = 240.0
RAW = {"comp": "jitter_comp.raw", "vth": "jitter_vth.raw", "ich": "jitter_ich.raw",
       "reset": "jitter_reset.raw", "common": "jitter_common.raw"}


class BenchError(RuntimeError):
    """A file, a device or a figure the estimate needs is missing or wrong."""


def read_raw(path):
    """{name: numpy array} of an ngspice ASCII raw file (complex as complex)."""
    lines = pathlib.Path(path).read_text().splitlines()
    nvar = npts = None
    names, flags = [], "real"
    k = 0
    while k < len(lines):
        line = lines[k]
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            nvar = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            for j in range(nvar):
                names.append(lines[k + 1 + j].split("\t")[2])
            k += nvar
        elif line.startswith("Values:"):
            k += 1
            break
        k += 1
    if not names or npts is None:
        raise BenchError(f"{path}: not an ASCII raw file")
    fields = []
    for line in lines[k:]:
        if not line.strip():
            continue
        parts = line.split("\t")
        fields.append(parts[-1].strip())
    if len(fields) != nvar * npts:
        raise BenchError(f"{path}: {len(fields)} values for {nvar} x {npts}")
    cplx = "complex" in flags
    out = {}
    for j, name in enumerate(names):
        col = fields[j::nvar]
        if cplx:
            vals = [complex(*map(float, c.split(","))) for c in col]
        else:
            vals = [float(c) for c in col]
        out[name] = np.array(vals)
    if "frequency" in out:
        out["frequency"] = out["frequency"].real
    return out


def device_spectra(raw):
    """{device path: PSD (V^2/Hz)} from the per-device 'onoise_' densities of a
    noise1 plot: one total per device (its parts, named DEVICE_part, left out),
    keyed by its instance path, e.g. xrt.x5 for n.xrt.x5.nr1."""
    names = [n for n in raw if n.startswith("onoise_") and n != "onoise_spectrum"]
    total = set(names)
    for n in names:
        for i, ch in enumerate(n):
            if ch == "_" and i > len("onoise_") and n[:i] in total:
                total.discard(n)
                break
    out = {}
    for n in total:
        dev = n[len("onoise_"):]
        path = dev.split(".", 1)[1].rsplit(".", 1)[0]
        out[path] = out.get(path, 0.0) + raw[n] ** 2
    return out


def subckt_lines(netlist_text, name):
    """The device lines of .subckt NAME, and its port names (upper case)."""
    body, ports, inside = [], None, False
    for line in netlist_text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and tok[1].lower() == name:
            inside, ports = True, [p.upper() for p in tok[2:] if "=" not in p]
            continue
        if inside and tok[0].lower() == ".ends":
            break
        if inside and tok[0][0] in "xXrRcCmM":
            body.append(tok)
    if ports is None:
        raise BenchError(f"no .subckt {name} in the cells")
    return body, ports


def mirror_legs(netlist_text):
    """{port: set of weavosc_mirror instances} for the output legs ICHA, ICHB,
    ITH: every device whose drain or source is on the leg's own nets (the
    output, and the nodes between its cascodes and mains)."""
    body, _ = subckt_lines(netlist_text, "weavosc_mirror")
    shared = {"VDD", "VSS", "IREF", "IREFC"}
    legs = {}
    for port in ("ICHA", "ICHB", "ITH"):
        nets, devs = {port}, set()
        grown = True
        while grown:
            grown = False
            for tok in body:
                if not tok[0].upper().startswith("X") or tok[0] in devs:
                    continue
                ds = {tok[1].upper(), tok[3].upper()}
                if ds & nets:
                    devs.add(tok[0])
                    nets |= ds - shared
                    grown = True
        legs[port] = {d.lower() for d in devs}
    return legs


def rppd_instances(netlist_text, cell):
    """The rppd instances of CELL (lower case)."""
    body, _ = subckt_lines(netlist_text, cell)
    return {tok[0].lower() for tok in body if any(t.lower() == "rppd" for t in tok[1:])}


def dense_grid(f_lo, f_hi):
    """Log steps to 1 MHz, then 0.25 MHz steps: fine against sinc and sin^2 ripples."""
    lo = np.logspace(math.log10(f_lo), 6.0, 400, endpoint=False)
    return np.concatenate([lo, np.arange(1.0e6, f_hi, 0.25e6)])


def loglog(f, fk, yk):
    """A positive spectrum yk(fk), interpolated log-log onto f."""
    y = np.log(np.maximum(yk, 1e-300))
    return np.exp(np.interp(np.log(f), np.log(fk), y))


def complex_interp(f, fk, zk):
    """A complex transfer zk(fk) onto f: magnitude log-log, phase unwrapped."""
    mag = loglog(f, fk, np.abs(zk))
    ph = np.interp(np.log(f), np.log(fk), np.unwrap(np.angle(zk)))
    return mag * np.exp(1j * ph)


def sinc2(x):
    """(sin(pi x) / (pi x))^2."""
    return np.sinc(x) ** 2


def integrate(f, y):
    return float(np.trapezoid(y, f)) if hasattr(np, "trapezoid") else float(np.trapz(y, f))


def pick_code(vth64, slope, td):
    """The code whose half period V_TH/slope + t_d is nearest 1/(2 f_target)."""
    vth_target = slope * (0.5 / F_TARGET_HZ - td)
    rt64 = R_FIX + 63 * R_LSB
    code = 127 - (vth_target / vth64 * rt64 - R_FIX) / R_LSB
    return int(min(127, max(0, round(code))))


def estimate(raws, op, ramp, legs, rt_rppd):
    """The figures, from the parsed spectra, the operating point and the ramp."""
    slope = ramp["slope"]
    tc, td = ramp["tc"], ramp["td"]
    vth, ich = op["vth"], op["ich"]
    tr = vth / slope
    c_eff = ich / slope
    period = 2 * (tr + td)

    fk = raws["comp"]["frequency"]
    for key in ("vth", "ich", "reset"):
        if not np.allclose(raws[key]["frequency"], fk):
            raise BenchError(f"{key}: another frequency grid")
    f = dense_grid(fk[0], fk[-1])
    w = 2 * np.pi * f

    def common(path):
        return path.startswith("xref.") or (path.startswith("xmir.") and
                                            path.split(".")[1] not in set().union(*legs.values()))

    comp = device_spectra(raws["comp"])
    vthd = device_spectra(raws["vth"])
    ichd = device_spectra(raws["ich"])

    # comparator: its own devices at X (the first stage integrates there), over
    # the gain from INP; held at its value at 1/(2 t_c) above, where the tail
    # pole, not the noise, makes the referred density climb
    gain = raws["comp"]["onoise_spectrum"] / raws["comp"]["inoise_spectrum"]
    s_comp_k = sum(v for p, v in comp.items() if p.startswith("xca.")) / gain ** 2
    f_hold = 0.5 / tc
    s_comp = loglog(np.minimum(f, f_hold), fk, s_comp_k)
    # threshold: V(VTH) from everything not on the gate line; comparator A's own
    # kick into VTH is already in its noise at X (INN is the real node there)
    th_own = {p: v for p, v in vthd.items() if not common(p) and not p.startswith("xca.")}
    s_th = sum(th_own.values())
    s_rt = sum(v for p, v in th_own.items()
               if p.startswith("xrt.") and p.split(".")[1] in rt_rppd)
    # charging: leg A's own current; reference: the gate line's share of I_CH
    s_ch = sum(v for p, v in ichd.items() if not common(p))
    s_ref = sum(v for p, v in ichd.items() if common(p))
    if not any(p.startswith("xrt.") and p.split(".")[1] in rt_rppd for p in vthd):
        raise BenchError("no rppd device of weavosc_rtrim in the V_TH noise contributions")

    cw = complex_interp(f, raws["common"]["frequency"],
                        raws["common"]["v(vth)"] / raws["common"]["v(hch)"])
    h_ref = (1 - np.exp(-1j * w * tr)) / (1j * w * c_eff) - cw

    win_c = sinc2(f * tc)
    cc = 2 * np.sin(np.pi * f * period) ** 2
    p_ind = 2 * cc
    p_sh = 4 * np.cos(np.pi * f * period / 2) ** 2 * cc

    var = {
        "comparator": integrate(f, s_comp * win_c * p_ind),
        "threshold": integrate(f, loglog(f, fk, s_th) * win_c * p_sh),
        "charging": integrate(f, loglog(f, fk, s_ch) * (tr / c_eff) ** 2 * sinc2(f * tr)
                              * win_c * p_ind),
        "reference": integrate(f, loglog(f, fk, s_ref) * np.abs(h_ref) ** 2 * win_c * p_sh),
        # sampled once a ramp and held: no band weight, two ramps a period
        "reset": 2 * integrate(f, loglog(f, fk, raws["reset"]["onoise_spectrum"] ** 2)),
    }
    var_rt = integrate(f, loglog(f, fk, s_rt) * win_c * p_sh)
    total = sum(var.values())
    ps = {k: 1e12 * math.sqrt(v) / slope for k, v in var.items()}
    figs = {"period_jitter_ps": 1e12 * math.sqrt(total) / slope}
    figs.update({f"{k}_ps": v for k, v in ps.items()})
    figs["rppd_share_pct"] = 100 * var_rt / total
    # the reference's cancellation at low frequency: rho(0) against T_r / C
    figs["common_cancel_pct"] = 100 * abs(1 - cw[0].real * c_eff / tr)
    figs["tr_ns"] = tr * 1e9
    figs["c_eff_pf"] = c_eff * 1e12
    figs["freq_est_mhz"] = 1e-6 / period
    return figs


def solver_check(log):
    """The noise runs must run on the default solver (KLU breaks .noise)."""
    if "klu" in log.lower() or "Using SPARSE" not in log:
        raise SimulationError("the noise deck did not run on the sparse solver")


def main():
    try:
        workdir, header, netlist = signoff_setting()
    except KeyError as exc:
        print(f"jitter bench: missing signoff setting {exc}", file=sys.stderr)
        return 2
    try:
        netlist_text = pathlib.Path(netlist).read_text()
        legs = mirror_legs(netlist_text)
        rt_rppd = rppd_instances(netlist_text, "weavosc_rtrim")
        if not rt_rppd:
            raise BenchError("weavosc_rtrim holds no rppd")
        r = run_deck(deck_text("jitter_ramp", header, netlist, {"code": CODE_RAMP}),
                     workdir, "jitter_ramp")
        vth64, slope_us, tc_ns, td_ns, code_r = require(
            r, ["ramp_vth_v", "slope_v_per_us", "tc_ns", "td_ns", "ramp_code"])
        if code_r != CODE_RAMP:
            raise SimulationError(f"ramp ran code {code_r:g}, asked {CODE_RAMP}")
        ramp = {"slope": slope_us * 1e6, "tc": tc_ns * 1e-9, "td": td_ns * 1e-9}
        code = pick_code(vth64, ramp["slope"], ramp["td"])
        vca = vth64 * (R_FIX + (127 - code) * R_LSB) / (R_FIX + 63 * R_LSB)
        for name in RAW.values():
            (workdir / name).unlink(missing_ok=True)
        n = run_deck(deck_text("jitter", header, netlist, {"code": code, "vca": f"{vca:.4f}"}),
                     workdir, "jitter")
        solver_check((workdir / "jitter.log").read_text())
        vth, ich_ua, ob_v, trip_mv, code_n, vdd_v = require(
            n, ["vth_v", "ich_ua", "ob_v", "trip_mv", "code", "vdd_v"])
        if code_n != code:
            raise SimulationError(f"noise deck ran code {code_n:g}, asked {code}")
        if abs(ob_v - vdd_v / 2) > 0.1 * vdd_v:
            raise SimulationError(f"comparator A not at its trip point: OB at {ob_v:.3f} V")
        raws = {k: read_raw(workdir / v) for k, v in RAW.items()}
        figs = estimate(raws, {"vth": vth, "ich": ich_ua * 1e-6}, ramp, legs, rt_rppd)
    except (SimulationError, FigureError, BenchError, OSError, KeyError, ValueError) as exc:
        print(f"jitter bench failed: {exc}", file=sys.stderr)
        return 1
    out = {"code": code, "vth_v": vth, "ich_ua": ich_ua, "slope_v_per_us": slope_us,
           "tc_ns": tc_ns, "td_ns": td_ns, "trip_offset_mv": trip_mv}
    out.update(figs)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
