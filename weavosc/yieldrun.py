"""The yield run (make yield, outside CI): fresh fixed seeds trimmed by the production procedure.

    python3 -m weavosc.yieldrun [--jobs N] [--out DIR] [--doc FILE] [--quick]

Each die is one mismatch seed of the kit's models; it is trimmed once at 27 C
and 1.2 V, as production trims it, by the trim bench's own code
(weavosc.trimbench: the production procedure, weavosc.trim, on the counts it
simulates, with weavosc_en as its static loads), and the chosen code is then
measured at each of the die's points, each run with a header written here
(models, seed, temperature, supply, as signoff writes them) and the drawn
cells' extracted netlists (make extracted). The seeds start at 1001, far from signoff's 1..20,
so no die here is one of the CI run's samples. Sets (architecture, Accuracy
after one trim; DR-41):

- tt with mismatch, 100 dies, each measured at 105 C, 1.32 V and at -20 C, 1.08 V;
- ss with mismatch (mos_ss_mismatch, wcs passives with mismatch), 40 dies,
  and ff with mismatch (mos_ff_mismatch, bcs passives with mismatch), 40
  dies, each at its worst point: the one of the six supply and temperature
  points where the process without mismatch, trimmed the same way, lands
  farthest from 8 MHz (found first: one die each without mismatch, measured
  at all six points).

A die that the procedure refuses, or whose run fails, is counted and listed,
never dropped silently. Writes DIR/results.csv and the table FILE
(doc/yield.md), which names this run. --quick runs one die a set, to try the
run itself.
"""

import argparse
import concurrent.futures
import csv
import datetime
import os
import pathlib
import subprocess
import sys

import numpy as np

from . import count, enstatic
from . import trim as procedure
from . import trimbench
from .spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["weavosc_ref_core", "weavosc_mirror", "weavosc_rtrim", "weavosc_timing",
         "weavosc_comp", "weavosc_latch", "weavosc_en"]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OPTIONS = "method=trap reltol=1e-4 abstol=1e-11 vntol=1e-5"  # signoff/weavosc.toml [spice]
POINTS = [(v, t) for v in (1.08, 1.32) for t in (-20, 27, 105)]
SEED0 = 1001
# process: (mos, res and cap, hbt, diodes)
PROCESS = {"tt": ("mos_tt", "typ", "hbt_typ", "dio_tt"),
           "ss": ("mos_ss", "wcs", "hbt_wcs", "dio_ss"),
           "ff": ("mos_ff", "bcs", "hbt_bcs", "dio_ff")}


def header(process, seed, temp_c, vdd_v):
    """The lines signoff writes for a run: the kit's corner libraries (with
    mismatch where seed is not None), the seed and options, temperature, supply."""
    mos, rc, hbt, dio = PROCESS[process]
    mm = "_mismatch" if seed is not None else ""
    lines = [f"* yield run: {process} seed={seed} temp={temp_c:g} vdd={vdd_v:g}",
             f".lib {MODELS}/cornerMOSlv.lib {mos}{mm}",
             f".lib {MODELS}/cornerMOShv.lib {mos}{mm}",
             f".lib {MODELS}/cornerRES.lib res_{rc}{mm}",
             f".lib {MODELS}/cornerCAP.lib cap_{rc}{mm}",
             f".lib {MODELS}/cornerHBT.lib {hbt}",
             f".lib {MODELS}/cornerDIO.lib {dio}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             f".option seed={seed if seed is not None else 1} {OPTIONS}",
             f".temp {temp_c:g}", f".param vdd={vdd_v:g}"]
    return "\n".join(lines) + "\n"


def cells_netlist(path):
    """The drawn cells' extracted netlists in one file, as signoff gives a command bench."""
    parts = ["* the cells of the yield run (build/extracted/merged, make extracted)"]
    for cell in CELLS:
        src = ROOT / "build" / "extracted" / "merged" / f"{cell}.spice"
        if not src.is_file():
            raise FileNotFoundError(f"{src} is missing: run make extracted first")
        parts.append(f"* {cell}\n" + src.read_text())
    path.write_text("\n".join(parts) + "\n")


def die(job):
    """Trim one die at 27 C, 1.2 V, then measure its code at each point;
    (job, {(temp, vdd): error %} and the code, or None, message)."""
    name, process, seed, points, out, netlist = job
    work = out / name
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "trim_log.txt", "w") as log:
        try:
            benches = {}
            for temp_c, vdd_v in points:
                hdr = work / f"header_{temp_c:g}C_{vdd_v:g}V.spice"
                hdr.write_text(header(process, seed, temp_c, vdd_v))
                sub = work / f"{temp_c:g}C_{vdd_v:g}V"
                sub.mkdir(exist_ok=True)
                cells = enstatic.static_netlist(str(netlist), sub)
                benches[(temp_c, vdd_v)] = trimbench.Bench(sub, str(hdr), cells, log)
            first = benches[points[0]]
            decision, f_trim, _ = trimbench.trim(first, work / trimbench.COUNTS_FILE)
            errors = {}
            for (temp_c, vdd_v), bench in benches.items():
                f_meas, _, _ = bench.run(decision.code, False, temp_c, vdd_v,
                                         f_min_hz=count.F_MARGIN * f_trim)
                errors[(temp_c, vdd_v)] = trimbench.trimline.error_pct(f_meas)
            wrong = [r for b in benches.values() for r in b.wrong_points()]
            if wrong:
                return job, None, f"ran off its point: {wrong[0]}"
        except procedure.Refusal as exc:
            return job, None, f"refused by the trim procedure: {exc}"
        except (SimulationError, ValueError, OSError, enstatic.StaticEnError) as exc:
            return job, None, f"failed: {exc}"
    return job, (errors, decision.code), ""


def run_jobs(jobs, n_jobs, log):
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=n_jobs) as pool:
        for job, res, msg in pool.map(die, jobs):
            results.append((job, res, msg))
            if res:
                errors, code = res
                state = f"code {code}: " + ", ".join(f"{e:+.4f}% at {t:g} C, {v:g} V"
                                                    for (t, v), e in errors.items())
            else:
                state = "NOT TRIMMED: " + msg
            log(f"{job[0]}: {state}")
    return results


def stats(x):
    x = np.asarray(x)
    s = x.std(ddof=1) if len(x) > 1 else float("nan")
    return {"n": len(x), "mean": x.mean(), "sigma": s, "min": x.min(), "max": x.max(),
            "lo3": x.mean() - 3 * s, "hi3": x.mean() + 3 * s}


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--out", default=str(ROOT / "build" / "yield"))
    ap.add_argument("--doc", default=str(ROOT / "doc" / "yield.md"))
    ap.add_argument("--quick", action="store_true")
    args = ap.parse_args(argv[1:])
    # the commit the run starts from, named in the table
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                         capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "cells.spice"
    cells_netlist(netlist)
    n_tt, n_corner = (1, 1) if args.quick else (100, 40)
    logf = open(out / "yield_log.txt", "w")

    def log(msg):
        print(msg, flush=True)
        logf.write(msg + "\n")
        logf.flush()

    # the worst point of ss and ff: one die each without mismatch, at all six points
    nominal = [(f"nominal_{p}", p, None, [(t, v) for v, t in POINTS], out, netlist)
               for p in ("ss", "ff")]
    worst = {}
    for job, res, msg in run_jobs(nominal, args.jobs, log):
        if res is None:
            log(f"the nominal {job[1]} die failed: {msg}")
            return 1
        (t, v), e = max(res[0].items(), key=lambda kv: abs(kv[1]))
        worst[job[1]] = (v, t, e)
    tt_points = [(105, 1.32), (-20, 1.08)]
    sets = [("tt, 105 C, 1.32 V", "tt", 105, 1.32, n_tt),
            ("tt, -20 C, 1.08 V", "tt", -20, 1.08, n_tt)]
    jobs = [(f"tt_seed{SEED0 + k}", "tt", SEED0 + k, tt_points, out, netlist) for k in range(n_tt)]
    for p in ("ss", "ff"):
        v, t, e = worst[p]
        sets.append((f"{p}, {t:g} C, {v:g} V (its worst point; {e:+.3f}% without mismatch)",
                     p, t, v, n_corner))
        jobs += [(f"{p}_seed{SEED0 + k}", p, SEED0 + k, [(t, v)], out, netlist)
                 for k in range(n_corner)]
    results = run_jobs(jobs, args.jobs, log)

    with open(out / "results.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["process", "seed", "temp_c", "vdd_v", "code", "freq_error_pct", "failed"])
        for job, res, msg in results:
            for t, v in job[3]:
                w.writerow([job[1], job[2], t, v, res[1] if res else "",
                            f"{res[0][(t, v)]:.5f}" if res else "", msg])

    rows = []
    for title, p, t, v, n in sets:
        mine = [(job, res, msg) for job, res, msg in results if job[1] == p and (t, v) in job[3]]
        ok = [res[0][(t, v)] for _, res, _ in mine if res]
        bad = [f"{p} seed {job[2]}: {msg}" for job, res, msg in mine if not res]
        rows.append((title, stats(ok) if ok else None, bad, len(mine)))

    when = datetime.date.today().isoformat()
    doc = ["# weavosc yield run", "",
           f"Generated by `python3 -m weavosc.yieldrun` (`make yield`), outside CI: {when}, "
           f"commit {rev}{' with uncommitted changes' if dirty else ''}, "
           f"{args.jobs} runs at once on {os.cpu_count()} cores"
           f"{', --quick (one die a set, a try of the run, not a yield figure)' if args.quick else ''}. "
           f"Each die is a mismatch seed from {SEED0} on (signoff's CI samples are seeds 1 to 20), "
           "trimmed at 27 C and 1.2 V by the production procedure through the trim bench "
           "(weavosc/trimbench.py) on the drawn cells' extracted netlists, once, then measured at the "
           "set's point. The two tt sets are the same dies. Figures are the trimmed frequency "
           "error from 8 MHz in %; sigma is the sample's (n - 1).", "",
           "| set | dies | mean | sigma | least | greatest | mean - 3 sigma | mean + 3 sigma | not trimmed |",
           "|---|---|---|---|---|---|---|---|---|"]
    for title, s, bad, n in rows:
        if s is None:
            doc.append(f"| {title} | {n} | - | - | - | - | - | - | {len(bad)} |")
            continue
        doc.append(f"| {title} | {s['n']} of {n} | {s['mean']:+.3f} | {s['sigma']:.3f} | "
                   f"{s['min']:+.3f} | {s['max']:+.3f} | {s['lo3']:+.3f} | {s['hi3']:+.3f} | {len(bad)} |")
    doc.append("")
    failed = sorted({b for _, _, bad, _ in rows for b in bad})
    doc.append("Dies not trimmed or not measured: " + ("; ".join(failed) if failed else "none") + ".")
    doc.append("")
    doc.append("The worst points of ss and ff (without mismatch, trimmed the same way): "
               + "; ".join(f"{p} {worst[p][2]:+.3f}% at {worst[p][0]:g} V, {worst[p][1]:g} C"
                           for p in ("ss", "ff")) + ".")
    doc.append("")
    pathlib.Path(args.doc).write_text("\n".join(doc))
    log(f"wrote {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
