"""Loop gain and phase margin by double injection (loop bench).

The loop is opened at the OTA's output by a probe: a voltage source Vi from the OTA-side node (oo) to the
network-side node (out), `Vi out oo`, and a current source Ii into out. Two AC runs:
- voltage injection (Vi = 1, Ii = 0): Tv = -v(oo) / v(out);
- current injection (Vi = 0, Ii = 1): the injected current splits into i_y = i(Vi), into the OTA side,
  and i_x = 1 - i_y, into the network; Ti = i_y / i_x.
The loop gain, exact for a bilateral loop with a single break point (Middlebrook's double injection, as
used by Tian's method), is T = (Tv Ti - 1) / (Tv + Ti + 2). The phase margin is 180 deg plus the phase of
T at the highest frequency where |T| falls through 1, the phase unwrapped along the sweep and taken in
(-180, 180] where |T| peaks.
"""
import argparse
import sys

import numpy as np

from measure import dc, wrdata


def loop_gain(v_oo, v_out, i_vi):
    """T from the voltage-injection node voltages and the current-injection probe current."""
    v_oo, v_out, i_vi = (np.asarray(x, dtype=complex) for x in (v_oo, v_out, i_vi))
    tv = -v_oo / v_out
    ti = i_vi / (1.0 - i_vi)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(f, t):
    """Return (phase margin in degrees, unity-gain frequency in Hz)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.shape != t.shape or len(f) < 3 or np.any(np.diff(f) <= 0):
        raise ValueError("frequency must increase, with one loop gain a point")
    mag_db = 20 * np.log10(np.abs(t))
    above = mag_db > 0
    if not np.any(above):
        raise ValueError("the loop gain never exceeds 1")
    last = int(np.nonzero(above)[0][-1])
    if last == len(f) - 1:
        raise ValueError("the loop gain is still above 1 at the end of the sweep")
    phase = np.degrees(np.unwrap(np.angle(t)))
    peak = int(np.argmax(mag_db))
    phase -= 360.0 * np.round((phase[peak] - np.degrees(np.angle(t[peak]))) / 360.0)
    frac = mag_db[last] / (mag_db[last] - mag_db[last + 1])
    logf = np.log10(f[last]) + frac * (np.log10(f[last + 1]) - np.log10(f[last]))
    ph = phase[last] + frac * (phase[last + 1] - phase[last])
    return 180.0 + float(ph), float(10 ** logf)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vinj", default="loop_v.dat", help="voltage injection: frequency, v(oo), v(out)")
    parser.add_argument("--iinj", default="loop_i.dat", help="current injection: frequency, i(vi)")
    args = parser.parse_args(argv)
    try:
        dc.require_dc()
    except dc.FellBack as err:
        print(f"loop: {err}")
        return 1
    vrun = wrdata.read(wrdata.run_file(args.vinj))
    irun = wrdata.read(wrdata.run_file(args.iinj))
    if not np.allclose(vrun["frequency"], irun["frequency"]):
        raise ValueError("the two injections were not run on the same frequencies")
    t = loop_gain(vrun["v(oo)"], vrun["v(out)"], irun["i(vi)"])
    pm, fu = phase_margin(vrun["frequency"], t)
    wrdata.emit("pm_deg", pm)
    wrdata.emit("fu_khz", fu / 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
