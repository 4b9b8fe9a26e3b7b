"""The crossing headroom bench (signoff command bench `headroom_x`, DR-38).

    python3 -m weavosc.headroombench

DR-2's headroom, as benches/compdelay.sp defines it,
VDD - (V_TH + slope t_d + V_SG + V_SDsat + 50 mV), at its worst crossing:
ss MOS with bcs res and cap, 1.08 V, 105 C, code 0 (the highest V_TH). The
crossing is fixed, whatever corner signoff calls the bench at: it rewrites
$SIGNOFF_HEADER, swapping the corner libraries and setting .temp and the
supply, keeps its options and seed, and refuses a header it cannot rewrite.

1. benches/headroom_bias.sp, an operating point of the reference, the bank and
   weavosc_rtrim at code 0 as drawn, wired as in the macro: I_REF, the gate
   line and IREFC, I_TH and V_TH, and I_CH with leg A held at V_TH (the bank's
   output as it is at the decision).
2. benches/headroom_x.sp, comparator A with its latch, its capacitor and the
   top's wiring on their nets, nothing of the bias chain but its figures:
   VBP from the bank's input leg (unit main and cascode) at I_REF with the
   cascode's gate at IREFC, so the gate line is the macro's (both printed);
   INN on weavosc_rtrim at code 0 with its 2 pF filter, fed I_TH, so V_TH and
   the kick it takes are the macro's; INP the drawn CA charged by I_CH from
   its reset, so the slope is I_CH over the capacitor, its reset, the
   comparator's input and the wiring at the crossing's cap corner. t_d runs
   from INP crossing INN to RSTA at half the supply, as in compdelay. A
   second comparator at INP = INN = V_TH gives V_SG at balance from its tail
   node, and a bank unit driven from that node's nets V_SDsat.

Given compdelay's fixed slope of 3.5 V/us, step 2 reproduces compdelay's t_d
and headroom at this crossing; the crossing's own slope is about twice that.

The comparator's inner sizes are not used: its ports are checked by name,
its tail node is its only probe, and the tail is taken as made of bank units
(weavosc_mirror XMR and XCR, read here), as the architecture has it. Each
run reads its temperature and supply back; the bench exits non-zero if one
is not what it asked.
"""

import os
import pathlib
import re
import sys

from .deckbench import deck_text
from .figures import FigureError, require
from .spice import SimulationError, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMP_C, VDD_V = 105.0, 1.08
TEMP_TOL_C, VDD_TOL_V = 0.01, 1e-3
# the crossing's section of each corner library; a header must name each once
SECTIONS = {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss",
            "cornerRES.lib": "res_bcs", "cornerCAP.lib": "cap_bcs",
            "cornerHBT.lib": "hbt_bcs", "cornerDIO.lib": "dio_ss"}
# the plain corner sections; mismatch and statistical ones are not a corner
_PLAIN = re.compile(r"^(mos_(tt|ss|ff|sf|fs)|(res|cap|hbt)_(typ|bcs|wcs)|dio_(tt|ss|ff))$")
_LIB = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
_TEMP = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE)
_VDD = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE)
COMP_PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VBP", "HOLD", "RST", "RSTO", "TAIL", "TO"]
# I_REF's window, as the DR-6 rows: a zero-current operating point fails
IREF_UA = (1.0, 4.0)


class BenchError(RuntimeError):
    """A header, a netlist or a figure the bench needs is missing or wrong."""


def crossing_header(text):
    """signoff's header text rewritten to the crossing; BenchError if it cannot be."""
    out = ["* headroom_x: ss MOS, bcs res and cap, %g V, %g C, from signoff's header" % (VDD_V, TEMP_C)]
    seen = {}
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = _LIB.match(s)
        if m:
            lib, section = pathlib.Path(m.group(1)).name, m.group(2)
            if lib not in SECTIONS:
                raise BenchError(f"header: unknown library {lib}")
            if not _PLAIN.match(section):
                raise BenchError(f"header: {lib} section {section} is no plain corner")
            key, new = lib, f".lib {m.group(1)} {SECTIONS[lib]}"
        elif _TEMP.match(s):
            key, new = ".temp", f".temp {TEMP_C:g}"
        elif _VDD.match(s):
            key, new = "vdd", f".param vdd={VDD_V:g}"
        elif s.lower().startswith((".include", ".option")):
            key, new = None, s
        else:
            raise BenchError(f"header: cannot rewrite '{s}'")
        seen[key] = seen.get(key, 0) + 1
        out.append(new)
    for key in list(SECTIONS) + [".temp", "vdd"]:
        if seen.get(key) != 1:
            raise BenchError(f"header: {key} appears {seen.get(key, 0)} times, not once")
    return "\n".join(out) + "\n"


def bank_device(name):
    """{w, l, ng} of one device of the bank, weavosc_mirror NAME (XMR: the unit main)."""
    for line in (ROOT / "spice" / "weavosc_mirror.spice").read_text().splitlines():
        f = line.split(";")[0].split()
        if f and f[0] == name:
            size = dict(p.split("=", 1) for p in f if "=" in p)
            if {"w", "l"} <= set(size):
                return {"w": size["w"], "l": size["l"], "ng": size.get("ng", "1")}
    raise BenchError(f"spice/weavosc_mirror.spice: no {name} with w and l")


def check_comp_ports(netlist):
    """BenchError unless weavosc_comp in the cells file has the ports the deck wires."""
    for line in pathlib.Path(netlist).read_text().splitlines():
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == "weavosc_comp":
            if [p.upper() for p in f[2:]] != COMP_PORTS:
                raise BenchError(f"weavosc_comp's ports are {' '.join(f[2:])}, the deck wires "
                                 f"{' '.join(COMP_PORTS)}: wire the new ones in benches/headroom_x.sp")
            return
    raise BenchError(f"{netlist}: no weavosc_comp")


def read_back(name, figs):
    """BenchError if a run's temperature or supply is not the crossing's (DR-8)."""
    temp, vdd = require(figs, ["temp_c", "vdd_v"])
    if abs(temp - TEMP_C) > TEMP_TOL_C or abs(vdd - VDD_V) > VDD_TOL_V:
        raise BenchError(f"{name} ran at {temp:.4f} C and {vdd:.5f} V; asked {TEMP_C:g} C and {VDD_V:g} V")
    return temp, vdd


def main():
    try:
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as exc:
        print(f"headroom_x bench: missing signoff setting {exc}", file=sys.stderr)
        return 2
    try:
        own = workdir / "headroom_x_header.spice"
        own.write_text(crossing_header(pathlib.Path(header).read_text()))
        check_comp_ports(netlist)
        unit, casc = bank_device("XMR"), bank_device("XCR")
        bias = run_deck(deck_text("headroom_bias", own, netlist, {}), workdir, "headroom_bias")
        t1, v1 = read_back("headroom_bias", bias)
        iref, irefc, ich, ith, vth_bias, vbp_macro = require(
            bias, ["iref_ua", "irefc_mv", "ich_ua", "ith_ua", "vth_mv", "vbp_macro_mv"])
        if not IREF_UA[0] <= iref <= IREF_UA[1]:
            raise BenchError(f"I_REF {iref:.4g} uA is outside {IREF_UA[0]:g} to {IREF_UA[1]:g} uA")
        params = {"iref": f"{iref:.6g}u", "irefc": f"{irefc / 1000:.6g}",
                  "ich": f"{ich:.6g}u", "ith": f"{ith:.6g}u"}
        params.update({f"unit_{k}": v for k, v in unit.items()})
        params.update({f"casc_{k}": v for k, v in casc.items()})
        figs = run_deck(deck_text("headroom_x", own, netlist, params), workdir, "headroom_x")
        t2, v2 = read_back("headroom_x", figs)
        names = ["headroom_mv", "vth_mv", "slope_v_us", "td_ns", "vsg_in_mv", "vsdsat_mv", "vsw_mv", "vbp_mv"]
        values = dict(zip(names, require(figs, names)))
    except (BenchError, SimulationError, FigureError, OSError) as exc:
        print(f"headroom_x bench failed: {exc}", file=sys.stderr)
        return 1
    values.update(iref_ua=iref, ich_ua=ich, ith_ua=ith, vth_bias_mv=vth_bias, vbp_macro_mv=vbp_macro,
                  temp_c=t2, vdd_v=v2, bias_temp_c=t1, bias_vdd_v=v1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
