"""Common-mode and supply rejection of the channel from AC sweeps (cmrr and psrr benches).

A rejection ratio is the differential gain over the unwanted gain, both read at the same output (v(col))
on the same operating point: CMRR = |H_dm| / |H_cm|, PSRR = |H_dm| / |H_vdd|. The ratio is formed point
by point on the sweeps' common frequencies and its dB value interpolated in log frequency at 50 Hz and
1 kHz.

    python3 -m measure.cmrr cmrr     # cmrr_dm.dat, cmrr_cm.dat: cmrr_*, cmrr_el_* and the terms
    python3 -m measure.cmrr psrr     # psrr_dm.dat, psrr_vdd.dat: psrr_*

cmrr_el_* is the bath's common mode through the fixtures' electrodes (bench/cmrr.sp): the channel seen
from its two pins is a linear two-port, whose admittances and gains the two runs give (the
differential run: mea at 1 and ref at 0; the common-mode run: both at 1). With the electrode
impedances Z_m and Z_r (from the copies' currents in the common-mode run, 1 V across each) in series
with the pins and the bath at 1 V, the pins solve
    v_m + Z_m (Y11 v_m + Y12 v_r) = 1,    v_r + Z_r (Y21 v_m + Y22 v_r) = 1,
and col = H_m v_m + H_r v_r; cmrr_el is the differential gain over |col|.

The cmrr bench also prints the common-mode error's terms (terms() below), with no row: cmrr_e_pct,
cmrr_dfhp_hz and cmrr_w1k_pct, and of the last the input switches' share, cmrr_sw1k_pct (21 |inn - inp|
at 1 kHz), so that a run over mismatch shows which one limits each figure.

Figures are printed only if the run's log shows the operating point found without ngspice's transient
fallback (measure/dc.py); otherwise the post prints none and fails.
"""
import argparse
import sys

import numpy as np

from measure import dc, wrdata

POINTS = ((50.0, "50hz"), (1e3, "1khz"))
COL = "v(col)"
# current meters of bench/cmrr.sp (ngspice's i(V) flows from the + node through the source; each
# pin's meter has its + node on the pin, so the current into the pin is -i(V))
PIN_M, PIN_R, EL_M, EL_R = "i(vd)", "i(vr)", "i(vzm)", "i(vzr)"
# the input switches' far side (hamic_afe's nets inn and inp)
INN, INP = "v(xdut.xafe.xch.inn)", "v(xdut.xafe.xch.inp)"


def _checked(f, *responses):
    f = np.asarray(f, dtype=float)
    out = [np.asarray(h) for h in responses]
    if f.ndim != 1 or len(f) < 2 or any(h.shape != f.shape for h in out):
        raise ValueError("frequency and responses must be 1-D arrays of the same length, at least 2")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if not all(np.all(np.isfinite(h)) for h in out):
        raise ValueError("the responses must be finite")
    return f, out


def same_points(f_a, f_b):
    """The common frequency points of two sweeps (they must be the same sweep)."""
    f_a, f_b = np.asarray(f_a, dtype=float), np.asarray(f_b, dtype=float)
    if f_a.shape != f_b.shape or not np.allclose(f_a, f_b, rtol=1e-9):
        raise ValueError("the two sweeps are not on the same frequency points")
    return f_a


def ratio_db_at(f, h_dm, h_un, at):
    """20 log10 |h_dm / h_un|, interpolated in log frequency at `at` Hz."""
    f, (h_dm, h_un) = _checked(f, h_dm, h_un)
    if not f[0] <= at <= f[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep ({f[0]:.3g} to {f[-1]:.3g} Hz)")
    m_dm, m_un = np.abs(h_dm), np.abs(h_un)
    if np.any(m_dm <= 0) or np.any(m_un <= 0):
        raise ValueError("the responses must be non-zero")
    return float(np.interp(np.log10(at), np.log10(f), 20 * np.log10(m_dm / m_un)))


def behind_electrodes(dm, cm, z_m, z_r):
    """col per volt of the bath with impedances z_m, z_r in series with the mea and ref pins.
    dm, cm: (col, current into mea, current into ref) of the differential run (mea 1, ref 0) and of the
    common-mode run (both 1)."""
    h_m, y11, y21 = dm
    h_c, i_mc, i_rc = cm
    y12, y22, h_r = i_mc - y11, i_rc - y21, h_c - h_m
    a11, a12 = 1 + z_m * y11, z_m * y12
    a21, a22 = z_r * y21, 1 + z_r * y22
    det = a11 * a22 - a12 * a21
    if np.any(np.abs(det) == 0):
        raise ValueError("the pins' network with the electrodes is singular")
    v_m = (a22 - a12) / det
    v_r = (a11 - a21) / det
    return h_m * v_m + h_r * v_r


def terms(f, h_dm, h_cm, band=(20.0, 2e3)):
    """The common-mode error's three terms ("HAMIC architecture", Budgets): 21 H_cm / H_dm fitted, by
    least squares over `band`, as A + B / f + C f with complex A, B, C. |A| is the flat term (e, the
    two sides' Cs/Cf mismatch), |B| the one falling with frequency (d f_hp, the pseudo-resistors'
    mismatch), |C| x 1 kHz the one rising with it at 1 kHz (the OTA's own common-mode error and the
    input switches' R C). Returns (|A|, |B| in Hz, |C| x 1 kHz)."""
    f, (h_dm, h_cm) = _checked(f, h_dm, h_cm)
    sel = (f >= band[0]) & (f <= band[1])
    if sel.sum() < 6:
        raise ValueError("too few sweep points in the band to split the terms")
    z = 21 * h_cm[sel] / h_dm[sel]
    fs = f[sel]
    coef = np.linalg.lstsq(np.stack([np.ones_like(fs), 1 / fs, fs], axis=1), z, rcond=None)[0]
    return float(abs(coef[0])), float(abs(coef[1])), float(abs(coef[2]) * 1e3)


def cmrr_figures(dm, cm):
    """{name: dB} from the cmrr bench's two wrdata dicts."""
    f = same_points(dm["frequency"], cm["frequency"])
    d = (dm[COL], -dm[PIN_M], -dm[PIN_R])
    c = (cm[COL], -cm[PIN_M], -cm[PIN_R])
    f, checked = _checked(f, *d, *c, cm[EL_M], cm[EL_R])
    if np.any(checked[6] == 0) or np.any(checked[7] == 0):
        raise ValueError("no current in an electrode copy: the common-mode run had no source")
    el = behind_electrodes(d, c, 1 / cm[EL_M], 1 / cm[EL_R])
    out = {}
    for at, tag in POINTS:
        out[f"cmrr_{tag}_db"] = ratio_db_at(f, dm[COL], cm[COL], at)
    for at, tag in POINTS:
        out[f"cmrr_el_{tag}_db"] = ratio_db_at(f, dm[COL], el, at)
    e, d_fhp, w_1k = terms(f, dm[COL], cm[COL])
    out.update({"cmrr_e_pct": 100 * e, "cmrr_dfhp_hz": d_fhp, "cmrr_w1k_pct": 100 * w_1k})
    # the input switches' share of the rising term: their R C difference puts inn - inp between the
    # capacitors, which the channel amplifies as a differential input (21 (inn - inp) in these units)
    f, (sw,) = _checked(f, cm[INN] - cm[INP])
    out["cmrr_sw1k_pct"] = 100 * 21 * float(np.interp(np.log10(1e3), np.log10(f), np.abs(sw)))
    return out
    return out


def psrr_figures(dm, sup):
    """{name: dB} from the psrr bench's two wrdata dicts."""
    f = same_points(dm["frequency"], sup["frequency"])
    return {f"psrr_{tag}_db": ratio_db_at(f, dm[COL], sup[COL], at) for at, tag in POINTS}


BENCHES = {"cmrr": (cmrr_figures, "cmrr_dm.dat", "cmrr_cm.dat"),
           "psrr": (psrr_figures, "psrr_dm.dat", "psrr_vdd.dat")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        dc.require_dc()
    except dc.FellBack as err:
        print(f"{args.bench}: {err}")
        return 1
    reduce, *files = BENCHES[args.bench]
    runs = [wrdata.read(wrdata.run_file(name)) for name in files]
    for name, value in reduce(*runs).items():
        wrdata.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
