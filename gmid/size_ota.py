#!/usr/bin/env python3
"""Sizes of hamic_ota (and its bias replicas) from the gm/ID tables of gmid/sweep.py.

For each device: kind, corner of the table (tt), length of one segment L, number of series
segments k (a long device drawn as k devices of length L in series, gate shared), drain current
ID and the chosen gm/ID. The table at length L gives ID/W at that gm/ID; a stack of k segments
carries ID/W / k (long-channel scaling) so W = k ID / (ID/W). The printed W is the exact one; the
netlist rounds it to its finger grid and cites the table point printed here.
The pair is sized the other way round: W from its gate area (flicker, design review R1), and the
table gives the gm/ID it then has. The gate area of a stack is k L W.

Usage: python3 gmid/size_ota.py [--corner tt]
"""
import argparse
import csv
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# name, role, kind, L (um, one segment), k (segments), ID (A), gm/ID target (1/V) or None, W if fixed
DEVICES = [
    ("M1/M2", "input pair, per side (4 x 96 um)", "pmos", 2.0, 1, 4.0e-6, None, 384.0),
    ("MT", "tail, uncascoded", "pmos", 1.0, 1, 8.0e-6, 25.0, None),
    ("MN1/MN2", "folding sinks", "nmos", 10.0, 3, 5.5e-6, 10.0, None),
    ("MC1/MC2", "NMOS cascodes", "nmos", 10.0, 1, 1.5e-6, 10.0, None),
    ("MP1/MP2", "PMOS load mirror", "pmos", 10.0, 2, 1.5e-6, 7.5, None),
    ("MP3/MP4", "PMOS load cascodes", "pmos", 2.0, 1, 1.5e-6, 10.0, None),
]


def load(kind, corner):
    path = os.path.join(HERE, "tables", f"{kind}_{corner}.csv")
    with open(path) as f:
        next(f)
        rows = list(csv.DictReader(f))
    data = {}
    for r in rows:
        data.setdefault(float(r["L_um"]), []).append({k: float(v) for k, v in r.items()})
    return data


def at_gmid(rows, target):
    """Interpolate the row where gm/ID falls to target (on the falling side, above weak inversion)."""
    g = np.array([r["gm_ID_per_V"] for r in rows])
    i0 = int(np.argmax(g))
    for i in range(i0, len(rows) - 1):
        if g[i] >= target >= g[i + 1]:
            t = (g[i] - target) / (g[i] - g[i + 1])
            return {k: rows[i][k] + t * (rows[i + 1][k] - rows[i][k]) for k in rows[i]}
    raise ValueError(f"gm/ID {target} outside the table")


def at_idw(rows, idw):
    """Interpolate the row at a current density (log scale)."""
    x = np.log([r["ID_W_A_per_um"] for r in rows])
    i = int(np.searchsorted(x, np.log(idw)))
    i = min(max(i, 1), len(rows) - 1)
    t = (np.log(idw) - x[i - 1]) / (x[i] - x[i - 1])
    return {k: rows[i - 1][k] + t * (rows[i][k] - rows[i - 1][k]) for k in rows[i]}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    tabs = {k: load(k, a.corner) for k in ("nmos", "pmos")}
    print(f"# sizes from gmid/tables/*_{a.corner}.csv (W per stack; L per segment x segments)")
    print(f"{'device':8s} {'role':34s} {'gm/ID':>6s} {'ID uA':>6s} {'L um':>8s} {'W um':>7s} "
          f"{'area um2':>8s}  table point")
    for name, role, kind, L, k, ID, gmid, W in DEVICES:
        rows = tabs[kind][L]
        if W is None:
            p = at_gmid(rows, gmid)
            W = k * ID / p["ID_W_A_per_um"]
        else:
            p = at_idw(rows, k * ID / W)
        ls = f"{k}x{L:g}" if k > 1 else f"{L:g}"
        print(f"{name:8s} {role:34s} {p['gm_ID_per_V']:6.1f} {ID * 1e6:6.2f} {ls:>8s} {W:7.2f} "
              f"{k * L * W:8.0f}  {kind}_{a.corner} L={L:g} VGS={p['VGS_V']:.3f} "
              f"ID/W={p['ID_W_A_per_um']:.3g} VDSsat={p['VDSsat_V']:.3f} "
              f"SvgWL={p['Svg_WL_1Hz_V2um2_per_Hz']:.3g} gamma={p['gamma']:.2f} "
              f"IG/WL={p['IG_A_per_um2']:.2g}")


if __name__ == "__main__":
    main()
