"""Gain and band corners of the channel from an AC sweep (ac bench).

gain_db is |H| at 1 kHz (log-interpolated). The high-pass and low-pass corners are the frequencies below
and above 1 kHz where |H| has fallen 3.01 dB under its value at 1 kHz, found by log-log interpolation
between the sweep's points. band() raises when the sweep does not reach a corner on either side; the
bench's post (main) then still prints the gain and the corner it found, and names the corner it did not
find instead of printing a figure for it, so that its row reads 'not measured' while the gain row is
judged on its value (a channel with its feedback broken has a gain but may have no corner).
"""
import argparse
import sys

import numpy as np

from measure import dc, wrdata

F_MID = 1e3


def _crossing(f, db, level, side):
    """Frequency where db crosses `level`, searching outward from 1 kHz (side -1: down, +1: up)."""
    mid = int(np.searchsorted(f, F_MID))
    order = range(mid, 0, -1) if side < 0 else range(mid, len(f))
    for k in order:
        j = k - 1 if side < 0 else k + 1
        if j < 0 or j >= len(f):
            break
        if (db[k] - level) * (db[j] - level) <= 0 and db[k] != db[j]:
            frac = (level - db[k]) / (db[j] - db[k])
            return float(10 ** (np.log10(f[k]) + frac * (np.log10(f[j]) - np.log10(f[k]))))
    raise ValueError(f"no {'high-pass' if side < 0 else 'low-pass'} corner within the sweep "
                     f"({f[0]:.3g} to {f[-1]:.3g} Hz)")


def _checked(f, h):
    """The sweep as arrays (f, |H| in dB), after checking its shape and values."""
    f = np.asarray(f, dtype=float)
    mag = np.abs(np.asarray(h))
    if f.ndim != 1 or f.shape != mag.shape or len(f) < 3:
        raise ValueError("frequency and response must be 1-D arrays of the same length, at least 3 points")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if not (f[0] < F_MID < f[-1]):
        raise ValueError("the sweep must span 1 kHz")
    if np.any(mag <= 0) or not np.all(np.isfinite(mag)):
        raise ValueError("the response must be finite and non-zero")
    return f, 20 * np.log10(mag)


def gain(f, db):
    """|H| at 1 kHz in dB, log-interpolated."""
    return float(np.interp(np.log10(F_MID), np.log10(f), db))


def band(f, h):
    """Return (gain_db at 1 kHz, f_hp in Hz, f_lp in Hz) for frequencies f and complex or magnitude h."""
    f, db = _checked(f, h)
    gain_db = gain(f, db)
    level = gain_db - 10 * np.log10(2)
    return gain_db, _crossing(f, db, level, -1), _crossing(f, db, level, +1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="ac.dat", help="wrdata file: frequency, v(col)")
    parser.add_argument("--vector", default="v(col)")
    args = parser.parse_args(argv)
    try:
        dc.require_dc()
    except dc.FellBack as err:
        print(f"ac: {err}")
        return 1
    data = wrdata.read(wrdata.run_file(args.file))
    f, db = _checked(data["frequency"], data[args.vector])
    gain_db = gain(f, db)
    wrdata.emit("gain_db", gain_db)
    level = gain_db - 10 * np.log10(2)
    for name, side, scale in (("fhp_hz", -1, 1.0), ("flp_khz", +1, 1e-3)):
        try:
            wrdata.emit(name, _crossing(f, db, level, side) * scale)
        except ValueError as err:
            print(f"{name} not measured: {err}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
