#!/usr/bin/env python3
"""Figures of the input switches' devices (sg13_lv_nmos) at the three sign-off corners.

Each row is one operating point of one device, its bulk at vss, printed by ngspice from the PSP 103
outputs and the sources' currents:
- on: source and drain at the bath level (0.2 V, the drain 1 mV above), gate at 0.2 V + VGS; the gate's
  current out of its source (ige: tunnelling into the channel and the overlaps, pA) and Ron at 1 mV;
- off: drain at 0.2 V, gate at 0 V, source at VS (0 V: a switch to vss; 0.2 V with the drain at 0.3 V:
  a gate 0.2 V below its source); the drain current (pA).
The cells hamic_tgt, hamic_tgs and hamic_tgk quote these figures. Uses gmid/sweep.py's corner headers.

Usage: python3 gmid/switch_sweep.py [--rundir DIR]   (about 1 min on one core)
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sweep import CORNERS, header, spiceinit  # noqa: E402

ON = [(2.4, 0.25), (0.3, 0.25), (0.3, 0.13), (0.15, 0.13), (1.0, 0.13)]
OPTIONS = ".option gmin=1e-18 method=gear reltol=1e-4"  # as signoff/hamic.toml [spice] options
VGS = {"tt": 1.0, "ss_cold": 0.88, "ff_hot": 1.12}  # vdd - 0.2 V: gate at vdd, channel at the bath


def run(rundir, corner, body, probes):
    pdk = os.environ["PDK_ROOT"]
    lines = [f"* switch device, {corner}", header(pdk, corner), OPTIONS, body, ".control", "op"]
    lines += [f'let p{k} = {p}\necho "R{k} $&p{k}"' for k, p in enumerate(probes)]
    lines += [".endc", ".end", ""]
    deck = os.path.join(rundir, "sw.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines))
    out = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True, text=True).stdout
    vals = [float(x) for x in re.findall(r"^R\d+ (\S+)", out, re.M)]
    if len(vals) != len(probes) or "Transient op" in out:
        raise SystemExit(f"switch sweep: no operating point at {corner}:\n{out[-1500:]}")
    return vals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rundir", default=None)
    args = parser.parse_args()
    rundir = args.rundir or tempfile.mkdtemp(prefix="switch_sweep_")
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(spiceinit(os.environ["PDK_ROOT"]))
    print("corner   device        VGS   Ig_pA     Ron_kOhm")
    for corner in CORNERS:
        for w, l in ON:
            vgs = VGS[corner]
            body = (f"Vb s 0 0.2\nVd d 0 0.201\nVg g 0 {0.2 + vgs}\n"
                    f"XM d g s 0 sg13_lv_nmos w={w}u l={l}u")
            ig, ron = run(rundir, corner, body, ["@n.xm.nsg13_lv_nmos[ige]*1e12", "0.001/(-i(Vd))/1e3"])
            print(f"{corner:8s} on  {w}/{l:<5}  {vgs:.2f}  {ig:9.3f}  {ron:9.2f}")
    print("corner   device             VD   VS    Id_pA")
    for corner in CORNERS:
        for vd, vs in ((0.2, 0.0), (0.3, 0.2)):
            body = f"Vd d 0 {vd}\nVs s 0 {vs}\nXM d 0 s 0 sg13_lv_nmos w=0.15u l=0.13u"
            (idr,) = run(rundir, corner, body, ["-i(Vd)*1e12"])
            print(f"{corner:8s} off 0.15/0.13   {vd:.1f}  {vs:.1f}  {idr:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
