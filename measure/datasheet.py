"""docs/datasheet.md from a sign-off run (make datasheet).

    python3 -m measure.datasheet [--run DIR[=NAME]] [--schematic-run DIR[=NAME]]
        [--out docs/datasheet.md]

--run is the run whose rows the datasheet gives (default build/signoff/hamic/spec, that of `signoff run
signoff/hamic.toml`); --schematic-run holds the binding rows' benches run with --schematic at each
corner (default build/signoff/hamic.schematic/spec, from `make datasheet-schematic`). measure/runs.py
says how each run is named. Sections: what the IP is; pins and modes (the architecture's tables, held
here as text); the mode-change timing (rtl/hamic_seq.sv, the cosim wrapper's programming and the cosim
rows); every row of signoff/hamic.toml at each corner with its limit and status; the binding rows on the
schematics; the electrode figures (electrode bench); power; the drawn leaves' areas (build/gds, gdstk);
the CC recording range (modes bench); the curves of `make plots`. A missing file or an unparsed line
stops the script with a non-zero exit; a row or figure that the run does not hold is written as such.
"""
import argparse
import csv
import fnmatch
import re
import struct
import sys
import tomllib
import zlib
from pathlib import Path

import numpy as np

from measure import power_split, runs, segments, wrdata
from measure.table import rows as config_rows

CONFIG = "signoff/hamic.toml"
PENDING = "signoff/pending"
BINDING = ["noise", "gain", "f_hp", "f_lp", "phase_margin", "step_ratio", "power"]
ARCH = 'the "HAMIC architecture"'

# "HAMIC architecture", section "Ports of hamic_afe", with en_hld of the second design review (R11)
PINS = [
    ("vdd, vss", "supply", "1.08 to 1.32 V, 0", "one analog supply"),
    ("iref", "in", "500 nA", "bench reference current, sunk into the IP's diode"),
    ("vref", "in", "0.50 V", "OTA input common mode and output DC"),
    ("mea, we, ref", "analog", "0 to 0.6 V",
     "MEA electrode, working electrode, reference (bath) electrode"),
    ("col", "out", "vref +- 0.1 V", "column line, through S_COL"),
    ("en_mea, en_we, en_cc, en_ref, en_tst, en_col, en_rst", "in", "0 / vdd",
     "switch enables from the sequencer (active high)"),
    ("en_hld", "in", "0 / vdd",
     "hold switches S_HN, S_HW, S_HP: inn to ref and we, inp to ref, in IDLE and every dead time"),
    ("t1 ... t15", "in", "0 / vdd", "thermometer code: unit k to iout when tk = 1, to dump when 0"),
]

# "HAMIC architecture", section "Modes"; the hold switches as rtl/hamic_seq.sv drives them
MODES = [
    ("IDLE", "off", "off", "off", "off", "off", "on", "on", "0"),
    ("MEA", "on", "off", "off", "on", "off", "window, then off", "off", "0"),
    ("CC", "off", "on", "on", "on", "off", "window, then off", "off", "programmed"),
    ("TEST", "off", "on", "on", "off", "on", "window, then off", "off", "toggles 0 / programmed"),
]


# ---------------------------------------------------------------------------------------------------
# rows

def limit_text(row):
    lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
    text = (f"{lo:g} to {hi:g}" if lo is not None and hi is not None
            else f">= {lo:g}" if lo is not None else f"<= {hi:g}")
    return f"{text} {unit}".strip()


def row_corners(row):
    return row.get("corners", ["tt"] if row.get("samples") else list(runs.CORNERS))


def meets(row, value):
    lo, hi = row.get("min"), row.get("max")
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def worst(row, vals):
    """The value with the least margin to the row's limits."""
    lo, hi = row.get("min"), row.get("max")

    def margin(v):
        return min(v - lo if lo is not None else np.inf, hi - v if hi is not None else np.inf)
    return min(vals, key=margin)


def read_pending(path):
    """Keys of signoff/pending's rows (the first word of each line that is not a comment)."""
    keys = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def is_pending(name, keys):
    return any(fnmatch.fnmatchcase(f"hamic:spec:{name}", k) for k in keys if k.count(":") >= 2)


def bench_ran(run, bench, corner, samples):
    pattern = f"{corner}_sample_*" if samples else corner
    return any((run.spec / bench).glob(pattern)) if (run.spec / bench).is_dir() else False


def fmt(v):
    return f"{v:.4g}"


def cell(row, corner, run, values, pending):
    """The text of one row at one corner."""
    if corner not in row_corners(row):
        return ""
    bench = row["figure"].split(".")[0]
    got = values.get(row["name"], {})
    samples = row.get("samples")
    if samples:
        vals = [v for w, v in got.items() if w.startswith(f"{corner} sample ")]
    elif row.get("at"):
        # a row over supply and temperature points: one value a point, "CORNER vdd=... temp=..."
        vals = [v for w, v in got.items() if w.split()[0] == corner]
    else:
        vals = [got[corner]] if corner in got else []
    if not vals:
        if not bench_ran(run, bench, corner, samples):
            return "not in this run"
        return "no value, pending" if is_pending(row["name"], pending) else "no value"
    status = "met" if all(meets(row, v) for v in vals) else "missed"
    if status == "missed" and is_pending(row["name"], pending):
        status = "missed, pending"
    if samples or row.get("at"):
        what = "samples" if samples else "points"
        return (f"{fmt(worst(row, vals))} worst; {fmt(min(vals))} to {fmt(max(vals))} "
                f"({len(vals)} {what}): {status}")
    return f"{fmt(vals[0])}: {status}"


def rows_table(config, run, pending):
    values = run.values()
    lines = ["| row | limit | " + " | ".join(runs.CORNERS) + " | about |",
             "|---|---|" + "---|" * len(runs.CORNERS) + "---|"]
    for row in config_rows(config):
        tag = " (stretch)" if row.get("stretch") else ""
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| {row['name']}{tag} | {limit_text(row)} | "
                     + " | ".join(cell(row, c, run, values, pending) for c in runs.CORNERS)
                     + f" | {about} |")
    return lines


def schematic_table(config, run, schem):
    values, svalues = run.values(), schem.values()
    by_name = {r["name"]: r for r in config_rows(config)}
    lines = ["| row | limit | corner | this run | schematics |", "|---|---|---|---|---|"]
    for name in BINDING:
        row = by_name[name]
        for corner in row_corners(row):
            a = values.get(name, {}).get(corner)
            b = svalues.get(name, {}).get(corner)
            ta = f"{fmt(a)} ({'met' if meets(row, a) else 'missed'})" if a is not None else "no value"
            tb = f"{fmt(b)} ({'met' if meets(row, b) else 'missed'})" if b is not None else "no value"
            lines.append(f"| {name} | {limit_text(row)} | {corner} | {ta} | {tb} |")
    return lines


def netlists(run):
    found = set()
    with open(run.spec / "values.csv", newline="") as handle:
        for rec in csv.DictReader(handle):
            found.add(rec.get("netlist") or "unknown")
    return sorted(found)


# ---------------------------------------------------------------------------------------------------
# electrode, power, area, CC range, timing

def param_value(text):
    """A SPICE number with its scale suffix (200p, 1n, 500n, 10k) -> float."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * scale


def electrode_caps():
    """(C of the fixture's MEA electrode, C of the deck's small variant) from the bench files."""
    fix = re.search(r"^\s*Cdl\s+\S+\s+\S+\s+(\S+)", Path("bench/fixtures.sp").read_text(), re.M)
    small = re.search(r"alter\s+@c\.xmea\.cdl\[capacitance\]\s*=\s*(\S+)",
                      Path("bench/electrode.sp").read_text())
    if not fix or not small:
        raise ValueError("the electrode capacitances are not found in bench/fixtures.sp and "
                         "bench/electrode.sp")
    return param_value(fix.group(1)), param_value(small.group(1))


def input_capacitance(g_big_db, g_small_db, c_big, c_small):
    """Input capacitance from the gains behind two electrode capacitances, as a capacitive divider:
    G = G0 Ce / (Ce + Cin), so r = G_big / G_small gives Cin = Cb Cs (r - 1) / (Cb - r Cs)."""
    r = 10 ** ((g_big_db - g_small_db) / 20)
    den = c_big - r * c_small
    if r <= 1 or den <= 0:
        raise ValueError(f"the two gains ({g_big_db}, {g_small_db} dB) give no divider")
    return c_big * c_small * (r - 1) / den


def electrode_section(run, values):
    lines = []
    c_big, c_small = electrode_caps()
    head = ("| corner | gain behind 1 nF, dB | noise behind 1 nF, uVrms | gain behind 200 pF, dB | "
            "noise behind 200 pF, uVrms | input capacitance, pF | electrode for 1 dB loss, nF |")
    lines += [head, "|---|---|---|---|---|---|---|"]
    found = False
    for corner in runs.CORNERS:
        if not run.has("electrode", corner):
            lines.append(f"| {corner} | not in this run | | | | | |")
            continue
        figs = {}
        for log in ("run.log", "post.log"):
            figs.update(runs.figures(run.file("electrode", corner, log)))
        need = ["gain_el_db", "vn_el_uvrms", "gain_el200_db", "vn_el200_uvrms"]
        if any(k not in figs for k in need):
            printed = ", ".join(sorted(figs)) or "nothing"
            lines.append(f"| {corner} | no value (the run printed {printed}) | | | | | |")
            continue
        found = True
        cin = input_capacitance(figs["gain_el_db"], figs["gain_el200_db"], c_big, c_small)
        a = 10 ** (-1 / 20)
        lines.append(f"| {corner} | {figs['gain_el_db']:.2f} | {figs['vn_el_uvrms']:.2f} | "
                     f"{figs['gain_el200_db']:.2f} | {figs['vn_el200_uvrms']:.2f} | {cin * 1e12:.0f} | "
                     f"{cin * a / (1 - a) * 1e9:.2f} |")
    lines.append("")
    if found:
        lines.append(f"Gains and noise from a source behind the fixture's electrode ({c_big * 1e9:g} "
                     f"nF double layer, 10 kOhm, 10 GOhm) and behind the same electrode with "
                     f"{c_small * 1e12:g} pF; noise over 10 Hz to 10 kHz without the electrode's own "
                     "thermal noise (measure/electrode.py). The input capacitance is derived from the "
                     "two gains as a capacitive divider, G = G0 Ce / (Ce + Cin); the last column is the "
                     "least electrode capacitance that loses at most 1 dB, Cin x 0.891 / 0.109.")
    lines += ["", "DC current out of each electrode pin (rows el_i_*, operating points with the "
              "fixtures; MEA mode for mea and ref, CC mode at code 0 for we and ref):", "",
              "| pin | " + " | ".join(f"{c}, pA" for c in runs.CORNERS) + " |",
              "|---|" + "---|" * len(runs.CORNERS)]
    for label, row in (("mea (MEA)", "el_i_mea"), ("ref (MEA)", "el_i_ref"), ("we (CC)", "el_i_we"),
                       ("ref (CC)", "el_i_ref_cc")):
        got = values.get(row, {})
        lines.append(f"| {label} | " + " | ".join(fmt(got[c]) if c in got else "no value"
                                                  for c in runs.CORNERS) + " |")
    return lines


SPLIT = [("p_ota_uw", "OTA"), ("p_bias_uw", "bias"), ("p_pr_uw", "pseudo-resistors"),
         ("p_dac_uw", "DAC"), ("p_switches_uw", "switches"), ("p_iref_uw", "reference iref (bench)")]


def power_section(run, values, config):
    """The power row at each corner, and its split by block from the power_split bench's printed
    figures (command.log) in the same run."""
    lines = ["| corner | supply power (row power), uW | by the split bench, uW | "
             + " | ".join(f"{label}, uW" for _, label in SPLIT) + " |",
             "|---|---|---|" + "---|" * len(SPLIT)]
    spec = next((r for r in config_rows(config) if r["name"] == "power"), None)
    if spec is None:
        raise ValueError(f"{config}: no row power")
    at = row_corners(spec)
    iref = re.search(r"^\s*Iiref\s+vdd\s+iref\s+(\S+)", Path("bench/fixtures.sp").read_text(), re.M)
    if not iref:
        raise ValueError("bench/fixtures.sp: no Iiref from vdd")
    tran, t1, t2 = power_split.power_window(Path("bench/power.sp").read_text())
    got = values.get("power", {})
    for corner in runs.CORNERS:
        row = (fmt(got[corner]) if corner in got else "no value" if corner in at
               else "row at " + ", ".join(at) + " only")
        if not run.has("power_split", corner):
            lines.append(f"| {corner} | {row} | not in this run |" + " |" * len(SPLIT))
            continue
        figs = runs.figures(run.file("power_split", corner, "command.log"))
        need = ["p_total_uw"] + [k for k, _ in SPLIT]
        if any(k not in figs for k in need):
            printed = ", ".join(sorted(figs)) or "nothing"
            lines.append(f"| {corner} | {row} | no value (the bench printed {printed}) |"
                         + " |" * len(SPLIT))
            continue
        lines.append(f"| {corner} | {row} | {figs['p_total_uw']:.4g} | "
                     + " | ".join(f"{figs[k]:.4g}" for k, _ in SPLIT) + " |")
    lines += ["", f"Power row (limit at {', '.join(at)} only): MEA mode, code 0, the mean vdd current "
              f"of a transient ({tran}) over {t1} to {t2} times vdd, with the "
              f"{param_value(iref.group(1)) * 1e9:g} nA reference that the bench pushes from vdd. The "
              "split comes from the power_split bench (measure/power_split.py): the same set-up and "
              "window, with each block's vdd pin behind its own 0 V source in a copy of hamic_afe; the "
              "bias block carries the mirrors that bias the OTA, the pseudo-resistors and the DAC; the "
              "pseudo-resistors' and switches' figures are their n-well and inverter currents. The "
              f"plan's budget (OTA 11 uA, bias 1.5 uA with iref, DAC 0.05 uA) stands in {ARCH}, "
              "section Budgets."]
    return lines


def drawn_cells(config):
    data = tomllib.loads(Path(config).read_text())
    return [(c["name"], c["layout"]) for c in data.get("cell", []) if c.get("layout")]


def undrawn_cells(config):
    data = tomllib.loads(Path(config).read_text())
    drawn = {name for name, _ in drawn_cells(config)}
    return [c for c in data.get("library", {}).get("cells", []) if c not in drawn]


def area_section(config, values):
    lines = ["| leaf | width, um | height, um | area, um2 |", "|---|---|---|---|"]
    total = 0.0
    for name, layout in drawn_cells(config):
        top, w, h = runs.gds_area(layout)
        if top != name:
            raise ValueError(f"{layout}: top cell {top}, expected {name}")
        total += w * h
        lines.append(f"| {name} | {w:.2f} | {h:.2f} | {w * h:,.0f} |")
    lines.append(f"| all drawn leaves (sum of boxes) | | | {total:,.0f} |")
    seq = values.get("seq_area", {}).get("tt")
    lines += ["", "Bounding boxes of the top cells of build/gds/CELL.gds (`make gds`, gdstk); the drawn "
              "leaves are those with a layout key in signoff/hamic.toml; not drawn yet: "
              f"{', '.join(undrawn_cells(config)) or 'none'}."]
    lines.append(f"The sequencer (hamic_seq, OpenROAD flow): die area {fmt(seq)} um2 (row seq_area)."
                 if seq is not None else "The sequencer's die area (row seq_area) is not in this run.")
    return lines


def cc_range_section(run, values):
    got = {k: values.get(k, {}).get("tt") for k in ("modes_icc1", "modes_icc2", "modes_icc15",
                                                     "modes_cc_step1", "modes_cc_step2",
                                                     "modes_rec_cc15")}
    lines = [f"The DAC gives codes 0 to 15 of 2 nA (0 to 30 nA), {ARCH}, section Blocks. In CC mode "
             "the channel records the cell through the same amplifier; each unit moves the working "
             "electrode and the output as the cell's seal and membrane let it (bench fixture: seal "
             "1 MOhm, access 10 MOhm, membrane 100 MOhm parallel 20 pF).", ""]
    lines += ["| figure | tt |", "|---|---|"]
    labels = {"modes_icc1": "current into the cell at code 1, nA", "modes_icc2": "at code 2, nA",
              "modes_icc15": "at code 15, nA", "modes_cc_step1": "col step at code 1 (magnitude), mV",
              "modes_cc_step2": "col step from code 1 to 2 (magnitude), mV",
              "modes_rec_cc15": "out back within 10 mV after code 15 returns to 0, ms"}
    for key, label in labels.items():
        lines.append(f"| {label} | {fmt(got[key]) if got[key] is not None else 'no value'} |")
    if run.has("modes", "tt", "modes.dat"):
        d = wrdata.read(run.file("modes", "tt", "modes.dat"))
        m = cc_levels(d)
        lines += [f"| membrane step at code 1, mV (modes.dat) | {m['cell1']:.3f} |",
                  f"| membrane step from code 1 to 2, mV (modes.dat) | {m['cell2']:.3f} |",
                  f"| out - vref at the end of code 15, mV (modes.dat) | {m['out15']:.1f} |"]
        per_code = abs(m["out1"])
        if per_code > 0:
            n = int(abs(m["out15"]) // per_code)
            lines += ["", f"Recording range at tt: out moves {per_code:.1f} mV a code and stands "
                      f"{abs(m['out15']):.0f} mV from vref at the end of code 15, where it is clipped, "
                      f"so codes 1 to about {n} are recorded without clipping (the ratio of the two "
                      f"figures, an estimate), about {n * m['cell1']:.1f} mV on the membrane at "
                      f"{m['cell1']:.2f} mV a unit; the specification's subthreshold signals are 1 to "
                      "4 mV. After code 15, modes_rec_cc15 is the time until the channel records again "
                      "(design review R14)."]
    else:
        lines += ["", "The modes bench's waveform (modes.dat at tt) is not in this run."]
    return lines


def cc_levels(d):
    """Steps of the membrane (cell) and of out at the CC codes 1, 2 and 15 of the modes bench, in mV:
    means over two periods of the 1 kHz sine, from 1 ms after each code edge, against the two before
    it."""
    t, code = d["time"], d["v(code)"]
    out = d["v(xdut.xafe.out)"] - d["v(xdut.vref)"]
    cellv = d["v(cell)"]
    edges = segments.edges(t, code)
    found = {}
    for te, before, after in edges:
        if (before, after) in ((0.0, 1.0), (1.0, 2.0), (2.0, 15.0)) and after not in found:
            found[after] = te
    if set(found) != {1.0, 2.0, 15.0}:
        raise ValueError(f"modes.dat: the CC codes 1, 2, 15 are not found in the code ({edges[:6]})")

    def step(v, te):
        after = segments.mean_over(t, v, te + 1e-3, te + 3e-3)
        return 1e3 * (after - segments.mean_over(t, v, te - 2e-3, te))
    end15 = found[15.0] + 2.9e-3
    return {"cell1": abs(step(cellv, found[1.0])), "cell2": abs(step(cellv, found[2.0])),
            "out1": step(out, found[1.0]),
            "out15": 1e3 * segments.mean_over(t, out, end15 - 1e-3, end15)}


def seq_programming():
    """(clock text, least dead time, {DEAD, WIN, HALF}) from rtl/hamic_seq.sv and the cosim wrapper."""
    rtl = Path("rtl/hamic_seq.sv").read_text()
    clk = re.search(r"input\s+logic\s+clk,\s*//\s*(.+)", rtl)
    least = re.search(r"dead,\s*//.*values under (\d+) give", rtl)
    wrap = Path("bench/hamic_seq_cosim.v").read_text()
    found = re.findall(r"localparam\s+\[\d+:0\]\s+(DEAD|WIN|HALF)\s*=\s*\d+'d(\d+)", wrap)
    prog = {k: int(v) for k, v in found}
    if not clk or not least or set(prog) != {"DEAD", "WIN", "HALF"}:
        raise ValueError("the sequencer's clock, least dead time or programming is not found in "
                         "rtl/hamic_seq.sv and bench/hamic_seq_cosim.v")
    return clk.group(1).strip(), int(least.group(1)), prog


def timing_section(values):
    clk, least, prog = seq_programming()
    cyc = 1e-6 if "1 MHz" in clk else None
    if cyc is None:
        raise ValueError(f"rtl/hamic_seq.sv: clock {clk!r}, 1 MHz expected by this table")
    cos = {k: values.get(k, {}).get("tt") for k in ("cosim_dead", "cosim_kick_cc", "cosim_kick_mea",
                                                     "cosim_mixed_sets", "cosim_hold_overlap",
                                                     "modes_recovery", "modes_kick_cc")}

    def v(key, unit):
        return f"{fmt(cos[key])} {unit}" if cos[key] is not None else "not in this run"
    lines = [f"rtl/hamic_seq.sv on a {clk} clock runs every change break-before-make; the programming "
             "is the product's, as bench/hamic_seq_cosim.v sets it (registers dead, win, half):", "",
             "| step | time | measured on the channel (cosim, modes rows at tt) |", "|---|---|---|",
             "| code to 0, old set still on | 1 cycle (1 us) | |",
             f"| break: every mode switch opens, en_rst closes; hold on a cycle later | dead time "
             f"{prog['DEAD']} cycles ({prog['DEAD']} us; programmable, at least {least}) | least dead "
             f"time {v('cosim_dead', 'us')}; two modes' sets together {v('cosim_mixed_sets', 'ns')}; "
             f"hold with an input switch {v('cosim_hold_overlap', 'ns')} |",
             "| hold off, then the make: the new set closes under en_rst | 1 cycle before the make | "
             f"kick at the CC make {v('cosim_kick_cc', 'mV')} (sequencer), "
             f"{v('modes_kick_cc', 'mV')} (modes bench); at the MEA make {v('cosim_kick_mea', 'mV')} |",
             f"| reset window from the make (S_RX, S_RY on, code 0) | {prog['WIN']} cycles "
             f"({prog['WIN'] * cyc * 1e3:g} ms) | out within 10 mV of vref after S_RX opens: "
             f"{v('modes_recovery', 'ms')} |",
             "| guard, then the programmed code (CC) or the TEST toggle | 1 cycle | |",
             f"| TEST half period | {prog['HALF']} cycles ({1 / (2 * prog['HALF'] * cyc):g} Hz "
             "toggle) | |"]
    return lines


# ---------------------------------------------------------------------------------------------------
# plots

def png_source(path):
    """The 'Source' text field of a PNG (measure/plots.py writes the run's name there), or None."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError(f"{path}: not a PNG")
    pos = 8
    while pos + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[pos:pos + 8])
        body = data[pos + 8:pos + 8 + length]
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            if key == b"Source":
                return text.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            if key == b"Source":
                return zlib.decompress(rest[1:]).decode("latin-1")
        elif kind == b"IEND":
            break
        pos += 12 + length
    return None


CURVES = [
    ("ac_gain.png", "Gain against frequency at the five corners, 5 pF on col"),
    ("noise_density.png", "Input-referred noise density at tt with its split by block"),
    ("step.png", "The TEST step at tt: the DAC into the on-chip 100 kOhm, codes 15 and 1"),
    ("dac.png", "The DAC's transfer, INL and DNL at tt"),
    ("modes.png", "IDLE, MEA, CC and TEST through the mode-change sequence at tt"),
]


def curves_section(docs):
    lines = []
    for name, caption in CURVES:
        path = docs / name
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing (make plots)")
        source = png_source(path)
        if not source:
            raise ValueError(f"{path}: no Source field naming its run (make plots writes it)")
        lines += [f"![{caption}]({name})", "", f"{caption}. `make plots` from `{source}`.", ""]
    for png in sorted(docs.glob("layout_*.png")):
        cell_name = png.stem[len("layout_"):]
        lines += [f"![layout of {cell_name}]({png.name})", "",
                  f"Layout of {cell_name} (`make gds plots-layout`, layout/plot.py on "
                  f"build/gds/{cell_name}.gds).",
                  ""]
    seq = docs / "seq_cosim.png"
    if seq.is_file():
        lines += ["![the sequencer driving the channel](seq_cosim.png)", "",
                  "The sequencer's RTL driving the channel at tt (`make plots-seq`: `signoff sim "
                  "signoff/hamic.toml cosim --corner tt`, measure/plot_cosim.py).", ""]
    return lines


# ---------------------------------------------------------------------------------------------------

def build(config, run, schem, docs):
    pending = read_pending(PENDING)
    values = run.values()
    out = [
        "# HAMIC datasheet",
        "",
        "Generated by `python3 -m measure.datasheet` (`make datasheet`); do not edit by hand. Rows from "
        f"`{run.name}` ({run.spec}); the schematic column from `{schem.name}` ({schem.spec}).",
        "",
        "HAMIC is one dual-mode recording channel, hard IP on IHP SG13G2 (sg13_lv MOS only, 1.08 to "
        "1.32 V, 0 to 70 C): a capacitively coupled amplifier of gain Cs/Cf = 200 pF / 10 pF (26 dB, "
        "10 Hz to 10 kHz) records a microelectrode-array electrode (MEA) or a cell that its 4-bit "
        "thermometer DAC (2 nA units) current-clamps through a working electrode (CC); in TEST the DAC "
        "drives an on-chip 100 kOhm at the amplifier input. Block diagram and design notes: README.md.",
        "",
        "## Pins",
        "",
        f"From {ARCH}, section \"Ports of hamic_afe\", with en_hld (design review R11).",
        "",
        "| pin | direction | level | meaning |", "|---|---|---|---|",
    ]
    out += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in PINS]
    out += ["", "## Modes", "", f"From {ARCH}, section \"Modes\"; S_COL is on whenever the column "
            "selects the channel.", "",
            "| mode | S_MEA | S_WE | S_CC | S_REF | S_TR, S_TREF | S_RX, S_RY | hold | DAC code |",
            "|---|---|---|---|---|---|---|---|---|"]
    out += ["| " + " | ".join(m) + " |" for m in MODES]
    out += ["", "### Mode-change timing", ""] + timing_section(values)
    out += ["", "## Rows at each corner", "",
            f"Every row of {CONFIG} (the locked specification's and the project's own) from "
            f"`{run.name}`; netlists as signoff reports them: {', '.join(netlists(run))}. A row on "
            "mismatch samples gives its worst sample and its range. 'pending': the row stands in "
            "signoff/pending with its reason; 'not in this run': the run did not simulate the row's "
            "bench at that corner.", ""]
    out += rows_table(config, run, pending)
    out += ["", "## Binding rows on the schematics", "",
            f"The binding rows from `{run.name}` against the same benches on every leaf's schematic "
            f"(`{schem.name}`).", ""]
    out += schematic_table(config, run, schem)
    out += ["", "## Electrodes", ""] + electrode_section(run, values)
    out += ["", "## Power", ""] + power_section(run, values, config)
    out += ["", "## Area of the drawn leaves", ""] + area_section(config, values)
    out += ["", "## CC recording range", ""] + cc_range_section(run, values)
    out += ["", "## Curves", ""] + curves_section(docs)
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/hamic/spec", metavar="DIR[=NAME]")
    parser.add_argument("--schematic-run", default="build/signoff/hamic.schematic/spec",
                        metavar="DIR[=NAME]")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="docs/datasheet.md")
    args = parser.parse_args(argv)
    run = runs.parse_run_option(args.run)
    schem = runs.parse_run_option(args.schematic_run)
    out = Path(args.out)
    text = build(args.config, run, schem, out.parent)
    out.write_text(text)
    print(f"{out}: {len(text.splitlines())} lines from {run.name}; schematic column from {schem.name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as err:
        sys.exit(f"datasheet: {err}")
