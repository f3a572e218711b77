"""TEST-mode step ratio (step bench): the output steps for a high code against those for a low code.

Each step is the mean of the output in the settled window after an edge of the code minus the mean in the
settled window before it, taken with the sign of the code's change, so that rising and falling edges both
count and the high-pass droop cancels in their average. The ratio is mean(high steps) / mean(low steps).
"""
import argparse
import sys

import numpy as np

from measure import segments, wrdata


def steps(t, code, v):
    """List of (edge time, |code change|, step in volts, signed by the code's change)."""
    found = segments.edges(t, code)
    if not found:
        raise ValueError("the code never changes")
    windows = segments.settled_windows([e[0] for e in found], float(t[-1]))
    means = [segments.mean_over(t, v, a, b) for a, b in windows]
    out = []
    for k, (te, before, after) in enumerate(found):
        sign = 1.0 if after > before else -1.0
        out.append((te, abs(after - before), sign * (means[k + 1] - means[k])))
    return out


def ratio(t, code, v, high=15, low=1):
    """Return (ratio, mean high step, mean low step) in volts."""
    found = steps(t, code, v)
    hi = [s for _, size, s in found if size == high]
    lo = [s for _, size, s in found if size == low]
    if not hi or not lo:
        raise ValueError(f"need edges of size {high} and {low}; found sizes {sorted({f[1] for f in found})}")
    mean_hi, mean_lo = float(np.mean(hi)), float(np.mean(lo))
    if mean_lo == 0:
        raise ValueError("the low-code step is zero")
    return mean_hi / mean_lo, mean_hi, mean_lo


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="step.dat", help="wrdata file: time, v(code), v(col)")
    parser.add_argument("--code", default="v(code)")
    parser.add_argument("--out", default="v(col)")
    parser.add_argument("--high", type=int, default=15)
    parser.add_argument("--low", type=int, default=1)
    args = parser.parse_args(argv)
    data = wrdata.read(wrdata.run_file(args.file))
    r, hi, lo = ratio(data["time"], data[args.code], data[args.out], args.high, args.low)
    wrdata.emit("ratio", r)
    wrdata.emit("step_high_mv", hi * 1e3)
    wrdata.emit("step_low_mv", lo * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
