"""The kit's KLayout LVS deck on each drawn leaf against its netlist in spice/; prints the total of the
mismatches as `klvs_mismatches = N` (make klvs). Runs under the kit's KLayout Python ($PYTHON_EXE):

    $PYTHON_EXE layout/klvs.py --gds build/gds --out build/klvs CELL ...

Two passes of $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py a cell:
1. --net_only: the deck extracts the layout's netlist.
2. --layout_netlist: the deck compares that netlist with spice/CELL.spice.
The deck's reader takes the kit's devices as M (MOS) and C (MIM) lines, the form of the kit's symbols'
lvs_format; the simulation netlist calls the same models as subcircuits (X lines). Each X line whose
model is one of KIT_DEVICES is read with that letter; nothing else in the netlist is changed.
Between the passes the well and substrate ties are made wires: the deck extracts each ntap1 and
ptap1 as a two-terminal device (tie, body), which the kit's schematics draw and these simulation
netlists do not (their bulks are vdd and vss, as signoff's own lvs takes them: ntap1 and ptap1
are wires). Nothing else is changed. N counts every circuit, net, device, pin and subcircuit pair of
the deck's cross-reference that is not a match; a pass that fails to run, or a comparison that fails
with nothing counted, exits 1.
"""
import argparse
import os
import re
import subprocess
import sys

TAPS = ("ntap1", "ptap1")
KIT_DEVICES = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C"}


def deck():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs",
                        "run_lvs.py")


def run(args, log):
    with open(log, "w") as f:
        return subprocess.run([sys.executable, deck()] + args, stdout=f,
                              stderr=subprocess.STDOUT).returncode


def join_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def short_taps(cir_in, cir_out):
    """Write the extracted netlist with each ntap1 / ptap1 replaced by a wire: its body net renamed
    to its tie net. Returns the number of ties made wires."""
    lines = join_lines(open(cir_in).read())
    alias = {}

    def find(n):
        while n in alias:
            n = alias[n]
        return n

    kept, taps = [], 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "RrDd" and len(words) >= 4 and words[3].lower() in TAPS:
            a, b = find(words[1]), find(words[2])
            if a != b:   # keep a named net (a port) over an internal $n
                keep, drop = (a, b) if not a.lstrip("\\").startswith("$") else (b, a)
                alias[drop] = keep
            taps += 1
            continue
        kept.append(line)
    with open(cir_out, "w") as f:
        for line in kept:
            words = line.split()
            if not words or words[0].startswith("*"):
                f.write(line + "\n")
                continue
            f.write(" ".join(find(w) for w in words) + "\n")
    return taps


def lvs_schematic(src, dst):
    """The cell's netlist with each X call of a kit device written as the deck's M or C line."""
    out, n = [], 0
    for line in join_lines(open(src).read()):
        words = line.split()
        if words and words[0][0] in "Xx":
            models = [w for w in words[1:] if "=" not in w]
            letter = KIT_DEVICES.get(models[-1].lower()) if models else None
            if letter:
                line = letter + words[0][1:] + " " + " ".join(words[1:])
                n += 1
        out.append(line)
    with open(dst, "w") as f:
        f.write("\n".join(out) + "\n")
    return n


def _name(obj):
    if obj is None:
        return "-"
    return obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name


def count_mismatches(lvsdb):
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()
    if xref is None:
        raise RuntimeError(f"{lvsdb} holds no cross-reference")
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    bad, pairs = [], 0
    for cp in xref.each_circuit_pair():
        pairs += 1
        if cp.status() not in good:
            bad.append(("circuit", cp.first().name if cp.first() else None,
                        cp.second().name if cp.second() else None))
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                if p.status() not in good:
                    bad.append((kind, _name(p.first()), _name(p.second())))
    if pairs == 0:
        raise RuntimeError(f"{lvsdb}: no circuit was compared")
    return bad


def check(cell, gds_dir, out_dir, root):
    work = os.path.join(out_dir, cell)
    os.makedirs(work, exist_ok=True)
    gds = os.path.join(gds_dir, f"{cell}.gds")
    schematic = os.path.join(root, "spice", f"{cell}.spice")
    for path in (gds, schematic):
        if not os.path.isfile(path):
            raise RuntimeError(f"{cell}: missing {path}")
    ext = os.path.join(work, "extract")
    if run([f"--layout={gds}", f"--topcell={cell}", f"--run_dir={ext}", "--net_only"],
           os.path.join(work, "extract.log")):
        raise RuntimeError(f"{cell}: the deck's extraction failed (see {work}/extract.log)")
    cir = os.path.join(ext, f"{cell}_extracted.cir")
    if not os.path.isfile(cir):
        raise RuntimeError(f"{cell}: the deck wrote no {cir}")
    wired = os.path.join(work, f"{cell}_ties_as_wires.cir")
    taps = short_taps(cir, wired)
    sch = os.path.join(work, f"{cell}_schematic.spice")
    if lvs_schematic(schematic, sch) == 0:
        raise RuntimeError(f"{cell}: no kit device in {schematic}")
    cmp_dir = os.path.join(work, "compare")
    rc = run([f"--layout_netlist={wired}", f"--netlist={sch}", f"--topcell={cell}",
              f"--run_dir={cmp_dir}"], os.path.join(work, "compare.log"))
    found = sorted(f for f in os.listdir(cmp_dir) if f.endswith(".lvsdb")) \
        if os.path.isdir(cmp_dir) else []
    lvsdb = os.path.join(cmp_dir, found[0]) if len(found) == 1 else os.path.join(cmp_dir, "*.lvsdb")
    if not os.path.isfile(lvsdb):
        raise RuntimeError(f"{cell}: the deck's comparison wrote no {lvsdb} "
                           f"(rc {rc}; see {work}/compare.log)")
    bad = count_mismatches(lvsdb)
    log = open(os.path.join(work, "compare.log")).read()
    matched = "Netlists match" in log or re.search(r"Comparison mode: PASS", log) is not None
    if rc and not bad:
        raise RuntimeError(f"{cell}: the comparison failed (rc {rc}) with no mismatch in {lvsdb}")
    if not bad and not matched:
        raise RuntimeError(f"{cell}: no mismatch counted, but the deck did not report a match "
                           f"({work}/compare.log)")
    return bad, taps


def main():
    ap = argparse.ArgumentParser(description="KLayout LVS of the drawn leaves")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("cells", nargs="+")
    args = ap.parse_args()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    total = 0
    for cell in args.cells:
        try:
            bad, taps = check(cell, args.gds, args.out, root)
        except Exception as exc:  # a check that cannot run fails
            print(f"klvs: {cell}: {exc}", file=sys.stderr)
            sys.exit(1)
        total += len(bad)
        print(f"klvs {cell}: {len(bad)} mismatches ({taps} ties taken as wires)")
        for item in bad[:20]:
            print(f"  {item[0]}: layout {item[1]}, schematic {item[2]}")
    print(f"klvs_mismatches = {total}")


if __name__ == "__main__":
    main()
