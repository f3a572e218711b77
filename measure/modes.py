"""Reduction of the modes bench: one transient through IDLE, MEA, CC and TEST.

The enables and the code are read back from the waveform, so the figures follow the deck's schedule:
- each opening of S_RX / S_RY (en_rst falling) starts a mode's recording; the mode is MEA if en_mea is on,
  TEST if en_tst is on, else CC;
- rec_<mode>_ms: time from that opening until out, averaged over one period of the 1 kHz test sine (so
  that the sine itself does not count), last lies more than 10 mV from vref, before the mode's first
  stimulus (0 when it never leaves);
- gain_mea_db, gain_cc_db: lock-in amplitude at 1 kHz of col over the pin (mea, we), over whole periods from
  1 ms after the opening to the first code change or 4 ms;
- gain_test_db: mean step of col over mean step of inn at the TEST code toggles (as the step bench);
- icc<k>_na: mean current into the cell fixture over whole periods of the test sine, from 1 ms after the
  code reached k to its next change; cc_step<k>_mv: col's mean over the same window minus its mean over the
  2 ms (two periods) before the code edge, for k = 1 and 2 (codes 1 and 2 follow 0 and 1);
- kick_cc_mv: largest |we - we before| in the 100 us after the CC make (en_cc rising).
"""
import argparse
import sys

import numpy as np

from measure import segments, steps, wrdata

F_SINE = 1e3


def rising(t, v, level):
    """Times where v crosses `level` upward (first point at or above it)."""
    above = v >= level
    return [float(t[k]) for k in np.nonzero(~above[:-1] & above[1:])[0] + 1]


def falling(t, v, level):
    above = v >= level
    return [float(t[k]) for k in np.nonzero(above[:-1] & ~above[1:])[0] + 1]


def lock_in(t, v, t0, t1, f=F_SINE):
    """Complex amplitude of v at f over [t0, t1] (whole periods), by projection on a uniform grid."""
    n = int(round((t1 - t0) * f))
    if n < 1 or abs((t1 - t0) * f - n) > 1e-6:
        raise ValueError("the lock-in window must hold whole periods")
    grid = np.linspace(t0, t1, 400 * n, endpoint=False)
    vv = np.interp(grid, t, v)
    return 2 * np.mean(vv * np.exp(-2j * np.pi * f * grid))


def recovery(t, dev, t0, t1, band=10e-3, period=1 / F_SINE):
    """Time after t0 at which dev, averaged over one period, last lies outside +-band (0 if never)."""
    grid = np.arange(t0, t1, 1e-6)
    avg = np.convolve(np.interp(grid, t, dev), np.ones(1000) / 1000, mode="valid")
    centres = grid[: len(avg)] + period / 2
    far = np.nonzero(np.abs(avg) > band)[0]
    return 0.0 if len(far) == 0 else (float(centres[far[-1]]) - t0) * 1e3


def reduce(d):
    t = d["time"]
    vdd = float(np.max(d["v(en_rst)"]))
    half = vdd / 2
    out, vref = d["v(xdut.xafe.out)"], d["v(xdut.vref)"]
    code_edges = segments.edges(t, d["v(code)"])
    figures = {}
    opens = falling(t, d["v(en_rst)"], half)
    closes = rising(t, d["v(en_rst)"], half)
    if len(opens) != 3:
        raise ValueError(f"expected three openings of S_RX, found {len(opens)}")
    for t_open in opens:
        k = int(np.searchsorted(t, t_open))
        mode = "mea" if d["v(en_mea)"][k] > half else "test" if d["v(en_tst)"][k] > half else "cc"
        t_end = min([c for c in closes if c > t_open] + [float(t[-1])])
        mine = [e for e in code_edges if t_open < e[0] < t_end]
        later = [e[0] for e in mine]
        stop = min(later[0] if later else float(t[-1]), t_open + 5e-3)
        figures[f"rec_{mode}_ms"] = recovery(t, out - vref, t_open, stop)
        if mode in ("mea", "cc"):
            pin = d["v(mea)"] if mode == "mea" else d["v(we)"]
            t0 = t_open + 1e-3
            t1 = t0 + np.floor((stop - t0) * F_SINE + 1e-9) / F_SINE
            gain = abs(lock_in(t, d["v(col)"], t0, t1)) / abs(lock_in(t, pin, t0, t1))
            figures[f"gain_{mode}_db"] = 20 * np.log10(gain)
        if mode == "cc":
            for (te, _, level), nxt in zip(mine, mine[1:] + [(t_end, 0, 0)]):
                a = te + 1e-3
                b = a + np.floor((nxt[0] - a) * F_SINE + 1e-9) / F_SINE
                if level in (1, 2, 15):
                    figures[f"icc{int(level)}_na"] = segments.mean_over(t, d["i(vsw)"], a, b) * 1e9
                if level in (1, 2):
                    before = segments.mean_over(t, d["v(col)"], te - 2e-3, te)
                    # the channel inverts (col falls as we rises): the response is given as a magnitude
                    figures[f"cc_step{int(level)}_mv"] = abs(segments.mean_over(t, d["v(col)"], a, b) - before) * 1e3
            make = [x for x in rising(t, d["v(en_cc)"], half) if x < t_open][-1]
            sel = (t >= make) & (t <= make + 100e-6)
            we_before = float(np.interp(make - 1e-6, t, d["v(we)"]))
            figures["kick_cc_mv"] = float(np.max(np.abs(d["v(we)"][sel] - we_before))) * 1e3
        if mode == "test":
            sel = (t >= t_open) & (t <= t_end)
            col_steps = steps.steps(t[sel], d["v(code)"][sel], d["v(col)"][sel])
            inn_steps = steps.steps(t[sel], d["v(code)"][sel], d["v(xdut.xafe.xch.inn)"][sel])
            gain = np.mean([s for _, _, s in col_steps]) / np.mean([s for _, _, s in inn_steps])
            figures["gain_test_db"] = 20 * np.log10(abs(gain))
    need = ["gain_mea_db", "gain_cc_db", "gain_test_db", "icc1_na", "icc2_na", "icc15_na",
            "cc_step1_mv", "cc_step2_mv", "kick_cc_mv", "rec_mea_ms", "rec_cc_ms", "rec_test_ms"]
    missing = [n for n in need if n not in figures]
    if missing:
        raise ValueError(f"the waveform did not give {missing}")
    figures["rec_ms"] = max(figures["rec_mea_ms"], figures["rec_cc_ms"], figures["rec_test_ms"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="modes.dat")
    args = parser.parse_args(argv)
    figures = reduce(wrdata.read(wrdata.run_file(args.file)))
    for name in sorted(figures):
        wrdata.emit(name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
