#!/usr/bin/env python3
"""Parameters of the channel's Verilog-A model (model/hamic.va), one table a corner.

The model reads like the channel's equations; what the equations need from the transistors comes from
the leaf netlists that the sign-off simulates (the drawn leaves' extractions, build/extracted/CELL.spice
from `signoff extract`, the other leaves' schematics in spice/; `make model-params`) at each sign-off
corner, in two ngspice runs a corner:

1. The channel's operating point in MEA mode (bench/mea_pin.sp, the same set-up as the noise and ac
   benches): node potentials, the input pair's gm, gate capacitance and gate current with its shot
   noise (PSP's sigs + sigd: 2 q times each tunnelling component, gross), the supply current. The pair's
   devices are found by their gate nets (inn, inp), as an extraction renames them.
2. A characterisation of single devices and cells held at those potentials (`char` deck):
   - each OTA device group whose drain noise reaches the output with unity gain (the pair's two sides,
     the two folding-sink stacks, the two load-mirror stacks), found by connection, drain held by a
     source, .noise of the held source's current at 1 Hz and 100 kHz: flicker and white parts of S_id
     (EF = 1 in the kit's sg13_lv cards, so S(f) = Sw + Sf / f is solved exactly from the two points);
     the output's two cascoded branches, for the output conductance;
   - each pseudo-resistor (x to out, y to vref), both ends held at the operating point: its small-signal
     r from an AC current at 1 mHz (side x: the transfer from out to the current into x), its noise
     current into a at 1 Hz and 1 kHz;
   - one DAC unit cell (hamic_dac's unit 1: source stack, cascode, steering switches, inverter), its
     gate line at the operating point's idac and iout at the bath level, steered to iout (the unit) and
     to dump (the leakage an off unit puts on iout);
   - each switch cell at the potentials it works at, on and off: its conductance at 1 mHz; on, also
     with its supply and enable 10 % under and over the corner's, for its law in vdd;
   - hamic_caps: Cs and Cf from AC currents at 1 kHz; hamic_rtest: its resistance.
The input-referred OTA noise is the sum of the groups' drain noise over gm1^2 (equations in
model/hamic.va). The model's laws in temperature and bias current apply about this table's point.

Writes model/params_<corner>.txt, each line `name = value  # unit, source`. Decks and logs go to a
temporary folder (kept with --rundir DIR). About 10 s a corner.

Usage: python3 model/params.py [--corner tt] [--rundir DIR] [--schematic]
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "gmid"))
import sweep  # noqa: E402  (the corner headers of gmid/sweep.py: the sign-off tool's lines)

Q = 1.602176634e-19
KB = 1.380649e-23
P = "xdut.xafe.xch"               # the channel's level inside the MEA-mode set-up
OTA = f"{P}.xota"
IREF0 = 500e-9                    # the bench reference current into the iref pin (bench/fixtures.sp)
CELLS = ["hamic_ota", "hamic_pr", "hamic_caps", "hamic_tg", "hamic_tg_lk", "hamic_tgt", "hamic_tgt_lk",
         "hamic_tgs", "hamic_tgk", "hamic_bias", "hamic_dac", "hamic_rtest"]

# OTA device groups, found by connection: (gate nets, the node the group drives, the nodes where it
# stops); its devices are those gated by one of the gate nets and reached from the driven node through
# their drains and sources. The driven node is held by a source whose current is the group's drain
# current; the nodes reached on the way are the stack's inner nodes, left free.
GROUPS = {
    "pair_x": (("inn",), "f2", ("t",)),
    "pair_y": (("inp",), "f1", ("t",)),
    "sink_1": (("vbn",), "f1", ("vss",)),
    "sink_2": (("vbn",), "f2", ("vss",)),
    "load_1": (("d1",), "p1", ("vdd",)),
    "load_2": (("d1",), "p2", ("vdd",)),
}
# the output's two cascoded branches, for the output conductance: NMOS cascode over its sink stack (the
# pair's current of side x fed into the folding node f2 as in the OTA), PMOS cascode over its mirror
OUT_GROUPS = {
    "out_n": (("vbnc", "vbn"), "out", ("vss", "d1")),
    "out_p": (("vbpc", "d1"), "out", ("vdd",)),
}
# hamic_ota's ports as the channel's nets (hamic_afe: Xota y x oo ...; its vbn is the iref diode's node)
OTA_PORTS = {"inp": "y", "inn": "x", "out": "out", "vbp": "vbp", "vbn": "iref", "vbnc": "vbnc",
             "vbpc": "vbpc"}
OTA_INNER = ["t", "f1", "f2", "d1", "p1", "p2"]
UNIT = r"xmu1[a-z]\w*"            # hamic_dac's unit 1: XMU1S1 .. XMU1IN (not XMU10 .. XMU15)
# switches: model name, cell, the channel's nets at its two ends and its tie (T-switches), the level
# its ends work at taken from the operating point (a net) or a fixed level in V (modes not simulated
# here: CC and TEST hold we at the bath, TEST the test resistor and inp at vss)
SWITCHES = {
    "mea": ("hamic_tgt", "bath", "inn", "bath"),
    "we": ("hamic_tgs", "bath", "inn", None),
    "cc": ("hamic_tgk", "bath", "bath", None),
    "ref": ("hamic_tgs", "bath", "inp", None),
    "tr": ("hamic_tgt_lk", 0.0, 0.0, "vref"),
    "tref": ("hamic_tgt_lk", 0.0, 0.0, "vref"),
    "col": ("hamic_tg", "out", "out", None),
    "rx": ("hamic_tg_lk", "x", "out", None),
    "ry": ("hamic_tg_lk", "y", "vref", None),
    "hn": ("hamic_tg_lk", "bath", "inn", None),
    "hp": ("hamic_tg_lk", "bath", "inp", None),
}
F_CHAR_LOW, F_CHAR_HIGH = 1.0, 1e5       # Hz: the OTA groups' two noise points
F_PR_LOW, F_PR_HIGH = 1.0, 1e3           # Hz: the pseudo-resistors' two noise points
SUPPLY_STEP = 0.1                        # the switches' supply law from vdd (1 -+ 0.1)


def spice_options():
    """The sign-off configuration's [spice] options, so that the generator solves the same equations."""
    with open(ROOT / "signoff" / "hamic.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def drawn():
    """The leaves that the sign-off simulates from their layouts ([[cell]] entries with a layout)."""
    with open(ROOT / "signoff" / "hamic.toml", "rb") as handle:
        return [c["name"] for c in tomllib.load(handle).get("cell", []) if c.get("layout")]


def netlist(cell, schematic):
    """The netlist of one leaf as the sign-off simulates it (or its schematic)."""
    if schematic or cell not in drawn():
        return ROOT / "spice" / f"{cell}.spice"
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise RuntimeError(f"no {path.relative_to(ROOT)}: run `make model-params` (signoff extract)")
    return path


def cells_text(schematic):
    return "\n".join(netlist(c, schematic).read_text() for c in CELLS)


def devices(cell, schematic):
    """[(name, d, g, s, b, model, params...)] of a leaf's MOS devices, names and nets in lower case."""
    text = re.sub(r"\n\+", " ", netlist(cell, schematic).read_text())
    m = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in {netlist(cell, schematic)}")
    out = []
    for line in m.group(1).splitlines():
        f = line.split()
        if len(f) >= 6 and f[0][0] in "xX" and f[5].lower().startswith("sg13_lv_"):
            out.append([f[0].lower()] + [n.lower() for n in f[1:6]] + f[6:])
    return out


def group(devs, gates, start, stops):
    """The devices gated by `gates` reached from node `start` through drains and sources, not passing
    `stops`; and the inner nodes reached."""
    found, inner, todo = [], set(), [start]
    while todo:
        node = todo.pop()
        for d in devs:
            if d[2] in gates and node in (d[1], d[3]) and d not in found:
                found.append(d)
                other = d[3] if d[1] == node else d[1]
                if other not in stops and other != start and other not in inner:
                    inner.add(other)
                    todo.append(other)
    return found, inner


def mea_setup():
    """bench/mea_pin.sp with its includes inlined (fixtures and hamic_afe)."""
    text = (ROOT / "bench" / "mea_pin.sp").read_text()
    for inc in ("bench/fixtures.sp", "spice/hamic_afe.spice"):
        text = text.replace(f".include {inc}", (ROOT / inc).read_text())
    if ".include" in text:
        raise ValueError("bench/mea_pin.sp includes a file this script does not inline")
    return text


def probe(dev, model, q):
    return f"@n.{dev}.n{model}[{q}]"


def pair(schematic):
    """The input pair's devices, side x (gate inn) and side y (gate inp)."""
    devs = devices("hamic_ota", schematic)
    sides = {"x": [d for d in devs if d[2] == "inn"], "y": [d for d in devs if d[2] == "inp"]}
    if not sides["x"] or not sides["y"]:
        raise ValueError("hamic_ota has no device gated by inn or inp")
    return sides


def op_deck(corner, schematic):
    """The channel's operating point in MEA mode; writes `name = value` lines to op_raw.txt."""
    nets = {"vref": "xdut.vref", "iref": "xdut.iref", "out": "xdut.xafe.out", "vdd": "vdd",
            "bath": "bath"}
    for n in ("x", "y", "inn", "inp", "vbp", "vbnc", "vbpc", "vbpr", "idac"):
        nets[n] = f"{P}.{n}"
    for n in OTA_INNER:
        nets["ota_" + n] = f"{OTA}.{n}"
    for side in ("x", "y"):
        for n in ("m1", "m2", "m3"):
            nets[f"pr{side}_{n}"] = f"{P}.xpr{side}.{n}"
    lines = [".control", "op"]
    k = 0

    def put(name, expr):
        nonlocal k
        lines.append(f"let p{k} = {expr}")
        lines.append(f'echo "{name} = $&p{k}" >> op_raw.txt')
        k += 1
    put("ivdd", "i(vdd)")
    for name, net in nets.items():
        put("v_" + name, f"v({net})")
    for side, devs in pair(schematic).items():
        for d in devs:
            for q in ("gm", "ids", "cgg", "ige", "sigs", "sigd"):
                put(f"pair{side}_{d[0]}_{q}", probe(f"{OTA}.{d[0]}", d[5], q))
    for d in devices("hamic_ota", schematic):
        if d[2] == "vbp":
            put(f"tail_{d[0]}_ids", probe(f"{OTA}.{d[0]}", d[5], "ids"))
    put("v_uc1", f"v({P}.xdac.uc1)")
    return (f"HAMIC model parameters: the channel's operating point, {corner} (model/params.py)\n"
            f"{sweep.header(os.environ['PDK_ROOT'], corner)}\n.option {spice_options()}\n"
            f"{cells_text(schematic)}\n{mea_setup()}\n" + "\n".join(lines) + "\n.endc\n.end\n")


def ota_net(node, op):
    """The operating-point potential of one of hamic_ota's nets."""
    if node == "vss":
        return 0.0
    if node == "vdd":
        return op["v_vdd"]
    if node in OTA_PORTS:
        return op["v_" + OTA_PORTS[node]]
    return op["v_ota_" + node]


def char_deck(corner, op, schematic):
    """Single devices and cells held at the operating point: noise of the OTA groups and the
    pseudo-resistors, the output conductance, r, a DAC unit, switch conductances, Cs and Cf, the test
    resistor."""
    lines, held = [], {}

    def hold(net, value, ac=False):
        held[net] = True
        lines.append(f"V{net} {net} 0 dc {value:.9g}" + (" ac 1" if ac else ""))
    hold("vddc", op["v_vdd"])
    hold("vddsw", op["v_vdd"])          # the switch cells' own supply, stepped for the supply law
    devs = devices("hamic_ota", schematic)
    for g, (gates, out, stops) in {**GROUPS, **OUT_GROUPS}.items():
        mine, inner = group(devs, gates, out, stops)
        if not mine:
            raise ValueError(f"hamic_ota has no device for group {g}")
        for d in mine:
            nodes = ["0" if n == "vss" else f"{g}_{n}" for n in d[1:5]]
            lines.append(f"X{g}_{d[0]} " + " ".join(nodes) + " " + " ".join(d[5:]))
        for n in sorted({n for d in mine for n in d[1:5]} - inner - {"vss"}):
            hold(f"{g}_{n}", ota_net(n, op), ac=(g in OUT_GROUPS and n == out))
        if g in GROUPS:
            lines.append(f"H{g} n_{g} 0 V{g}_{out} 1")
    lines.append(f"Iout_n 0 out_n_f2 dc {op['pair_x_ids']:.9g}")
    # one DAC unit, steered to iout (t1 high) and to dump (t1 low), iout at the bath level
    unit = [d for d in devices("hamic_dac", schematic) if re.fullmatch(UNIT, d[0])]
    if not unit:
        raise ValueError(f"hamic_dac has no unit {UNIT}")
    for state, t in (("on", op["v_vdd"]), ("off", 0.0)):
        shared = {"idac": f"dac{state}_idac", "vdd": "vddc", "vss": "0", "iout": f"dac{state}_iout",
                  "dump": "0", "t1": f"dac{state}_t1"}
        for d in unit:
            nodes = [shared.get(n, f"dac{state}_{n}") for n in d[1:5]]
            lines.append(f"Xdac{state}_{d[0]} " + " ".join(nodes) + " " + " ".join(d[5:]))
        hold(f"dac{state}_idac", op["v_idac"])
        hold(f"dac{state}_iout", op["v_bath"])
        hold(f"dac{state}_t1", t)
        # the unit's inverter is a line of devices too: its output tb1 stays an inner node
    for side, (a, b) in {"x": ("x", "out"), "y": ("y", "vref")}.items():
        hold(f"pr{side}_a", op["v_" + a], ac=(side == "y"))
        hold(f"pr{side}_b", op["v_" + b], ac=(side == "x"))
        lines.append(f"Xpr{side} pr{side}_a pr{side}_b vbprc vddc 0 hamic_pr")
        lines.append(f"Hpr{side} n_pr{side} 0 Vpr{side}_a 1")
    hold("vbprc", op["v_vbpr"])
    for name, (cell, a, b, tie) in SWITCHES.items():
        ends = (("a", a), ("b", b), ("t", tie))
        lev = {k: (op["v_" + v] if isinstance(v, str) else v) for k, v in ends if v is not None}
        for state, en in (("on", op["v_vdd"]), ("off", 0.0)):
            s = f"s{name}_{state}"
            hold(f"{s}_a", lev["a"], ac=True)
            hold(f"{s}_b", lev["b"])
            hold(f"{s}_en", en)
            tie_node = ""
            if "t" in lev:
                hold(f"{s}_t", lev["t"])
                tie_node = f" {s}_t"
            lines.append(f"X{s} {s}_a {s}_b {s}_en{tie_node} vddsw 0 {cell}")
    for which in ("cs", "cf"):
        for n in ("inn", "x", "out", "inp", "y", "vref"):
            hold(f"c{which}_{n}", op["v_" + n], ac=(which == "cs" and n == "inn")
                 or (which == "cf" and n == "out"))
        lines.append(f"Xc{which} c{which}_inn c{which}_x c{which}_out c{which}_inp c{which}_y "
                     f"c{which}_vref hamic_caps")
    hold("rt_a", 0.0, ac=True)
    lines.append("Xrt rt_a 0 0 hamic_rtest")
    ctl = [".control", "set sqrnoise", "op"]
    for g in GROUPS:
        ctl.append(f'echo "{g}_id = $&i(V{g}_{GROUPS[g][1]})" >> char_raw.txt')
    for side in ("x", "y"):
        ctl.append(f'echo "pr{side}_i = $&i(Vpr{side}_a)" >> char_raw.txt')
    for state in ("on", "off"):
        ctl.append(f'echo "dac{state}_i = $&i(Vdac{state}_iout)" >> char_raw.txt')
    ctl.append("ac lin 1 1m 1m")
    for side in ("x", "y"):
        ctl.append(f"let r{side} = 1 / abs(i(Vpr{side}_a))")
        ctl.append(f'echo "pr{side}_r = $&r{side}" >> char_raw.txt')
    for name in SWITCHES:
        for state in ("on", "off"):
            ctl.append(f"let g{name}{state} = abs(i(Vs{name}_{state}_b))")
            ctl.append(f'echo "s{name}_g{state} = $&g{name}{state}" >> char_raw.txt')
    for g in OUT_GROUPS:
        ctl.append(f"let g{g} = abs(i(V{g}_out))")
        ctl.append(f'echo "{g}_g = $&g{g}" >> char_raw.txt')
    ctl.append("let grt = abs(i(Vrt_a))")
    ctl.append('echo "rt_g = $&grt" >> char_raw.txt')
    ctl.append("ac lin 1 1k 1k")
    ctl.append("let ccs = abs(i(Vccs_x)) / (2 * pi * 1e3)")
    ctl.append("let ccf = abs(i(Vccf_x)) / (2 * pi * 1e3)")
    ctl.append('echo "cs = $&ccs" >> char_raw.txt')
    ctl.append('echo "cf = $&ccf" >> char_raw.txt')
    for g in GROUPS:
        ctl += ["destroy all", f"noise v(n_{g}) Vrt_a lin 2 {F_CHAR_LOW} {F_CHAR_HIGH}",
                "setplot noise1", "let s1 = onoise_spectrum[0]", "let s2 = onoise_spectrum[1]",
                f'echo "{g}_s1 = $&s1" >> char_raw.txt',
                f'echo "{g}_s2 = $&s2" >> char_raw.txt', "destroy all"]
    # the switches' supply law: on conductance with supply and enables SUPPLY_STEP off the corner's
    for tag, k in (("lo", 1 - SUPPLY_STEP), ("hi", 1 + SUPPLY_STEP)):
        v = op["v_vdd"] * k
        ctl.append(f"alter @vvddsw[dc] = {v:.9g}")
        ctl += [f"alter @vs{name}_on_en[dc] = {v:.9g}" for name in SWITCHES]
        ctl.append("ac lin 1 1m 1m")
        for name in SWITCHES:
            ctl.append(f"let g{name}{tag} = abs(i(Vs{name}_on_b))")
            ctl.append(f'echo "s{name}_g{tag} = $&g{name}{tag}" >> char_raw.txt')
    for side in ("x", "y"):
        ctl += ["destroy all", f"noise v(n_pr{side}) Vrt_a lin 2 {F_PR_LOW} {F_PR_HIGH}",
                "setplot noise1", "let s1 = onoise_spectrum[0]", "let s2 = onoise_spectrum[1]",
                f'echo "pr{side}_s1 = $&s1" >> char_raw.txt',
                f'echo "pr{side}_s2 = $&s2" >> char_raw.txt', "destroy all"]
    return (f"HAMIC model parameters: devices held at the operating point, {corner} (model/params.py)\n"
            f"{sweep.header(os.environ['PDK_ROOT'], corner)}\n.option {spice_options()}\n"
            f"{cells_text(schematic)}\n" + "\n".join(lines) + "\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def read_figures(path):
    out = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not m:
            raise ValueError(f"{path}: not a figure line: {line}")
        out[m.group(1)] = float(m.group(2))
    return out


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    sim = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=1800)
    log = sim.stdout + sim.stderr
    (folder / f"{name}.log").write_text(log)
    if sim.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", log, re.M):
        raise RuntimeError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    if re.search(r"transient op started", log, re.I):
        raise RuntimeError(f"{name}: the operating point fell back to ngspice's transient start")
    return log


def two_point(s1, s2, f1, f2):
    """(white, flicker at 1 Hz) of S(f) = Sw + Sf / f through two points (EF = 1)."""
    sf = (s1 - s2) / (1 / f1 - 1 / f2)
    return s2 - sf / f2, sf


def white_flicker(s1, s2, f1, f2):
    sw, sf = two_point(s1, s2, f1, f2)
    return max(sw, 0.0), max(sf, 0.0)


def aggregate(op):
    """Sums over the pair's and the tail's devices (an extraction splits them into fingers, some with
    drain and source swapped: currents and gm as magnitudes, the gate current with its sign)."""
    out = dict(op)
    for side in ("x", "y"):
        keys = {k.rsplit("_", 1)[0] for k in op if k.startswith(f"pair{side}_")}
        out[f"pair_{side}_gm"] = sum(abs(op[k + "_gm"]) for k in keys)
        out[f"pair_{side}_ids"] = sum(abs(op[k + "_ids"]) for k in keys)
        out[f"pair_{side}_cgg"] = sum(op[k + "_cgg"] for k in keys)
        out[f"pair_{side}_ige"] = sum(op[k + "_ige"] for k in keys)
        out[f"pair_{side}_shot"] = sum(op[k + "_sigs"] + op[k + "_sigd"] for k in keys)
    out["tail_ids"] = sum(abs(v) for k, v in op.items() if k.startswith("tail_"))
    return out


def params(corner, op, ch):
    """The model's parameters from the two runs' figures: [(name, value, comment)]."""
    temp = sweep.CORNERS[corner][4] + 273.15
    sw_sum = sf_sum = 0.0
    for g in GROUPS:
        sw, sf = white_flicker(ch[f"{g}_s1"], ch[f"{g}_s2"], F_CHAR_LOW, F_CHAR_HIGH)
        sw_sum += sw
        sf_sum += sf
    gm = 0.5 * (op["pair_x_gm"] + op["pair_y_gm"])
    out = [
        ("tnom", temp, "K, the corner's temperature: the laws in T apply about it"),
        ("vdd0", op["v_vdd"], "V, the corner's supply"),
        ("viref0", op["v_iref"], "V, the iref diode at the bench's 500 nA (op)"),
        ("gm1", gm, "S, the input pair's gm a side at the op (mean of the two sides)"),
        ("svw", sw_sum / gm ** 2,
         "V2/Hz, OTA white input noise: the six groups' white S_id over gm1^2 (char)"),
        ("svf", sf_sum / gm ** 2,
         "V2/Hz at 1 Hz, OTA flicker input noise: the groups' flicker S_id over gm1^2 (char)"),
        ("cin", 0.5 * op["pair_x_cgg"],
         "F, a pair side's gate capacitance to its source t, halved: t follows (x + y) / 2 (op)"),
        ("a0", gm / (ch["out_n_g"] + ch["out_p_g"]),
         "open-loop gain gm1 / go, go the two output branches' conductance at 1 mHz (char)"),
        ("itail", op["tail_ids"], "A, the tail current: the OTA's output current limit (op)"),
    ]
    for side in ("x", "y"):
        out.append((f"ig{side}", op[f"pair_{side}_ige"],
                    f"A, the pair's net gate current out of its gates into {side} (op: PSP's ige, "
                    "PMOS sign)"))
        out.append((f"igs{side}", op[f"pair_{side}_shot"] / (2 * Q),
                    f"A, gross tunnelling current, shot noise 2 q I into {side} (PSP's sigs + sigd "
                    "over 2 q, op)"))
    for side in ("x", "y"):
        sw, sf = white_flicker(ch[f"pr{side}_s1"], ch[f"pr{side}_s2"], F_PR_LOW, F_PR_HIGH)
        out.append((f"r{side}", ch[f"pr{side}_r"],
                    f"Ohm, pseudo-resistor on side {side} at the {abs(ch[f'pr{side}_i']) * 1e12:.1f} pA "
                    "it carries (char)"))
        out.append((f"sprw{side}", sw, "A2/Hz, its white noise current (char)"))
        out.append((f"sprf{side}", sf, "A2/Hz at 1 Hz, its flicker noise current (char)"))
    out.append(("cs", ch["cs"], "F, Cs (hamic_caps at 1 kHz)"))
    out.append(("cf", ch["cf"], "F, Cf (hamic_caps at 1 kHz)"))
    for name in SWITCHES:
        out.append((f"g{name}on", ch[f"s{name}_gon"],
                    f"S, switch {name} on (char, {SWITCHES[name][0]})"))
        out.append((f"g{name}off", ch[f"s{name}_goff"], f"S, switch {name} off (char)"))
        out.append((f"e{name}", math.log(ch[f"s{name}_ghi"] / ch[f"s{name}_glo"])
                    / math.log((1 + SUPPLY_STEP) / (1 - SUPPLY_STEP)),
                    f"its on conductance goes as vdd^e{name}: at vdd -+ {SUPPLY_STEP:.0%} (char)"))
    out.append(("rtest", 1 / ch["rt_g"], "Ohm, hamic_rtest (char)"))
    out.append(("iunit", abs(ch["dacon_i"]),
                "A, a DAC unit steered to iout at the bath level, its gates at the op's idac (char)"))
    out.append(("ioff", abs(ch["dacoff_i"]),
                "A, what an off unit's steering switch leaks into iout there (char)"))
    out.append(("iq", -op["ivdd"] - IREF0,
                "A, the channel's own supply current at code 0, the bench's iref excluded (op)"))
    for n, v in wire_loads().items():
        out.append((n, v, "F, estimated wire load (spice/hamic_afe.spice)"))
    return out


def wire_loads():
    """The estimated routing capacitors of hamic_afe (Cw_<net> <net> vss <value>)."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    loads = {}
    for m in re.finditer(r"^Cw_(\w+)\s+\S+\s+vss\s+([\d.]+)([fpn])\s*$",
                         (ROOT / "spice" / "hamic_afe.spice").read_text(), re.M):
        loads["cw_" + m.group(1)] = float(m.group(2)) * units[m.group(3)]
    for need in ("cw_inn", "cw_inp", "cw_oo", "cw_io", "cw_rt"):
        if need not in loads:
            raise ValueError(f"spice/hamic_afe.spice has no {need}")
    return loads


def write(corner, rows, schematic):
    mos, _, _, _, temp, vdd = sweep.CORNERS[corner]
    path = ROOT / "model" / f"params_{corner}.txt"
    which = "the schematics" if schematic else "the netlists signed off (drawn leaves extracted)"
    with open(path, "w") as f:
        f.write(f"# generated by `make model-params` (python3 model/params.py --corner {corner}"
                f"{' --schematic' if schematic else ''})\n# from {which} at {corner} ({mos}, {vdd} V, "
                f"{temp:g} C); do not edit by hand.\n# name = value  # unit, source (op: the channel's "
                "operating point; char: devices held at it)\n")
        for name, value, why in rows:
            f.write(f"{name} = {value:.6g}  # {why}\n")
    return path


def generate(corner, folder, schematic):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sweep.spiceinit(os.environ["PDK_ROOT"]))
    (folder / "op_raw.txt").unlink(missing_ok=True)
    run(folder, f"op_{corner}", op_deck(corner, schematic))
    op = aggregate(read_figures(folder / "op_raw.txt"))
    (folder / "char_raw.txt").unlink(missing_ok=True)
    run(folder, f"char_{corner}", char_deck(corner, op, schematic))
    ch = read_figures(folder / "char_raw.txt")
    return write(corner, params(corner, op, ch), schematic)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", choices=list(sweep.CORNERS),
                    help="corner (repeatable); default all five")
    ap.add_argument("--rundir", help="folder for decks and logs (kept); default a temporary one")
    ap.add_argument("--schematic", action="store_true",
                    help="every leaf from its schematic (default: the drawn leaves' extractions)")
    args = ap.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")
    base = Path(args.rundir) if args.rundir else Path(tempfile.mkdtemp(prefix="hamic_model_"))
    try:
        for corner in args.corner or list(sweep.CORNERS):
            print(f"params: wrote {generate(corner, base / corner, args.schematic).relative_to(ROOT)}")
    except (RuntimeError, ValueError) as err:
        sys.exit(f"params: {err}")
    finally:
        if not args.rundir:
            shutil.rmtree(base)
    return 0


if __name__ == "__main__":
    sys.exit(main())
