"""Stand-in for the pseudo-resistors' n-well junctions, which the sign-off tool refuses in a cell netlist
(signoff/pending, pr_well_junction): the op bench at ff_hot with the junctions added.

Writes build/well/: the leaf cells of signoff/hamic.toml's [library] with hamic_pr's three wells (m1, m2,
m3) given the kit's ddnwpsub diode each, the ff_hot header (ff MOS, res/cap/hbt bcs, dio_ff, 1.32 V, 70 C:
the most leakage) with the configuration's [spice] options, and the op deck of measure/op_bench.py on them; runs ngspice there and judges x, y and out against vref as the op rows do
(at most 100 mV), printing the junctions' current too (one cell, xprx: the sum over its three wells
of the kit diode's four parts). Any figure missing or not finite fails.

Wells as drawn (layout/pr.py, make gds): one n-well rectangle a well net, over its PMOS and the ntap1
ties beside each of them; w is its height and l its length along the row, in um. m1 holds the opposite
half's PMOS and half 1's (two 0.6 um / 10 um, three ties), m2 half 2's (one, two ties), m3 half 3's four
0.15 um / 10 um fingers (five ties). make gds refuses a drawing whose wells differ from these.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from measure import op_bench

WELLS = ["XDW1 m1 vss ddnwpsub w=1.33u l=27.24u", "XDW2 m2 vss ddnwpsub w=1.33u l=14.36u",
         "XDW3 m3 vss ddnwpsub w=1.33u l=53.24u"]
WELL_NODES = ("m1", "m2", "m3")
HEADER = """* ff_hot: ff, 1.32 V, 70 C, res bcs, cap bcs, hbt bcs, dio_ff
.lib {m}/cornerMOSlv.lib mos_ff
.lib {m}/cornerMOShv.lib mos_ff
.lib {m}/cornerRES.lib res_bcs
.lib {m}/cornerCAP.lib cap_bcs
.lib {m}/cornerHBT.lib hbt_bcs
.lib {m}/cornerDIO.lib dio_ff
.option {options}
.temp 70
.param vdd=1.32
"""
FIGURES = ("x_shift_mv", "y_shift_mv", "out_shift_mv", "junction_pa")


def with_wells(text):
    """hamic_pr's netlist with one ddnwpsub on each of its wells, before its .ends."""
    if text.count(".ends hamic_pr") != 1 or not all(f" {n} {n} " in text for n in WELL_NODES):
        raise ValueError("hamic_pr no longer has the wells " + ", ".join(WELL_NODES)
                         + " this check expects")
    lines = "* n-well to substrate junctions (stand-in check only)\n" + "\n".join(WELLS) + "\n"
    return text.replace(".ends hamic_pr", lines + ".ends hamic_pr")


def deck(root, config, models, out):
    """Writes the header and the leaf cells (hamic_pr with its wells) into out and returns the op deck
    of measure/op_bench.py on them, with the junctions' current echoed to the log."""
    cells = ""
    for cell in config["library"]["cells"]:
        text = Path(root, config["library"]["schematic"].format(cell=cell)).read_text()
        cells += (with_wells(text) if cell == "hamic_pr" else text) + "\n"
    (out / "header.spice").write_text(HEADER.format(m=models, options=config["spice"]["options"]))
    (out / "cells.spice").write_text(cells)
    parts = [f"abs(@d.xdut.xafe.xch.xprx.{w}.{d}[id])" for w in ("xdw1", "xdw2", "xdw3")
             for d in ("douter", "douteredge0", "doutcapcorner", "doutcaparea")]
    probe = "let ij = (" + " + ".join(parts) + ") * 1e12\necho \"junction_pa = $&ij\"\n"
    return op_bench.deck(root, out / "header.spice", out / "cells.spice", probe)


def judge(text, limit_mv=100.0):
    """{figure: value} from the log; raises ValueError for a missing or non-finite figure."""
    got = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1 or not math.isfinite(float(found[0])):
            raise ValueError(f"expected one finite '{name} = N' line, found {found}")
        got[name] = float(found[0])
    failed = [n for n in FIGURES[:3] if got[n] > limit_mv]
    return got, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/well")
    args = parser.parse_args(argv)
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SystemExit("well: no IHP SG13G2 models under PDK_ROOT")
    config = tomllib.loads(Path(args.root, "signoff", "hamic.toml").read_text())
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    osdi = "".join(f"osdi {p}\n" for p in sorted((models / "osdi").glob("*.osdi")))
    (out / ".spiceinit").write_text(f"set num_threads=1\n{osdi}setcs sourcepath = ( $sourcepath {Path(args.root).resolve()} )\n")
    try:
        got_op, log = op_bench.run(out, deck(args.root, config, models / "models", out), "run")
    except RuntimeError as err:
        raise SystemExit(f"well: {err}")
    got, failed = judge("\n".join(f"{k} = {v}" for k, v in got_op.items()) + "\n" + log)
    print("well_junction (ff_hot, junctions added): " + ", ".join(f"{k} = {v:.4g}" for k, v in got.items()))
    print("well_junction: " + ("met: x, y and out within 100 mV of vref" if not failed
                               else "MISSED: " + ", ".join(failed) + " over 100 mV"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
