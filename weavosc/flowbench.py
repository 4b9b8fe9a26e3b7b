"""The flow bench (signoff command bench `flow`, architecture "Control logic (release 0.3)").

Runs flow/run.sh, the kit's stock OpenROAD flow on rtl/weavosc_ctrl.sv, into
OUTDIR/orfs, then reads:

- drc_violations: the detailed router's last count (DRT-0199 in 5_2_route.log);
- route_violations: nets that break the antenna rule after detailed routing
  (the last ANT-0002 in 5_2_route.log);
- unrouted_nets: signal nets with two or more pins and no wire in 6_final.odb;
- setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns,
  hold_slack_fast_ns: OpenSTA on 6_final.odb and 6_final.spef with one
  corner's Liberty loaded at a time and flow/weavosc_ctrl.sdc (its 5% derate),
  clocks propagated; recovery and removal count as setup and hold;
- cell_count, core_area_um2, die_area_um2: the flow's finish metrics (fillers
  left out).

A failing check is a figure: the bench exits non-zero only when the flow or a
tool cannot run, or a log or report is missing or unreadable.

    python3 -m weavosc.flowbench [OUTDIR]

OUTDIR defaults to $SIGNOFF_DIR.
"""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = "flow/run.sh"
SDC = "flow/weavosc_ctrl.sdc"
DESIGN = "weavosc_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TOOLS = ("make", "openroad", "yosys", "klayout")

DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)\s*$")
# OpenSTA's worst slack where no path is timed
NO_PATH_NS = 1e6


class ToolError(RuntimeError):
    """The flow or a tool could not run, or left what cannot be read."""


def last(pattern, path):
    """The last match of pattern in a log, as an int."""
    if not path.is_file():
        raise ToolError(f"{path} is missing")
    found = pattern.findall(path.read_text(errors="replace"))
    if not found:
        raise ToolError(f"{path.name} has no line like {pattern.pattern}")
    return int(found[-1])


def flow(work):
    """flow/run.sh into work/orfs, emptied first (the flow's make keeps what looks
    up to date); its log is work/flow.log."""
    shutil.rmtree(work / "orfs", ignore_errors=True)
    log = work / "flow.log"
    with open(log, "w") as f:
        p = subprocess.run(["sh", RUN, str(work / "orfs")], cwd=ROOT, stdout=f,
                           stderr=subprocess.STDOUT, check=False)
    if p.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise ToolError(f"{RUN} exited with {p.returncode}:\n" + "\n".join(tail))


def metrics(logs):
    """Cell count and areas from the flow's finish metrics."""
    path = logs / "6_report.json"
    if not path.is_file():
        raise ToolError(f"{path} is missing")
    m = json.loads(path.read_text())
    keys = {"cell_count": "finish__design__instance__count__stdcell",
            "core_area_um2": "finish__design__core__area",
            "die_area_um2": "finish__design__die__area"}
    missing = [k for k in keys.values() if k not in m]
    if missing:
        raise ToolError(f"6_report.json has no {', '.join(missing)}")
    return {name: float(m[k]) for name, k in keys.items()}


STA = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_parasitic_annotation
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "unrouted_nets = $unrouted"
"""


def sta(work, results, corner):
    """Worst setup and hold slack with one corner's Liberty, and unrouted nets."""
    lib = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    for f in (lib, results / "6_final.odb", results / "6_final.spef"):
        if not f.is_file():
            raise ToolError(f"{f} is missing")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA.format(lib=lib, odb=results / "6_final.odb", sdc=ROOT / SDC,
                                 spef=results / "6_final.spef"))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script],
                       cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       check=False)
    (work / f"sta_{corner}.log").write_text(p.stdout)
    if p.returncode != 0 or re.search(r"^\[?ERROR", p.stdout, re.M):
        raise ToolError(f"OpenSTA at {corner} failed (sta_{corner}.log):\n{p.stdout[-2000:]}")
    figs = {}
    for line in p.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    missing = [n for n in ("setup_slack_ns", "hold_slack_ns", "unrouted_nets") if n not in figs]
    if missing:
        raise ToolError(f"OpenSTA at {corner} printed no {', '.join(missing)}")
    for n in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figs[n]) >= NO_PATH_NS:
            raise ToolError(f"OpenSTA at {corner} timed no path for {n}")
    return figs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    where = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not where:
        print("flow bench: no run folder (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = pathlib.Path(where).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not os.environ.get("FLOW_HOME"):
            raise ToolError("FLOW_HOME is not set")
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise ToolError(f"{tool} is not on PATH")
        for f in (RUN, SDC, "flow/config.mk", "rtl/weavosc_ctrl.sv"):
            if not (ROOT / f).is_file():
                raise ToolError(f"{f} is missing")
        flow(work)
        base = pathlib.Path(PLATFORM) / DESIGN / "base"
        logs = work / "orfs" / "logs" / base
        results = work / "orfs" / "results" / base
        drc = last(DRC, logs / "5_2_route.log")
        antenna = last(ANTENNA, logs / "5_2_route.log")
        sizes = metrics(logs)
        timing = {c: sta(work, results, c) for c in CORNERS}
    except (ToolError, OSError, ValueError) as e:
        print(f"flow bench: {e}", file=sys.stderr)
        return 1
    print(f"drc_violations = {drc}")
    print(f"route_violations = {antenna}")
    print(f"unrouted_nets = {int(timing['slow']['unrouted_nets'])}")
    for c in CORNERS:
        print(f"setup_slack_{c}_ns = {timing[c]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{c}_ns = {timing[c]['hold_slack_ns']:.4f}")
    print(f"cell_count = {int(sizes['cell_count'])}")
    print(f"core_area_um2 = {sizes['core_area_um2']:.1f}")
    print(f"die_area_um2 = {sizes['die_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
