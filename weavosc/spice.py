"""Run ngspice decks for the command benches (trim, and later the model)."""

import os
import pathlib
import re
import subprocess
import sys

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


# ngspice with the kit's PSP model (compiled, without voltage limiting) can
# stop on 'timestep too small' at a comparator or latch edge: a Newton guess
# runs off to megavolts, the model returns NaN, and every smaller step retries
# from that NaN (design notes, release 0.1). Such a run is repeated with the
# transient's largest step scaled as below; every figure still comes from one
# whole, completed simulation, and a run that fails at every scale fails.
MAX_STEP_SCALES = (1.0, 0.9, 0.8, 0.7, 0.6, 0.5)
_TRAN = re.compile(r"^(\.tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


def _scale_max_step(text, scale):
    """The deck with the fourth field of its .tran line (the largest step) scaled."""
    if scale == 1.0:
        return text
    def scaled(m):
        step = m.group(2)
        if step.startswith("{") and step.endswith("}"):
            step = f"({step[1:-1]})"
        return f"{m.group(1)}{{{step}*{scale:g}}}{m.group(3)}"
    out, n = _TRAN.subn(scaled, text)
    if n != 1:
        raise SimulationError("a retry needs exactly one .tran line with a largest step")
    return out


def _run_once(text, workdir, name):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines()
           if l.lower().startswith("error") or "simulation(s) aborted" in l.lower()
           or "timestep too small" in l.lower()]
    return proc, bad


def run_deck(text, workdir, name):
    """Write `text` to WORKDIR/NAME.sp, run ngspice in batch and return its figures.

    A run that stops on 'timestep too small' is repeated with a scaled largest
    step (MAX_STEP_SCALES); any other error, or failing at every scale, raises
    SimulationError."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    for k, scale in enumerate(MAX_STEP_SCALES):
        run_name = name if k == 0 else f"{name}.retry{k}"
        proc, bad = _run_once(_scale_max_step(text, scale), workdir, run_name)
        if proc.returncode == 0 and not bad:
            if k:
                print(f"note: {name} completed with its largest step scaled by {scale:g}",
                      file=sys.stderr)
            return parse_figures(proc.stdout)
        # the follow-on errors of a stopped transient (failed measures, missing
        # vectors) go with it; any other failure is not repeated
        if not any("timestep too small" in l.lower() for l in bad):
            break
    raise SimulationError(f"ngspice failed on {workdir / run_name}.sp "
                          f"(exit {proc.returncode}): " + "; ".join(bad[:3]))
