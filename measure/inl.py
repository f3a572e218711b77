"""DAC integral non-linearity (inl bench), endpoint fit.

The codes are stepped in one transient; each code's output current is the mean over the settled part of
its segment. With I0 and I15 the end points, LSB = (I15 - I0) / 15 and INL(k) = (Ik - I0) / LSB - k;
DNL(k) = (Ik - Ik-1) / LSB - 1. The figure is max |INL| in LSB.
"""
import argparse
import sys

import numpy as np

from measure import segments, wrdata


def levels(t, code, i):
    """Mean current for each code 0..15, from a transient in which every code is held once."""
    found = segments.edges(t, code)
    windows = segments.settled_windows([e[0] for e in found], float(t[-1]))
    codes = [found[0][1]] + [e[2] for e in found]
    table = {}
    for c, (a, b) in zip(codes, windows):
        if c in table:
            raise ValueError(f"code {c:g} is held twice")
        table[c] = segments.mean_over(t, i, a, b)
    return table


def inl_dnl(currents):
    """INL and DNL in LSB (arrays over codes 0..N) from currents for codes 0..N, endpoint fit."""
    cur = np.asarray(currents, dtype=float)
    if cur.ndim != 1 or len(cur) < 3 or not np.all(np.isfinite(cur)):
        raise ValueError("need finite currents for at least three codes")
    n = len(cur) - 1
    lsb = (cur[-1] - cur[0]) / n
    if lsb == 0:
        raise ValueError("the transfer has no span")
    inl = (cur - cur[0]) / lsb - np.arange(n + 1)
    dnl = np.concatenate(([0.0], np.diff(cur) / lsb - 1))
    return inl, dnl, lsb


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="inl.dat", help="wrdata file: time, v(code), i(...)")
    parser.add_argument("--code", default="v(code)")
    parser.add_argument("--current", default="i(vwe)")
    parser.add_argument("--codes", type=int, default=16)
    args = parser.parse_args(argv)
    data = wrdata.read(wrdata.run_file(args.file))
    table = levels(data["time"], data[args.code], data[args.current])
    missing = [c for c in range(args.codes) if float(c) not in table]
    if missing:
        raise ValueError(f"codes never held: {missing}")
    inl, dnl, lsb = inl_dnl([table[float(c)] for c in range(args.codes)])
    wrdata.emit("inl_lsb", float(np.max(np.abs(inl))))
    wrdata.emit("dnl_lsb", float(np.max(np.abs(dnl))))
    wrdata.emit("lsb_na", abs(lsb) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
