"""Run ngspice decks for the command benches (trim, and later the model)."""

import os
import pathlib
import subprocess

from .figures import parse_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error."""


def spiceinit_text():
    """The start-up lines a command bench's ngspice needs: one thread, the kit's
    compiled device models, and the project root on the source path."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / name
        if not path.is_file():
            raise SimulationError(f"missing compiled model {path}")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def deck_body(bench):
    """The lines of benches/BENCH.sp between its title line and .end."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join(body)


def run_deck(text, workdir, name):
    """Write `text` to WORKDIR/NAME.sp, run ngspice in batch and return its figures.

    Raises SimulationError when ngspice exits non-zero or prints an error line."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines()
           if l.lower().startswith("error") or "simulation(s) aborted" in l.lower()
           or "timestep too small" in l.lower()]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {proc.returncode}): "
                              + "; ".join(bad[:3]))
    return parse_figures(proc.stdout)
