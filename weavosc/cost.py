"""Core-minutes of each bench of a finished `signoff run` (design review DR-17).

    python3 -m weavosc.cost [BUILD_SIGNOFF_DIR ...]

Each run of a bench has its own folder (build/signoff/NAME/spec/BENCH/RUN) and
runs one single-threaded ngspice at a time, so the time from the folder's
first file to its last is the core time that run held. This sums it per bench
and prints a markdown table; faults' folders are summed the same way.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _span(folder):
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    return (max(times) - min(times)) if len(times) > 1 else 0.0


def table(run_dirs):
    rows = []
    for run in run_dirs:
        spec = run / "spec"
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []:
            runs = [p for p in bench.iterdir() if p.is_dir()]
            rows.append((run.name, bench.name, len(runs), sum(_span(r) for r in runs) / 60))
        faults = run / "faults"
        for fault in sorted(p for p in faults.iterdir() if p.is_dir()) if faults.is_dir() else []:
            rows.append((run.name, f"fault {fault.name}", 1, _span(fault) / 60))
    return rows


def main(argv):
    dirs = [pathlib.Path(a) for a in argv[1:]] or sorted(
        p for p in (ROOT / "build" / "signoff").iterdir()
        if p.is_dir() and "." not in p.name)
    rows = table(dirs)
    if not rows:
        print("no run folders found", file=sys.stderr)
        return 1
    print("| configuration | bench | runs | core-minutes |")
    print("|---|---|---|---|")
    for name, bench, n, cm in sorted(rows, key=lambda r: -r[3]):
        print(f"| {name} | {bench} | {n} | {cm:.1f} |")
    print(f"| all | | {sum(r[2] for r in rows)} | {sum(r[3] for r in rows):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
