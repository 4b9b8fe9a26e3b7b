"""Plot CLK, both capacitor ramps and the threshold from the osc bench's
osc_wave.txt (ngspice wrdata: time/value column pairs).

    python3 -m weavosc.plot_osc WAVE.txt OUT.png "caption naming the run"
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(wave, out, caption, span_ns=400.0):
    data = np.loadtxt(wave)
    t = data[:, 0] * 1e9
    clk, ca, cb, vth = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    keep = t >= t[-1] - span_ns
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    ax1.plot(t[keep], clk[keep], color="k")
    ax1.set_ylabel("CLK (V)")
    ax2.plot(t[keep], ca[keep], label="CA")
    ax2.plot(t[keep], cb[keep], label="CB")
    ax2.plot(t[keep], vth[keep], "--", label="VTH")
    ax2.set_ylabel("V")
    ax2.set_xlabel("time (ns)")
    ax2.legend(loc="upper right", fontsize=8)
    fig.suptitle(caption, fontsize=9)
    fig.tight_layout()
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
