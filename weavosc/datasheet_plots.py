"""The datasheet's plots from one `signoff run` of signoff/weavosc.toml.

    python3 -m weavosc.datasheet_plots RUN_FOLDER "caption naming the run"

RUN_FOLDER is signoff's folder of that run (build/signoff/weavosc). Writes
doc/plots/trimmed_vs_temp.png (frequency after trim against temperature, each
corner at both supply ends, and the mismatch samples, from spec/values.csv)
doc/plots/startup.png (the clock's period by period frequency from the
10 us supply ramp at each corner, from the startup bench's startup_wave.txt)
and doc/plots/enable.png (EN, CLK and V_TH through a stop and a start at tt,
from the enable bench's enable_start_wave.txt).
"""

import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import F_TARGET_HZ, startup  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow", "fast")
_WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+) vdd=([\d.]+)(?: sample (\d+))?$")


def trimmed(values):
    """{(corner, vdd, sample or 0): [(temp, frequency in MHz)]} of the trimmed rows."""
    out = {}
    with open(values) as f:
        for row in csv.DictReader(f):
            if row["row"] not in ("trimmed_accuracy", "trimmed_accuracy_mismatch"):
                continue
            m = _WHERE.match(row["where"])
            if not m:
                raise ValueError(f"unparsed place {row['where']!r} in {values}")
            corner, temp, vdd, sample = m.groups()
            f_mhz = F_TARGET_HZ / 1e6 * (1 + float(row["value"]) / 100)
            out.setdefault((corner, float(vdd), int(sample or 0)), []).append((float(temp), f_mhz))
    if not out:
        raise ValueError(f"no trimmed rows in {values}")
    return {k: sorted(v) for k, v in out.items()}


def plot_trimmed(run, caption):
    data = trimmed(run / "spec" / "values.csv")
    fig, ax = plt.subplots(figsize=(6.5, 4), dpi=100)
    first = True
    for (corner, vdd, sample), pts in data.items():
        if sample:
            ax.plot(*zip(*pts), color="0.75", lw=0.7, marker=".",
                    label="tt, 20 mismatch samples" if first else None)
            first = False
    for k, corner in enumerate(CORNERS):
        for vdd, ls in ((1.08, "-"), (1.32, "--")):
            pts = data.get((corner, vdd, 0))
            if pts:
                ax.plot(*zip(*pts), ls, color=f"C{k}", marker="o", label=f"{corner}, {vdd} V")
    for lim in (0.97, 1.03):
        ax.axhline(F_TARGET_HZ / 1e6 * lim, color="k", lw=0.8, ls=":")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("frequency after trim (MHz)")
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("weavosc after one trim at 27 C, 1.2 V (transistors, extracted core)\n" + caption,
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(PLOTS / "trimmed_vs_temp.png")


def rising_edges(t, v, level):
    """Times where v rises through level, interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def plot_startup(run, caption, tramp="1e-05"):
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.5), dpi=100)
    for k, corner in enumerate(CORNERS):
        wave = run / "spec" / "startup" / f"{corner}_tramp_{tramp}" / "startup_wave.txt"
        d = np.loadtxt(wave)
        t, vdd, clk = d[:, 0], d[:, 1], d[:, 3]
        # edges at half the supply of their instant, as weavosc.startup times pulses
        up = vdd >= startup.VDD_EDGE_V
        edges = rising_edges(t[up], clk[up] - 0.5 * vdd[up], 0.0)
        if len(edges) < 10:
            raise ValueError(f"{wave}: only {len(edges)} clock edges")
        ax1.plot(t * 1e6, vdd, color=f"C{k}", label=corner)
        ax2.plot(edges[1:] * 1e6, 1e-6 / np.diff(edges), ".-", ms=2, color=f"C{k}", label=corner)
    t_ramp = float(tramp) * 1e6
    for ax in (ax1, ax2):
        ax.axvline(t_ramp + 5, color="k", lw=0.8, ls=":")
    ax1.set_ylabel("VDD (V)")
    ax1.legend(fontsize=7)
    ax2.set_ylabel("each period (MHz)")
    ax2.set_xlabel(f"time (us); dotted: 5 us after the {t_ramp:g} us ramp ends")
    fig.suptitle("weavosc start-up from a supply ramp, code 64\n" + caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(PLOTS / "startup.png")


def plot_enable(run, caption):
    wave = run / "spec" / "enable" / "tt" / "enable_start_wave.txt"
    d = np.loadtxt(wave)
    t, clk, en, vth = d[:, 0] * 1e6, d[:, 1], d[:, 3], d[:, 5]
    fig, axes = plt.subplots(2, 2, sharey="row", figsize=(7.5, 4.5), dpi=100,
                             gridspec_kw={"width_ratios": [1, 2]})
    for col, (t0, t1, what) in enumerate(((0.2, 0.9, "the stop"), (1.4, 3.4, "the start"))):
        m = (t >= t0) & (t <= t1)
        ax = axes[0][col]
        ax.plot(t[m], en[m] + 1.5, color="C1", label="EN (offset 1.5 V)")
        ax.plot(t[m], clk[m], color="C0", label="CLK")
        ax.set_title(what, fontsize=8)
        axes[1][col].plot(t[m], 1e3 * vth[m], color="C2")
        axes[1][col].set_xlabel("time (us)")
    axes[0][0].set_ylabel("V")
    axes[0][0].legend(fontsize=6, loc="center left")
    axes[1][0].set_ylabel("V_TH (mV)")
    fig.suptitle("weavosc EN through a stop and a start, tt, code 64\n" + caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(PLOTS / "enable.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, caption = pathlib.Path(argv[1]), argv[2]
    plot_trimmed(run, caption)
    plot_startup(run, caption)
    plot_enable(run, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
