"""The datasheet's electrical characteristics from one `signoff run`.

    python3 -m weavosc.datasheet_table RUN_FOLDER "run description" [DATASHEET]

RUN_FOLDER is signoff's folder of the run of signoff/weavosc.toml
(build/signoff/weavosc); the figures come from its spec/values.csv and, for
figures that no row judges (the untrimmed frequency and supply current at
slow and fast), from the osc bench's own log at each corner. The table
replaces what stands between `<!-- characteristics -->` and
`<!-- /characteristics -->` in DATASHEET (doc/datasheet.md). The macro's
size and its whole extraction's figures come from the run of
signoff/weavosc_top.toml beside it (RUN_FOLDER/../weavosc_top) and replace
what stands between `<!-- macro -->` and `<!-- /macro -->`.
"""

import csv
import pathlib
import sys

from . import F_TARGET_HZ
from .figures import parse_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- characteristics -->", "<!-- /characteristics -->"
MACRO_BEGIN, MACRO_END = "<!-- macro -->", "<!-- /macro -->"
# the top's rows: label, row, unit, format
MACRO_ROWS = [("Width", "macro_width", "um", "{:.2f}"), ("Height", "macro_height", "um", "{:.2f}"),
              ("Area", "macro_area", "um^2", "{:.0f}"),
              ("Duty cycle, whole extraction, tt, code 64", "macro_duty", "%", "{:.2f}"),
              ("Frequency, whole extraction, tt, code 64", "macro_freq", "MHz", "{:.3f}"),
              ("Supply current, whole extraction, tt, code 64", "macro_idd", "uA", "{:.1f}")]
CORNERS = ("slow", "tt", "fast")
SOURCE = {"configured": "E", "schematic": "S (a schematic)"}

# parameter, conditions, row, unit, scale, source override
ROWS = [
    ("Frequency after one trim at 27 C, 1.2 V", "tt, slow, fast; 1.08 and 1.32 V; -20, 27, 105 C",
     "trimmed_accuracy", "MHz", "freq", None),
    ("Frequency after one trim, mismatch", "tt, 20 fixed-seed samples, the same 6 points",
     "trimmed_accuracy_mismatch", "MHz", "freq", None),
    ("Frequency at code 1 (trim range, low end)", "each process, 27 C, 1.2 V",
     "trim_reach_high", "MHz", None, None),
    ("Frequency at code 126 (trim range, high end)", "each process, 27 C, 1.2 V",
     "trim_reach_low", "MHz", None, None),
    ("Largest step between adjacent codes", "each corner, codes 0..127",
     "trim_step", "%", None, None),
    ("Untrimmed spread, sigma over mean", "tt, code 64, 20 samples",
     "untrimmed_sigma", "", None, None),
    ("Duty cycle", "each corner, code 64, 50 fF", "duty_cycle", "%", None, None),
    ("Duty cycle, mismatch", "tt, code 64, 20 samples", "duty_cycle_mismatch", "%", None, None),
    ("Clock error 5 us after a supply ramp", "each corner, ramps of 1 and 10 us",
     "startup_settling", "%", None, None),
    ("Clock error from 2 us after a code change", "each corner, code 64 to 0 and to 127",
     "codestep_settling", "%", None, None),
    ("Clock error from 2 us after a supply ramp, each period", "each corner, ramps of 1 and 10 us",
     "startup_settle_2us", "%", None, None),
    ("Threshold V_TH, peak through the start", "each corner, ramps of 1 and 10 us, code 64",
     "startup_vth_peak", "mV", None, None),
    ("Reference current I_REF", "each corner", "refout_iref_window", "uA", None, None),
    ("Reference current change, output 0.35 V to VDD - 0.35 V", "slow",
     "iref_compliance", "%", None, None),
    ("Reference positive loop gain, largest magnitude", "each corner", "ref_loop_gain", "", None, None),
    ("Threshold V_TH at code 0 (its highest V_TH)", "1.08 V; -20, 27, 105 C; each process",
     "vth_bound", "mV", None, None),
    ("Reset switch leakage, share of I_CH", "each corner, 0.45 V", "reset_leakage", "%", None, None),
    ("Comparator input offset, sigma", "tt, 20 samples", "comparator_offset", "mV", None, None),
    ("Period jitter, estimate from .noise", "each corner, near the trimmed code",
     "period_jitter", "ps", None, "N"),
    ("Model frequency against transistors", "each corner, codes 0, 64, 127",
     "model_accuracy", "%", None, "M against"),
    ("Supply current with EN low (off)", "each corner, after a 1 us supply ramp with EN low",
     "offcur_all", "nA", None, None),
    ("Time from EN's rise to the first CLK edge, from a stop", "each corner, code 64",
     "enable_first_edge", "us", None, None),
    ("Time from EN's rise to the first CLK edge, after a supply ramp with EN low",
     "each corner, code 64", "offcur_first_edge", "us", None, None),
    ("Shortest CLK pulse from EN's rise, share of the period", "each corner, code 64",
     "enable_start_pulse", "%", None, None),
    ("Periods from EN's fall to CLK's last fall", "EN falling at 8 phases (tt), 2 (slow, fast)",
     "enable_stop_periods", "", None, None),
    ("Shortest CLK pulse through a stop, share of the period", "EN falling at 8 phases (tt), 2 (slow, fast)",
     "enable_stop_pulse", "%", None, None),
    ("Shortest CLK pulse through a supply ramp, share of the period", "each corner, ramps of 1 and 10 us",
     "startup_min_pulse", "%", None, None),
]


def values(run):
    """{row: [(place, value, netlist)]} from spec/values.csv."""
    out = {}
    with open(run / "spec" / "values.csv", newline="") as f:
        for r in csv.DictReader(f):
            try:
                out.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["netlist"]))
            except ValueError as exc:
                raise ValueError(f"unparsed value in {run}/spec/values.csv: {r}") from exc
    return out


def typical(entries):
    """The tt value if there is one place at tt (with nothing else named), else None."""
    tt = [v for w, v, _ in entries if w == "tt" or w.startswith("tt ") and "sample" not in w
          and "=" not in w]
    return tt[0] if len(tt) == 1 else None


def fmt(v, unit):
    if v is None:
        return "-"
    if unit == "MHz":
        return f"{v:.3f}"
    return f"{v:.4g}" if abs(v) >= 10 else f"{v:.3g}"


def osc_figures(run, corner):
    log = run / "spec" / "osc" / corner / "command.log"
    figs = parse_figures(log.read_text())
    for name in ("freq_mhz", "idd_ua"):
        if not isinstance(figs.get(name), float):
            raise ValueError(f"{log}: no {name}")
    return figs


def table(run):
    vals = values(run)
    lines = ["| parameter | conditions | min | typ | max | unit | from |",
             "|---|---|---|---|---|---|---|"]
    osc = {c: osc_figures(run, c) for c in CORNERS}
    # the osc bench's figures carry the source of its own row
    osc_src = SOURCE.get(vals["duty_cycle"][0][2], vals["duty_cycle"][0][2])
    lines.append("| Frequency at reset code 64, untrimmed | slow / tt / fast corner | "
                 f"{osc['slow']['freq_mhz']:.3f} | {osc['tt']['freq_mhz']:.3f} | "
                 f"{osc['fast']['freq_mhz']:.3f} | MHz | {osc_src} |")
    for name, cond, row, unit, scale, src in ROWS:
        entries = vals.get(row)
        if not entries:
            raise ValueError(f"row {row} has no value in {run}/spec/values.csv")
        vs = [v for _, v, _ in entries]
        typ = typical(entries)
        if scale == "freq":
            to_f = lambda e: F_TARGET_HZ / 1e6 * (1 + e / 100)  # noqa: E731
            lo, hi = to_f(min(vs)), to_f(max(vs))
            t = None
            extra = f" ({min(vs):+.2f} to {max(vs):+.2f}% of 8 MHz)"
        else:
            lo, hi, t, extra = min(vs), max(vs), typ, ""
        if len(vs) == 1:
            # one place: typical at tt, else the figure at its one corner as the bound
            at_tt = entries[0][0].startswith("tt")
            lo, t, hi = None, vs[0] if at_tt else None, None if at_tt else vs[0]
        source = SOURCE.get(entries[0][2], entries[0][2])
        if src == "M against":
            source = f"M against {source}"
        elif src:
            source = src
        lines.append(f"| {name}{extra} | {cond} | {fmt(lo, unit)} | {fmt(t, unit)} | "
                     f"{fmt(hi, unit)} | {unit} | {source} |")
    lines.append("| Supply current, oscillating, 50 fF on CLK | slow / tt / fast corner | "
                 f"{osc['slow']['idd_ua']:.1f} | {osc['tt']['idd_ua']:.1f} | "
                 f"{osc['fast']['idd_ua']:.1f} | uA | {osc_src} |")
    return lines


def macro_table(run_top):
    vals = values(run_top)
    lines = ["| quantity | value | unit |", "|---|---|---|"]
    for label, row, unit, form in MACRO_ROWS:
        entries = vals.get(row)
        if not entries or len(entries) != 1:
            raise ValueError(f"row {row} has not one value in {run_top}/spec/values.csv")
        lines.append(f"| {label} | {form.format(entries[0][1])} | {unit} |")
    return lines


def replace(text, begin, end, body):
    if begin not in text or end not in text:
        raise ValueError(f"no {begin} ... {end}")
    head, rest = text.split(begin, 1)
    return head + "\n".join([begin, ""] + body + ["", end]) + rest.split(end, 1)[1]


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    run, desc = pathlib.Path(argv[1]), argv[2]
    sheet = pathlib.Path(argv[3]) if len(argv) == 4 else ROOT / "doc" / "datasheet.md"
    note = f"Generated by `python3 -m weavosc.datasheet_table` from {desc}."
    try:
        text = replace(sheet.read_text(), BEGIN, END, [note, ""] + table(run))
        top_note = note.replace("signoff/weavosc.toml", "signoff/weavosc_top.toml")
        text = replace(text, MACRO_BEGIN, MACRO_END,
                       [top_note, ""] + macro_table(run.parent / "weavosc_top"))
    except ValueError as exc:
        print(f"{sheet}: {exc}", file=sys.stderr)
        return 1
    sheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
