"""Reduction of the modes bench: one transient through IDLE, MEA, CC and TEST.

The enables and the code are read back from the waveform, so the figures follow the deck's schedule:
- each opening of S_RX / S_RY (en_rst falling) starts a mode's recording; the mode is MEA if en_mea is on,
  TEST if en_tst is on, else CC;
- rec_<mode>_ms: time from that opening until out, averaged over one period of the 1 kHz test sine (so
  that the sine itself does not count), last lies more than 10 mV from vref, before the mode's first
  stimulus (0 when it never leaves);
- gain_mea_db, gain_cc_db: lock-in amplitude at 1 kHz of col over the pin (mea, we), over whole periods from
  1 ms after the opening to the first code change, 4 ms or the next break;
- gain_test_db: mean step of col over mean step of inn at the TEST code toggles (as the step bench);
- icc<k>_na: mean current into the cell fixture over whole periods of the test sine, from 1 ms after the
  code reached k to its next change; cc_step<k>_mv: col's mean over the same window minus its mean over the
  2 ms (two periods) before the code edge, for k = 1 and 2 (codes 1 and 2 follow 0 and 1);
- kick_cc_mv: largest |we - we before| in the 100 us after the CC make (en_cc rising), we taken as its
  mean over 1 us: the make's switching spike (a few ns, tens of fC into the pad, microvolts on the
  membrane) is left out and the step that the cell is charged by is kept (design log, item 26);
  kick_cell_mv: largest |membrane - membrane before| in the 2 ms after the make (the fixture's cell node);
- rec_cc15_ms: time from the CC code's return from 15 to 0 until out, averaged over one period of the
  sine, last lies more than 10 mV from its settled level (its mean over the last 2 ms of the CC mode,
  50 ms after the return); not printed if out has not settled there or is still outside the band.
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


def recovery(t, dev, t0, t1, band=10e-3, period=1 / F_SINE, settled=False):
    """Time after t0 at which dev, averaged over one period, last lies outside +-band (0 if never).

    With settled=True, a dev still outside the band at the end of the window raises ValueError: the
    recovery is then longer than the window and is not a figure."""
    grid = np.arange(t0, t1, 1e-6)
    avg = np.convolve(np.interp(grid, t, dev), np.ones(1000) / 1000, mode="valid")
    centres = grid[: len(avg)] + period / 2
    far = np.nonzero(np.abs(avg) > band)[0]
    if settled and len(far) and far[-1] == len(avg) - 1:
        raise ValueError(f"still {abs(avg[-1]) * 1e3:.1f} mV out at the end of the "
                         f"{(t1 - t0) * 1e3:.1f} ms window")
    return 0.0 if len(far) == 0 else (float(centres[far[-1]]) - t0) * 1e3


def mean_1us(t, v, t0, t1):
    """v averaged over 1 us, on a 0.1 us grid from t0 to t1."""
    grid = np.arange(t0, t1, 1e-7)
    return np.convolve(np.interp(grid, t, v), np.ones(10) / 10, mode="valid")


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
        # the recording ends at the mode's first code change, 5 ms after the opening, or at the next
        # break (en_rst closing), whichever comes first
        stop = min(later[0] if later else float(t[-1]), t_open + 5e-3, t_end)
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
            we_before = float(np.mean(mean_1us(t, d["v(we)"], make - 2e-6, make - 1e-7)))
            we_after = mean_1us(t, d["v(we)"], make, make + 100e-6)
            figures["kick_cc_mv"] = float(np.max(np.abs(we_after - we_before))) * 1e3
            cell_before = float(np.interp(make, t, d["v(cell)"]))
            sel = (t >= make) & (t <= make + 2e-3)
            figures["kick_cell_mv"] = float(np.max(np.abs(d["v(cell)"][sel] - cell_before))) * 1e3
            back = [e for e in mine if e[1] == 15 and e[2] == 0]
            if len(back) != 1:
                raise ValueError("expected one return of the CC code from 15 to 0")
            # out returns to its own DC in CC mode, which at ff_hot lies 10 to 20 mV from vref (the two
            # pseudo-resistors' drops differ): the target is out's mean over the last 2 ms of the CC mode,
            # taken only if out has settled there (it moves by less than 2 mV over the last 5 ms) and lies
            # within the output's 100 mV room (design log, item 42)
            level = segments.mean_over(t, out - vref, t_end - 2e-3, t_end)
            drift = level - segments.mean_over(t, out - vref, t_end - 7e-3, t_end - 5e-3)
            try:
                if abs(drift) > 2e-3 or abs(level) > 0.1:
                    raise ValueError(f"out not settled at the end of the CC mode (at {level * 1e3:.1f} mV "
                                     f"from vref, moving {drift * 1e3:.1f} mV over the last 5 ms)")
                figures["rec_cc15_ms"] = recovery(t, out - vref - level, back[0][0], t_end, settled=True)
            except ValueError as err:
                print(f"rec_cc15_ms not measured: {err}")
        if mode == "test":
            sel = (t >= t_open) & (t <= t_end)
            col_steps = steps.steps(t[sel], d["v(code)"][sel], d["v(col)"][sel])
            inn_steps = steps.steps(t[sel], d["v(code)"][sel], d["v(xdut.xafe.xch.inn)"][sel])
            gain = np.mean([s for _, _, s in col_steps]) / np.mean([s for _, _, s in inn_steps])
            figures["gain_test_db"] = 20 * np.log10(abs(gain))
    need = ["gain_mea_db", "gain_cc_db", "gain_test_db", "icc1_na", "icc2_na", "icc15_na",
            "cc_step1_mv", "cc_step2_mv", "kick_cc_mv", "kick_cell_mv", "rec_mea_ms", "rec_cc_ms",
            "rec_test_ms"]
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
