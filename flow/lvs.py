"""LVS of the sequencer's flow: the kit's KLayout LVS deck on the flow's GDS against its netlist.

ORFS's own `make lvs` runs nothing on ihp-sg13g2 (the platform names no LVS deck: it writes "LVS not
supported on this platform"), so this script runs the kit's deck,
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py, on 6_final.gds against the flow's CDL with
the standard cells' CDL appended (6_final_concat.cdl), and counts every pair of the deck's cross-reference
that is not a match (layout/klvs.py's count). Runs under the kit's KLayout Python:

    $PYTHON_EXE flow/lvs.py --work build/flow

Prints `lvs_mismatches = N`; a deck that does not run, writes no database, or fails with nothing counted
exits 1 with no figure.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import klvs  # noqa: E402  (layout/klvs.py: the deck's path and the cross-reference count)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--work", default="build/flow", help="the flow's WORK_HOME")
    args = ap.parse_args()
    res = os.path.join(args.work, "results", "ihp-sg13g2", "hamic_seq", "base")
    obj = os.path.join(args.work, "objects", "ihp-sg13g2", "hamic_seq", "base")
    gds = os.path.abspath(os.path.join(res, "6_final.gds"))
    cdl = os.path.abspath(os.path.join(obj, "6_final_concat.cdl"))
    out = os.path.abspath(os.path.join(args.work, "kit_lvs"))
    for path in (gds, cdl):
        if not os.path.isfile(path):
            print(f"flow lvs: missing {path}")
            return 1
    log = os.path.join(args.work, "kit_lvs.log")
    with open(log, "w") as f:
        rc = subprocess.run([sys.executable, klvs.deck(), f"--layout={gds}", f"--netlist={cdl}",
                             f"--run_dir={out}", "--topcell=hamic_seq", "--run_mode=deep"],
                            stdout=f, stderr=subprocess.STDOUT).returncode
    lvsdb = os.path.join(out, "6_final.lvsdb")
    if not os.path.isfile(lvsdb):
        print(f"flow lvs: the deck wrote no {lvsdb} (rc {rc}; see {log})")
        return 1
    try:
        bad = klvs.count_mismatches(lvsdb)
    except RuntimeError as err:
        print(f"flow lvs: {err}")
        return 1
    text = open(log).read()
    matched = re.search(r"Comparison mode: PASS", text) is not None
    if not bad and (rc or not matched):
        print(f"flow lvs: no mismatch counted, but the deck did not report a match (rc {rc}; see {log})")
        return 1
    for item in bad[:20]:
        print(f"  {item[0]}: layout {item[1]}, netlist {item[2]}")
    print(f"lvs_mismatches = {len(bad)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
