#!/usr/bin/env python3
"""gm/ID tables of the kit's sg13_lv_nmos and sg13_lv_pmos at the three sign-off corners.

Runs ngspice in batch (one thread, one deck per device type and corner) on a W = 5 um device at
each length in LENGTHS, VGS swept, |VDS| = VDS fixed, source and bulk tied. Each table row is one
bias point; the figures come from the PSP 103 operating-point outputs of the device itself:

  ID/W    ids / W                                  A/um
  gm/ID   gm / ids                                 1/V
  VDSsat  vdss (the model's drain saturation voltage)   V
  IG/WL   current out of the gate source / (W L)   A/um2  (channel and both overlaps, at this VDS)
  Svg*WL  sfl / gm^2 * W L, flicker at 1 Hz referred to the gate   V2 um2/Hz
  gamma   sid / (4 k T gm), the white drain-current noise against gm
  Cgg/WL  cgg / (W L)                              F/um2

For the PMOS every voltage and current is a magnitude (VGS means VSG, ID/W means ISD/W).
The header of each deck is written here from $PDK_ROOT with the same lines the sign-off tool
writes for the corner (process, supply parameter, temperature, passives).

Usage: python3 gmid/sweep.py [--rundir DIR]   (decks and raw output go to DIR, default a temp dir;
tables to gmid/tables/). About 10 s on one core.
"""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "tables")

# corner: (mos section, res, cap, hbt, temp C, vdd V) -- the sign-off corners of specification.md
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27.0, 1.20),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 0.0, 1.08),
    "ss_hot": ("mos_ss", "res_wcs", "cap_bcs", "hbt_wcs", 70.0, 1.08),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 0.0, 1.32),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 70.0, 1.32),
}
LENGTHS = [0.13, 0.5, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0]  # um, the model's range
W = 5.0           # um, one finger
VDS = 0.5         # V (magnitude): a cascode-protected drain in this OTA sits 0.2 to 0.6 V from its source
VGS_MIN, VGS_MAX, VGS_STEP = 0.10, 1.20, 0.01
IDW_MIN = 1e-12   # A/um: rows below this current are dropped (noise outputs there are round-off)
KB = 1.380649e-23

COLUMNS = ["L_um", "VGS_V", "ID_W_A_per_um", "gm_ID_per_V", "VDSsat_V", "IG_A_per_um2",
           "Svg_WL_1Hz_V2um2_per_Hz", "gamma", "Cgg_F_per_um2"]


def header(pdk_root, corner):
    mos, res, cap, hbt, temp, vdd = CORNERS[corner]
    m = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return "\n".join([
        f"* corner {corner}: {mos}, {vdd} V, {temp:g} C",
        f".lib {m}/cornerMOSlv.lib {mos}",
        f".lib {m}/cornerMOShv.lib {mos}",
        f".lib {m}/cornerRES.lib {res}",
        f".lib {m}/cornerCAP.lib {cap}",
        f".lib {m}/cornerHBT.lib {hbt}",
        f".lib {m}/cornerDIO.lib dio_tt",
        f".include {m}/sg13g2_bondpad.lib",
        f".temp {temp:g}",
        f".param vdd={vdd}",
    ])


def spiceinit(pdk_root):
    o = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {o}/{f}.osdi" for f in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def deck(pdk_root, corner, kind, outfile):
    """One deck: a device per length, all gates on one swept node through 0 V ammeters."""
    sgn = 1 if kind == "nmos" else -1
    dev = f"sg13_lv_{kind}"
    lines = [f"* gm/ID sweep {kind} {corner} (written by gmid/sweep.py)", header(pdk_root, corner),
             f"Vd d 0 {sgn * VDS}", "Vg g 0 0"]
    vecs = []
    for i, L in enumerate(LENGTHS):
        lines.append(f"Vm{i} g g{i} 0")
        lines.append(f"X{i} d g{i} 0 0 {dev} w={W}u l={L}u ng=1 m=1")
        p = f"@n.x{i}.n{dev}"
        vecs += [f"{p}[ids]", f"{p}[gm]", f"{p}[vdss]", f"{p}[sfl]", f"{p}[sid]", f"i(vm{i})",
                 f"{p}[cgg]"]
    lines.append(".save " + " ".join(vecs))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc Vg {sgn * VGS_MIN} {sgn * VGS_MAX} {sgn * VGS_STEP}",
              f"wrdata {outfile} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reduce(raw, corner, kind):
    temp = CORNERS[corner][4] + 273.15
    data = np.loadtxt(raw, skiprows=1)
    vg = np.abs(data[:, 0])
    rows = []
    for i, L in enumerate(LENGTHS):
        c = data[:, 1 + 7 * i: 1 + 7 * (i + 1)]
        ids, gm, vdss, sfl, sid, ig, cgg = (np.abs(c[:, k]) for k in range(7))
        for k in range(len(vg)):
            if ids[k] / W < IDW_MIN or gm[k] <= 0:
                continue
            rows.append([L, vg[k], ids[k] / W, gm[k] / ids[k], vdss[k], ig[k] / (W * L),
                         sfl[k] / gm[k] ** 2 * W * L, sid[k] / (4 * KB * temp * gm[k]),
                         cgg[k] / (W * L)])
    return rows


def write_table(path, corner, kind, rows):
    mos, _, _, _, temp, vdd = CORNERS[corner]
    with open(path, "w") as f:
        f.write(f"# generated by gmid/sweep.py -- do not edit by hand; rerun the script. "
                f"sg13_lv_{kind}, {corner} ({mos}, vdd {vdd} V, {temp:g} C), W = {W} um, "
                f"|VDS| = {VDS} V, source = bulk; pmos values are magnitudes\n")
        f.write(",".join(COLUMNS) + "\n")
        for r in rows:
            f.write(f"{r[0]:g},{r[1]:.3f}," + ",".join(f"{v:.5e}" for v in r[2:]) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rundir", help="folder for decks and raw output (kept); default a temp dir")
    args = ap.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    rundir = args.rundir or tempfile.mkdtemp(prefix="gmid_")
    os.makedirs(rundir, exist_ok=True)
    os.makedirs(TABLES, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(spiceinit(pdk_root))
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            name = f"{kind}_{corner}"
            sp, raw = os.path.join(rundir, name + ".sp"), os.path.join(rundir, name + ".dat")
            with open(sp, "w") as f:
                f.write(deck(pdk_root, corner, kind, raw))
            r = subprocess.run(["ngspice", "-b", sp], cwd=rundir, capture_output=True, text=True)
            with open(os.path.join(rundir, name + ".log"), "w") as f:
                f.write(r.stdout + r.stderr)
            if r.returncode != 0 or not os.path.exists(raw):
                sys.exit(f"ngspice failed on {sp}; see {name}.log")
            rows = reduce(raw, corner, kind)
            write_table(os.path.join(TABLES, name + ".csv"), corner, kind, rows)
            print(f"{name}: {len(rows)} rows")
    if not args.rundir:
        shutil.rmtree(rundir)


if __name__ == "__main__":
    main()
