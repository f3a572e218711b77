"""docs/seq_cosim.png: the sequencer's RTL driving the channel, from the cosim bench's waveform.

    signoff sim signoff/hamic.toml cosim --corner tt
    python3 -m measure.plot_cosim build/signoff/hamic.sim.cosim/spec/cosim/tt/cosim.dat \
        docs/seq_cosim.png

(make plots-seq runs both.) A third argument names the run in the title when the waveform comes from
another run, e.g. build/signoff/hamic/spec/cosim/tt/cosim.dat and "signoff run signoff/hamic.toml at
COMMIT". Top: the enables that the logic drove and col over the whole run (IDLE, MEA,
CC, TEST with its 0 / 15 and 0 / 1 toggles); bottom: the change from MEA to CC, cycle by cycle: the code
at 0, the break, the hold one cycle after it and until a cycle before the make, en_rst over the make.
"""
import sys

import matplotlib
import numpy as np

from measure import wrdata

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TRACES = ["en_tst", "en_cc", "en_we", "en_ref", "en_mea", "en_hld", "en_rst"]
RUN = "signoff sim signoff/hamic.toml cosim --corner tt"


def lanes(ax, d, t_unit, span):
    t = d["time"]
    sel = (t >= span[0]) & (t <= span[1])
    vdd = float(np.max(d["v(en_rst)"]))
    for k, name in enumerate(TRACES):
        ax.plot(t[sel] / t_unit, 1.4 * k + d[f"v({name})"][sel] / vdd, lw=1.0)
    ax.set_yticks([1.4 * k + 0.5 for k in range(len(TRACES))], TRACES)
    ax.set_xlim(span[0] / t_unit, span[1] / t_unit)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__)
        return 2
    run = argv[2] if len(argv) == 3 else RUN
    d = wrdata.read(argv[0])
    t = d["time"]
    fig, (top, mid, low) = plt.subplots(3, 1, figsize=(8.0, 7.5), dpi=100,
                                        gridspec_kw={"height_ratios": [3, 1.3, 3]})
    lanes(top, d, 1e-3, (0.0, float(t[-1])))
    top.set_title(f"hamic_seq driving the channel at tt ({run})", fontsize=9)
    mid.plot(t / 1e-3, (d["v(col)"] - d["v(xdut.vref)"]) * 1e3, lw=0.8, color="k")
    mid.set_ylim(-80, 20)
    mid.set_ylabel("col - vref, mV", fontsize=8)
    code = mid.twinx()
    code.plot(t / 1e-3, d["v(code)"], lw=0.8, color="tab:red")
    code.set_ylim(-4, 16)
    code.set_ylabel("code", color="tab:red", fontsize=8)
    mid.set_xlim(0.0, float(t[-1]) / 1e-3)
    mid.set_xlabel("ms")
    vdd = float(np.max(d["v(en_rst)"]))
    breaks = [x for x in t[1:][(d["v(en_mea)"][:-1] > vdd / 2) & (d["v(en_mea)"][1:] <= vdd / 2)]]
    if not breaks:
        raise ValueError("no MEA break in the waveform")
    b = breaks[0]
    lanes(low, d, 1e-6, (b - 5e-6, b + 60e-6))
    low.set_xlabel("us")
    low.set_title("MEA to CC: break, 52-cycle dead time with the hold, make under en_rst", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
