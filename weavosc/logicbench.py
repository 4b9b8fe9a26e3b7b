"""The logic bench (signoff command bench `logic`, architecture "Control logic (release 0.3)").

Runs, in the run folder:

- tb/weavosc_ctrl_tb.sv around model/weavosc.sv in Icarus: clk_ready on the
  64th CLK edge, counts at codes 0, 64 and 127 within one count of the model's
  frequency, saturation and overflow, done;
- tb/weavosc_ctrl_reset_tb.sv, the reset test around the model in Icarus;
- verilator --lint-only -Wall on rtl/weavosc_ctrl.sv;
- verilator --binary --timing of tb/weavosc_ctrl_vl_tb.sv with the logic, and its run.

Prints failures (checks failed in both Icarus benches), x_outputs (unknown
outputs seen by the reset test), lint_warnings and verilator_failures (a build
that Verilator refuses, and checks failed in its run). A failing check is a
figure: the bench exits non-zero only when a tool cannot run (a missing tool or
file, a crash, output it cannot parse).

    python3 -m weavosc.logicbench [OUTDIR]

OUTDIR defaults to $SIGNOFF_DIR.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = "rtl/weavosc_ctrl.sv"
MODEL = "model/weavosc.sv"
TB = "tb/weavosc_ctrl_tb.sv"
TB_RESET = "tb/weavosc_ctrl_reset_tb.sv"
TB_VL = "tb/weavosc_ctrl_vl_tb.sv"
TOOLS = ("iverilog", "vvp", "verilator")

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)\s*$")


class ToolError(RuntimeError):
    """A tool could not run, crashed, or printed what cannot be read."""


def run(cmd, outdir, log):
    """Run cmd in the project root; its output goes to outdir/log and is returned."""
    try:
        p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, check=False)
    except OSError as e:
        raise ToolError(f"{cmd[0]} can't run: {e}") from None
    (outdir / log).write_text(" ".join(map(str, cmd)) + "\n" + p.stdout)
    return p.returncode, p.stdout


def figures(text):
    """{name: value} of the 'name = number' lines; a name printed twice is unreadable."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            if m.group(1) in found:
                raise ToolError(f"{m.group(1)} printed twice")
            found[m.group(1)] = float(m.group(2))
    return found


def need(figs, names, what):
    missing = [n for n in names if n not in figs]
    if missing:
        raise ToolError(f"{what} printed no {', '.join(missing)}")
    return [figs[n] for n in names]


def echo_fails(tag, text):
    for line in text.splitlines():
        if line.startswith(("FAIL", "X ")):
            print(f"{tag}: {line}")


def icarus(outdir, tb, name):
    """Compile tb with the logic and the model, run it; its output."""
    vvp = outdir / f"{name}.vvp"
    rc, out = run(["iverilog", "-g2012", "-o", vvp, tb, RTL, MODEL], outdir, f"{name}_build.log")
    if rc != 0:
        raise ToolError(f"iverilog can't compile {tb}:\n{out}")
    rc, out = run(["vvp", "-n", vvp], outdir, f"{name}.log")
    if rc != 0:
        raise ToolError(f"vvp {tb} exited with {rc}:\n{out}")
    echo_fails(name, out)
    return figures(out)


def lint(outdir):
    """Verilator's -Wall warnings on the logic (its closing 'Exiting due to' line is no warning)."""
    rc, out = run(["verilator", "--lint-only", "-Wall", RTL], outdir, "lint.log")
    found = [ln for ln in out.splitlines()
             if ln.startswith("%Warning") or (ln.startswith("%Error") and "Exiting due to" not in ln)]
    for ln in found:
        print(f"lint: {ln}")
    if rc != 0 and not found:
        raise ToolError(f"verilator --lint-only exited with {rc} and no warning:\n{out}")
    return len(found)


def verilator(outdir):
    """Build the Verilator bench and run it: refused builds plus failed checks."""
    obj = outdir / "vl_obj"
    rc, out = run(["verilator", "--binary", "--timing", "-j", "1", "--top-module",
                   "weavosc_ctrl_vl_tb", "-Mdir", obj, TB_VL, RTL], outdir, "vl_build.log")
    if rc != 0:
        refused = [ln for ln in out.splitlines() if ln.startswith("%Error")]
        if not refused:
            raise ToolError(f"verilator --binary exited with {rc} and no %Error:\n{out}")
        for ln in refused:
            print(f"verilator: {ln}")
        return 1, {}
    rc, out = run([obj / "Vweavosc_ctrl_vl_tb"], outdir, "vl.log")
    if rc != 0:
        raise ToolError(f"the Verilator bench exited with {rc}:\n{out}")
    echo_fails("verilator", out)
    figs = figures(out)
    (fails,) = need(figs, ["failures"], "the Verilator bench")
    return int(fails), figs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    where = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not where:
        print("logic bench: no run folder (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    outdir = pathlib.Path(where).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    try:
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise ToolError(f"{tool} is not on PATH")
        for f in (RTL, MODEL, TB, TB_RESET, TB_VL):
            if not (ROOT / f).is_file():
                raise ToolError(f"{f} is missing")
        main_figs = icarus(outdir, TB, "count")
        reset_figs = icarus(outdir, TB_RESET, "reset")
        (f_main,) = need(main_figs, ["failures"], TB)
        f_reset, x_out, samples = need(reset_figs, ["failures", "x_outputs", "samples"], TB_RESET)
        if samples < 1:
            raise ToolError(f"{TB_RESET} checked no output")
        warnings = lint(outdir)
        vl_fails, vl_figs = verilator(outdir)
    except (ToolError, OSError) as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 1
    for name, value in main_figs.items():
        if name != "failures":
            print(f"{name} = {value:g}")
    print(f"reset_samples = {samples:g}")
    for name, value in vl_figs.items():
        if name != "failures":
            print(f"vl_{name} = {value:g}")
    print(f"failures = {int(f_main + f_reset)}")
    print(f"x_outputs = {int(x_out)}")
    print(f"lint_warnings = {warnings}")
    print(f"verilator_failures = {vl_fails}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
