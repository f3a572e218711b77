"""The op bench: the channel's DC in MEA mode, with the OTA's device figures found by their nets.

A command bench (signoff/hamic.toml, bench op): signoff runs it once for each corner and sample with
$SIGNOFF_HEADER (models, corner, options, seed) and $SIGNOFF_NETLIST (the leaf cells as simulated: the
schematics, or the extracted netlists of the drawn leaves, whose devices are renumbered and split into
fingers). It reads hamic_ota's devices from that netlist and picks them by their connections, not their
names:
- the tail: the PMOS with its gate on vbp;
- the input pair: the PMOS with their gates on inn (side x) and inp (side y);
- the folding sinks' top devices: the NMOS with their gates on vbn and a terminal on f1 or f2;
- the NMOS cascodes: gates on vbnc, a terminal on d1 (mirror side) or out (output side).
It writes a deck of the MEA-mode set-up (bench/mea_pin.sp) with an operating point and one
probe a device, runs ngspice in $SIGNOFF_DIR, refuses a run whose operating point fell back to ngspice's
transient start (design review R9; measure/dc.py), and prints:
  x_shift_mv, y_shift_mv, out_shift_mv   |x - vref|, |y - vref|, |out - vref| (design review R4)
  ig_pa                                 the larger of the two sides' net gate current, magnitude
  tail_margin_mv                        least VSD - VSDsat of the tail's fingers (design review R8)
  margin_sinks_mv, margin_casc_mirror_mv, margin_casc_out_mv
                                        least VDS - VDSsat of each group's fingers (design review R17)
  sink_margin_mv                        the least of the three
Exits non-zero when the netlist lacks a group, ngspice fails, or the operating point fell back.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import dc
from measure.setup import inline

OTA = "xdut.xafe.xch.xota"


def ota_devices(netlist_text):
    """[(name, d, g, s, b, model)] of the devices in .subckt hamic_ota, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(r"^\.subckt\s+hamic_ota\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError("no .subckt hamic_ota in the netlist")
    devices = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xXmM" and "sg13_lv_" in fields[5].lower():
            devices.append(tuple(f.lower() for f in fields[:6]))
    return devices


def groups(devices):
    """The device groups the op figures need, by connection; a missing group is an error."""
    def pick(model, gate, terminals=None):
        return [d for d in devices if d[5] == model and d[2] == gate
                and (terminals is None or {d[1], d[3]} & terminals)]
    found = {
        "tail": pick("sg13_lv_pmos", "vbp"),
        "pair_x": pick("sg13_lv_pmos", "inn"),
        "pair_y": pick("sg13_lv_pmos", "inp"),
        "sinks": pick("sg13_lv_nmos", "vbn", {"f1", "f2"}),
        "casc_mirror": pick("sg13_lv_nmos", "vbnc", {"d1"}),
        "casc_out": pick("sg13_lv_nmos", "vbnc", {"out"}),
    }
    empty = [k for k, v in found.items() if not v]
    if empty:
        raise ValueError(f"hamic_ota has no device for {empty}")
    return found


def probe(device, quantity):
    name, model = device[0], device[5]
    return f"@n.{OTA}.{name}.n{model}[{quantity}]"


def control(found, more=""):
    """The deck's .control block: an operating point, one line a device quantity, to op_raw.txt, and
    any more control lines."""
    lines = [".control", "op", 'echo "vref = $&v(xdut.vref)" > op_raw.txt',
             'echo "x = $&v(xdut.xafe.xch.x)" >> op_raw.txt',
             'echo "y = $&v(xdut.xafe.xch.y)" >> op_raw.txt',
             'echo "out = $&v(xdut.xafe.out)" >> op_raw.txt']
    k = 0
    for group, devices in found.items():
        for device in devices:
            qs = ("ige",) if group.startswith("pair") else ("vds", "vdss")
            for q in qs:
                lines.append(f"let p{k} = {probe(device, q)}")
                lines.append(f'echo "{group} {device[0]} {q} = $&p{k}" >> op_raw.txt')
                k += 1
    return "\n".join(lines) + "\n" + more + ".endc\n.end\n"


def figures(raw):
    """The op figures from op_raw.txt's lines."""
    nodes, per = {}, {}
    for line in raw.splitlines():
        m = re.match(r"^(\w+)(?: (\S+) (\w+))? = (\S+)$", line.strip())
        if not m:
            raise ValueError(f"op_raw.txt: not a figure line: {line}")
        group, dev, q, value = m.group(1), m.group(2), m.group(3), float(m.group(4))
        if dev is None:
            nodes[group] = value
        else:
            per.setdefault(group, {}).setdefault(dev, {})[q] = value
    out = {
        "x_shift_mv": abs(nodes["x"] - nodes["vref"]) * 1e3,
        "y_shift_mv": abs(nodes["y"] - nodes["vref"]) * 1e3,
        "out_shift_mv": abs(nodes["out"] - nodes["vref"]) * 1e3,
        "ig_pa": max(abs(sum(d["ige"] for d in per["pair_x"].values())),
                     abs(sum(d["ige"] for d in per["pair_y"].values()))) * 1e12,
    }

    def margin(group):
        return min(abs(d["vds"]) - abs(d["vdss"]) for d in per[group].values()) * 1e3
    out["tail_margin_mv"] = margin("tail")
    out["margin_sinks_mv"] = margin("sinks")
    out["margin_casc_mirror_mv"] = margin("casc_mirror")
    out["margin_casc_out_mv"] = margin("casc_out")
    out["sink_margin_mv"] = min(out["margin_sinks_mv"], out["margin_casc_mirror_mv"],
                                out["margin_casc_out_mv"])
    return out


def deck(root, header, netlist, more=""):
    """The op deck: header and netlist included by path, the MEA-mode set-up of bench/mea_pin.sp with
    its includes inlined, and the probes of the OTA's devices found in the netlist (and any more control
    lines)."""
    found = groups(ota_devices(Path(netlist).read_text()))
    text = inline(root, "bench/mea_pin.sp")
    return ("HAMIC op: the channel's DC in MEA mode (generated by measure/op_bench.py)\n"
            f".include {header}\n.include {netlist}\n" + text + control(found, more))


def run(folder, deck_text, name="op_run"):
    """Runs the deck in folder; returns the figures, or raises RuntimeError (ngspice failed, or its
    operating point fell back to the transient start)."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    sim = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    log = sim.stdout + sim.stderr
    (folder / f"{name}.log").write_text(log)
    if sim.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", log, re.M):
        raise RuntimeError(f"ngspice failed, see {folder / (name + '.log')}")
    if dc.FALLBACK.search(log):
        raise RuntimeError("the operating point fell back to ngspice's transient start; no figure printed")
    return figures((folder / "op_raw.txt").read_text()), log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    try:
        got, _ = run(folder, text)
    except RuntimeError as err:
        print(f"op: {err}")
        return 1
    for name, value in got.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
