"""HAMIC drawn cells: one gdstk script places and wires the kit's devices for each drawn leaf.

    python3 layout/hamic_layout.py [--out build/gds] [CELL ...]      (make gds)

writes OUT/CELL.gds for hamic_caps, hamic_tg_lk, hamic_tg, hamic_ota (layout/ota.py) and the switches
hamic_tgs, hamic_tgt, hamic_tgt_lk, hamic_tgk (layout/switches.py). Every device size is read from the cell's netlist in spice/ (layout/netlist.py), so a size changed there is redrawn
here and LVS compares the two. The devices are the kit's PCells (cap_cmim, sg13_lv nmos and pmos, ntap1, ptap1),
made by layout/pcell.py under the kit's KLayout Python ($PYTHON_EXE); this script places them and
draws every wire, cut and port by hand-placed rectangles (no router).
"""
import argparse
import json
import os
import subprocess
import sys
import tempfile

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402
import ota  # noqa: E402
from geom import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL,  # noqa: E402
                  PSD, TOPMETAL1, cut_array, pin, rect, snap)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def um(v):
    """A size in um as the kit's PCells take it ('57.68u')."""
    return f"{round(v, 4):g}u"


def make_pcells(items):
    """{name: gdstk.Cell} for [(name, pcell, params)], made by the kit's library under $PYTHON_EXE."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("hamic_layout: PYTHON_EXE (the kit's KLayout Python) is not set")
    with tempfile.TemporaryDirectory() as tmp:
        spec = os.path.join(tmp, "spec.json")
        gds = os.path.join(tmp, "pcells.gds")
        with open(spec, "w") as f:
            json.dump([{"name": n, "pcell": p, "params": q} for n, p, q in items], f)
        subprocess.run([python, os.path.join(ROOT, "layout", "pcell.py"), gds, spec], check=True)
        lib = gdstk.read_gds(gds)
    cells = {c.name: c for c in lib.cells}
    return {n: cells[n] for n, _, _ in items}


def bbox_of(cell, layer):
    """Bounding box (x0, y0, x1, y1) of a cell's shapes on one layer."""
    pts = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    if not pts:
        raise ValueError(f"{cell.name} has nothing on {layer}")
    return (min(b[0][0] for b in pts), min(b[0][1] for b in pts),
            max(b[1][0] for b in pts), max(b[1][1] for b in pts))


def rects_of(cell, layer):
    return sorted(tuple(v for pt in p.bounding_box() for v in pt)
                  for p in cell.polygons if (p.layer, p.datatype) == layer)


def write(cell, subcells, out_dir):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell, *subcells)
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"{cell.name}.gds")
    lib.write_gds(path)
    return path


# ---------------------------------------------------------------------------------------------------
# hamic_caps: Cs and Cf of both sides as one common-centroid array of cap_cmim units
# ---------------------------------------------------------------------------------------------------
# Floor plan (columns c = 0..NC-1, rows r = 0..NR-1, one unit a site; a ring of dummy units around):
# - the two sides are interleaved column by column in ABBA order (x y y x x y y x ...), so each side's
#   columns are mirror-symmetric about the array's vertical centre line and both centroids coincide;
# - the four Cf units sit in the centre row in the four centre columns, x y y x, so both Cf centroids
#   coincide with the array's centre, and so do both Cs centroids (all the other units of a side);
# - top plates (TopMetal1) of a column are joined by a strip; x's strips end on a bus in the gap above
#   the array, y's on a bus in the gap below; bottom plates (Metal5) of a column are joined across the
#   row gaps where they share a net, and reach Metal4 buses for inn and inp in the top and bottom gaps
#   (joined on Metal3 at the array's sides); Cf's bottom plates reach a Metal4 wire in the gap beside
#   the centre row: out (x side) below it, leaving on the left; vref (y side) above it, on the right;
# - dummy units (the ring) have each top plate tied to its bottom plate by a TopVia1 and all bottom
#   plates chained on Metal5 and tied to vref: they are shorted devices, which LVS drops.
CAP_COL_GAP = 6.0     # um between bottom plates (Metal5) of neighbouring columns: room for a dummy's tie
CAP_ROW_GAP = 10.0    # um between rows: two 3 um Metal4 buses and the TopMetal1 bus side by side
CAP_STRAP = 20.0      # um, width of the Metal5 and TopMetal1 links between units of one net
CAP_TAB = 9.0         # um a Metal5 tab reaches into a 10 um row gap (1 um left to the next plate)
CAP_ROWS = 7          # rows of the active array (odd: the Cf units sit in the centre row)


def caps_plan(devices, ports):
    """Which unit goes where, from the netlist: {(c, r): (top net, bottom net)} and the nets."""
    units = [d for d in devices if d["model"] == "cap_cmim"]
    sizes = {(d["w"], d["l"]) for d in units}
    if len(sizes) != 1:
        raise ValueError(f"hamic_caps: units of more than one size: {sizes}")
    groups = {}
    for d in units:
        top, bot = d["nets"]
        groups.setdefault(top, {}).setdefault(bot, 0)
        groups[top][bot] += 1
    sides = [n for n in ports if n in groups]           # top-plate nets in port order: x, y
    if len(sides) != 2:
        raise ValueError(f"hamic_caps: expected two top-plate nets, found {list(groups)}")
    nets = {}
    for s in sides:
        if len(groups[s]) != 2:
            raise ValueError(f"hamic_caps: {s} needs one Cs and one Cf net, has {groups[s]}")
        cs, cf = sorted(groups[s], key=lambda b: -groups[s][b])
        nets[s] = (cs, groups[s][cs], cf, groups[s][cf])
    (_, ns0, _, nf0), (_, ns1, _, nf1) = nets[sides[0]], nets[sides[1]]
    if (ns0, nf0) != (ns1, nf1) or nf0 != 2 or (ns0 + nf0) % CAP_ROWS:
        raise ValueError(f"hamic_caps: the array is drawn for equal sides of 2 Cf units and a multiple "
                         f"of {CAP_ROWS} units a side; the netlist has {nets}")
    ncols = 2 * (ns0 + nf0) // CAP_ROWS
    if ncols % 4:
        raise ValueError(f"hamic_caps: {ncols} columns do not make whole ABBA groups")
    side_of = [sides[0] if c % 4 in (0, 3) else sides[1] for c in range(ncols)]
    rc = CAP_ROWS // 2
    centre = range(ncols // 2 - 2, ncols // 2 + 2)
    cf_sites = {(c, rc) for c in centre}
    if sorted(side_of[c] for c in centre) != sorted(sides * 2):
        raise ValueError("hamic_caps: the centre columns do not hold two columns of each side")
    plan = {}
    for c in range(ncols):
        for r in range(CAP_ROWS):
            s = side_of[c]
            cs, _, cf, _ = nets[s]
            plan[(c, r)] = (s, cf if (c, r) in cf_sites else cs)
    for s in sides:     # the drawn counts must be the netlist's
        cs, ns, cf, nf = nets[s]
        assert sum(1 for v in plan.values() if v == (s, cs)) == ns
        assert sum(1 for v in plan.values() if v == (s, cf)) == nf
    w, l = sizes.pop()
    return plan, sides, nets, ncols, (w, l)


def draw_caps(out_dir):
    ports, devices = netlist.read_subckt(os.path.join(ROOT, "spice", "hamic_caps.spice"), "hamic_caps")
    plan, sides, nets, ncols, (w, l) = caps_plan(devices, ports)
    nrows = CAP_ROWS
    unit = make_pcells([("hamic_caps_unit", "cmim", {"w": um(w), "l": um(l)})])["hamic_caps_unit"]
    m5 = bbox_of(unit, METAL5)                   # bottom plate, 0.6 um around the MIM
    tm = bbox_of(unit, TOPMETAL1)                # top plate
    px = (m5[2] - m5[0]) + CAP_COL_GAP
    py = (m5[3] - m5[1]) + CAP_ROW_GAP
    top = gdstk.Cell("hamic_caps")

    def site(c, r):                              # origin (MIM corner) of the unit at column c, row r
        return (snap(c * px), snap(r * py))

    def cx(c):
        return site(c, 0)[0] + w / 2

    def m5_lo(r):
        return site(0, r)[1] + m5[1]

    def m5_hi(r):
        return site(0, r)[1] + m5[3]

    ring = [(c, r) for c in range(-1, ncols + 1) for r in range(-1, nrows + 1)
            if c in (-1, ncols) or r in (-1, nrows)]
    for (c, r) in list(plan) + ring:
        top.add(gdstk.Reference(unit, site(c, r)))

    half = CAP_STRAP / 2
    x_side, y_side = sides
    inn, _, out, _ = nets[x_side]
    inp, _, vref, _ = nets[y_side]
    # Metal4 buses in the bottom gap (below row 0) and the top gap (above row nrows-1): the inn bus
    # nearer the array, the inp bus beyond it
    gaps = {"bottom": (m5_lo(0), -1), "top": (m5_hi(nrows - 1), +1)}

    def band(edge, sign, a, b):                  # y-range a..b um from a plate edge into its gap
        return sorted((edge + sign * a, edge + sign * b))

    bus_y = {}
    for g, (edge, sign) in gaps.items():
        bus_y[(g, inn)] = band(edge, sign, 1.5, 4.5)
        bus_y[(g, inp)] = band(edge, sign, 5.5, 8.5)
    left = site(-1, 0)[0] + m5[0]                # outer edges of the dummy ring's bottom plates
    right = site(ncols, 0)[0] + m5[2]
    join_l = (left - 7.0, left - 3.0)            # Metal3 joiners of the inn (left) and inp (right) buses
    join_r = (right + 3.0, right + 7.0)
    edge_l, edge_r = join_l[0] - 1.0, join_r[1] + 1.0
    # bottom plates: link each column's units of one net across the row gaps; tabs to the buses
    for c in range(ncols):
        for r in range(nrows - 1):
            if plan[(c, r)][1] == plan[(c, r + 1)][1]:
                rect(top, METAL5, cx(c) - half, m5_hi(r), cx(c) + half, m5_lo(r + 1))
        for g, r in (("bottom", 0), ("top", nrows - 1)):
            edge, sign = gaps[g]
            net = plan[(c, r)][1]
            y0, y1 = band(edge, sign, 0.0, CAP_TAB)
            rect(top, METAL5, cx(c) - half, y0, cx(c) + half, y1)
            b0, b1 = bus_y[(g, net)]
            cut_array(top, "via4", cx(c) - half, b0, cx(c) + half, b1)
    cols = range(ncols)
    for g in gaps:
        b0, b1 = bus_y[(g, inn)]
        rect(top, METAL4, join_l[0], b0, cx(max(cols)) + half, b1)
        cut_array(top, "via3", join_l[0], b0, join_l[1], b1)
        b0, b1 = bus_y[(g, inp)]
        rect(top, METAL4, cx(min(cols)) - half, b0, join_r[1], b1)
        cut_array(top, "via3", join_r[0], b0, join_r[1], b1)
    jy0 = min(bus_y[("bottom", inn)][0], bus_y[("bottom", inp)][0])
    jy1 = max(bus_y[("top", inn)][1], bus_y[("top", inp)][1])
    rect(top, METAL3, join_l[0], jy0, join_l[1], jy1)
    rect(top, METAL3, join_r[0], jy0, join_r[1], jy1)
    # Cf bottom plates: x side's (out) down into the gap below the centre row, y side's (vref) up
    rc = nrows // 2
    cf_cols = {s: [c for c in cols if plan[(c, rc)][1] == nets[s][2]] for s in sides}
    wires = {}
    for s, edge, sign in ((x_side, m5_lo(rc), -1), (y_side, m5_hi(rc), +1)):
        for c in cf_cols[s]:
            y0, y1 = band(edge, sign, 0.0, CAP_TAB)
            rect(top, METAL5, cx(c) - half, y0, cx(c) + half, y1)
            w0, w1 = band(edge, sign, 3.5, 6.5)
            cut_array(top, "via4", cx(c) - half, w0, cx(c) + half, w1)
        wires[s] = band(edge, sign, 3.5, 6.5)
    w0, w1 = wires[x_side]
    rect(top, METAL4, edge_l, w0, cx(max(cf_cols[x_side])) + half, w1)
    w0, w1 = wires[y_side]
    rect(top, METAL4, cx(min(cf_cols[y_side])) - half, w0, edge_r, w1)
    # top plates: a TopMetal1 strip down each column, x's to a bus above the array, y's to one below
    xbus = sorted((m5_hi(nrows - 1) + CAP_ROW_GAP / 2 - 2.0, m5_hi(nrows - 1) + CAP_ROW_GAP / 2 + 2.0))
    ybus = sorted((m5_lo(0) - CAP_ROW_GAP / 2 - 2.0, m5_lo(0) - CAP_ROW_GAP / 2 + 2.0))
    for c in cols:
        if plan[(c, 0)][0] == x_side:
            rect(top, TOPMETAL1, cx(c) - half, site(c, 0)[1] + tm[1], cx(c) + half, xbus[1])
        else:
            rect(top, TOPMETAL1, cx(c) - half, ybus[0], cx(c) + half, site(c, nrows - 1)[1] + tm[3])
    xcols = [c for c in cols if plan[(c, 0)][0] == x_side]
    ycols = [c for c in cols if plan[(c, 0)][0] == y_side]
    rect(top, TOPMETAL1, edge_l, xbus[0], cx(max(xcols)) + half, xbus[1])
    rect(top, TOPMETAL1, edge_l, ybus[0], cx(max(ycols)) + half, ybus[1])
    # dummy ring: each unit's top plate tied to its bottom plate by a TopVia1 in a tab on its right;
    # the bottom plates chained around the ring on Metal5
    for (c, r) in ring:
        ox, oy = site(c, r)
        t0, t1 = oy + l / 2 - 1.5, oy + l / 2 + 1.5
        rect(top, METAL5, ox + m5[2] - 0.1, t0, ox + m5[2] + 2.5, t1)
        rect(top, TOPMETAL1, ox + tm[2] - 0.1, t0, ox + m5[2] + 2.5, t1)
        cut_array(top, "topvia1", ox + m5[2] + 0.3, t0, ox + m5[2] + 2.5, t1)
    for r in (-1, nrows):
        for c in range(-1, ncols):
            oy = site(0, r)[1]
            rect(top, METAL5, site(c, r)[0] + m5[2], oy + l / 2 - half, site(c + 1, r)[0] + m5[0],
                 oy + l / 2 + half)
    for c in (-1, ncols):
        for r in range(-1, nrows):
            rect(top, METAL5, cx(c) - half, m5_hi(r), cx(c) + half, m5_lo(r + 1))
    # the ring to vref: the vref wire passes under the right ring column's link beside the centre row
    w0, w1 = wires[y_side]
    cut_array(top, "via4", cx(ncols) - half, w0, cx(ncols) + half, w1)
    # ports, on metal in the top cell
    pin(top, TOPMETAL1, x_side, edge_l, xbus[0], edge_l + 4.0, xbus[1])
    pin(top, TOPMETAL1, y_side, edge_l, ybus[0], edge_l + 4.0, ybus[1])
    mid = (jy0 + jy1) / 2
    pin(top, METAL3, inn, join_l[0], mid - 2.0, join_l[1], mid + 2.0)
    pin(top, METAL3, inp, join_r[0], mid - 2.0, join_r[1], mid + 2.0)
    w0, w1 = wires[x_side]
    pin(top, METAL4, out, edge_l, w0, edge_l + 3.0, w1)
    w0, w1 = wires[y_side]
    pin(top, METAL4, vref, edge_r - 3.0, w0, edge_r, w1)
    return write(top, [unit], out_dir)


# ---------------------------------------------------------------------------------------------------
# hamic_tg, hamic_tg_lk: a CMOS transmission gate with its own inverter
# ---------------------------------------------------------------------------------------------------
# Two columns, NMOS below and PMOS (in one n-well) above: the pass pair on the left, its S/D joined on
# Metal1 into the ports a (left) and b (right); the inverter on the right, one poly line for both its
# gates. en reaches the pass NMOS's gate (contact below it) and the inverter's gate (contact jogged to
# the left between the rows) on Metal2; enb runs on Metal2 from the inverter's drains to the pass
# PMOS's gate (contact above it). vss on a Metal1 rail over ptap1 ties at the bottom, vdd on one over
# ntap1 ties (1 um wide: NBL.a) at the top. Spacings below are the kit's rules with a margin.
TG_CUT = 0.16         # Cont size (Cnt.a)
TG_POLY_PAD = 0.30    # poly pad around a contact: 0.07 each side (Cnt.d)
TG_M1_PAD = 0.31      # Metal1 pad over a contact and under a Via1: 0.075 and 0.06 (M1.c1, V1.c1)
TG_M1_SPACE = 0.25    # Metal1 to Metal1 (M1.b 0.18; 0.22 beside a rail, M1.e)
TG_GATE_GAP = 0.40    # a gate contact's centre from its device's Activ (Cnt.e 0.14 and M1 spacing)
TG_JOG = 0.45         # the inverter's gate contact left of its poly line, clear of the drain strap


def tg_roles(devices):
    """The four devices by role, from their nets: pass nmos and pmos (both touch a and b), inverter
    nmos and pmos (the others)."""
    roles = {}
    for d in devices:
        d_, g, s_, b = d["nets"]
        kind = "n" if "nmos" in d["model"] else "p"
        if int(d.get("ng", 1)) != 1 or int(d.get("m", 1)) != 1:
            raise ValueError(f"{d['name']}: the switch is drawn for ng = 1, m = 1")
        role = ("pass_" if {d_, s_} == {"a", "b"} else "inv_") + kind
        if role in roles:
            raise ValueError(f"two devices as {role}: {roles[role]['name']}, {d['name']}")
        roles[role] = d
    if set(roles) != {"pass_n", "pass_p", "inv_n", "inv_p"}:
        raise ValueError(f"a transmission gate with its inverter needs four devices, found {set(roles)}")
    return roles


def draw_tg(name, out_dir):
    ports, devices = netlist.read_subckt(os.path.join(ROOT, "spice", f"{name}.spice"), name)
    if ports != ["a", "b", "en", "vdd", "vss"]:
        raise ValueError(f"{name}: ports {ports}, drawn for a b en vdd vss")
    roles = tg_roles(devices)
    items = [(f"{name}_{r}", "nmos" if r.endswith("_n") else "pmos",
              {"w": um(d["w"]), "l": um(d["l"]), "ng": 1}) for r, d in roles.items()]
    items += [(f"{name}_ntap", "ntap1", {"w": "1u", "l": "0.78u"}),
              (f"{name}_ptap", "ptap1", {"w": "0.78u", "l": "0.78u"})]
    pc = make_pcells(items)
    dev = {r: pc[f"{name}_{r}"] for r in roles}
    geo = {}
    for r, c in dev.items():
        pads = rects_of(c, METAL1)
        if len(pads) < 2:
            raise ValueError(f"{name} {r}: expected two S/D pads on Metal1")
        geo[r] = {"act": bbox_of(c, ACTIV), "poly": bbox_of(c, GATPOLY), "L": pads[0], "R": pads[-1],
                  "well": bbox_of(c, NWELL) if r.endswith("_p") else None,
                  "psd": bbox_of(c, PSD) if r.endswith("_p") else None}
    top = gdstk.Cell(name)
    pos = {}

    def place(r, gx, y_act):        # device r, its gate's centre at x = gx, its Activ bottom at y_act
        g = geo[r]
        ox = snap(gx - (g["poly"][0] + g["poly"][2]) / 2)
        oy = snap(y_act - g["act"][1])
        pos[r] = (ox, oy)
        top.add(gdstk.Reference(dev[r], (ox, oy)))

    def at(r, key):                 # a device's rectangle in cell coordinates
        ox, oy = pos[r]
        x0, y0, x1, y1 = geo[r][key]
        return (x0 + ox, y0 + oy, x1 + ox, y1 + oy)

    def gate_contact(x, y, with_via):
        for layer, size in ((GATPOLY, TG_POLY_PAD), (CONT, TG_CUT), (METAL1, TG_M1_PAD)):
            rect(top, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if with_via:
            via1(x, y)

    def via1(x, y):
        h = TG_M1_PAD / 2
        rect(top, METAL1, x - h, y - h, x + h, y + h)
        rect(top, METAL2, x - h, y - h, x + h, y + h)
        cut_array(top, "via1", x - h, y - h, x + h, y + h)

    def m2(x0, y0, x1, y1):         # a Metal2 wire between two via centres (horizontal or vertical)
        h = TG_M1_PAD / 2
        rect(top, METAL2, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    # the pass pair: its gates at x = gx_pass, Activs from y = 0 (nmos) and y = y_p (pmos)
    gx_pass = 0.0
    place("pass_n", gx_pass, 0.0)
    h_n_pass = at("pass_n", "act")[3]
    # the inverter: its poly line right of the pass pair's b strap, clear of the jogged contact
    pass_right = max(geo["pass_n"]["R"][2] - (geo["pass_n"]["poly"][0] + geo["pass_n"]["poly"][2]) / 2,
                     geo["pass_p"]["R"][2] - (geo["pass_p"]["poly"][0] + geo["pass_p"]["poly"][2]) / 2)
    pass_act = max(geo[r]["act"][2] - (geo[r]["poly"][0] + geo[r]["poly"][2]) / 2
                   for r in ("pass_n", "pass_p"))
    inv_left = max(geo[r]["poly"][2] - geo[r]["act"][0] for r in ("inv_n", "inv_p"))
    gx_inv = snap(max(pass_right + TG_M1_SPACE + TG_M1_PAD / 2 + TG_JOG,
                      pass_act + 0.3 + inv_left))
    place("inv_n", gx_inv, 0.0)
    h_n = max(h_n_pass, at("inv_n", "act")[3])
    m1_n = max(at("pass_n", "L")[3], at("inv_n", "L")[3])
    # the inverter's gate contact between the rows, and the pmos row above it
    y_ci = snap(max(at("inv_n", "act")[3] + 0.14 + TG_CUT / 2,
                    at("inv_n", "L")[3] + TG_M1_SPACE + TG_M1_PAD / 2) + 0.005)
    pad_lo = min(geo["inv_p"]["L"][1] - geo["inv_p"]["act"][1], 0.0)
    y_p = snap(max(h_n + 0.31 + 0.31 + 0.05,                              # NW.d, NW.c
                   y_ci + TG_M1_PAD / 2 + TG_M1_SPACE - pad_lo,
                   y_ci + TG_POLY_PAD / 2 + 0.14))
    place("pass_p", gx_pass, y_p)
    place("inv_p", gx_inv, y_p)
    # pass pair: a (left pads) and b (right pads) straps on Metal1
    for side in ("L", "R"):
        n, p = at("pass_n", side), at("pass_p", side)
        rect(top, METAL1, max(n[0], p[0]), n[1], min(n[2], p[2]), p[3])
        rect(top, METAL1, min(n[0], p[0]), n[3] - 0.01, max(n[2], p[2]), p[1] + 0.01)
    # pass gates: en below the nmos, enb above the pmos, each poly drawn out to its contact
    y_cn = snap(at("pass_n", "act")[1] - TG_GATE_GAP)
    y_cp = snap(max(at("pass_p", "act")[3], at("inv_p", "act")[3]) + TG_GATE_GAP)
    pn, pp = at("pass_n", "poly"), at("pass_p", "poly")
    rect(top, GATPOLY, pn[0], y_cn, pn[2], pn[1] + 0.01)
    rect(top, GATPOLY, pp[0], pp[3] - 0.01, pp[2], y_cp)
    gate_contact(gx_pass, y_cn, True)
    gate_contact(gx_pass, y_cp, True)
    # inverter: one poly line from the nmos gate to the pmos gate, its contact jogged to the left
    qn, qp = at("inv_n", "poly"), at("inv_p", "poly")
    half_l = min(qn[2] - qn[0], qp[2] - qp[0]) / 2
    rect(top, GATPOLY, gx_inv - half_l, qn[3] - 0.01, gx_inv + half_l, qp[1] + 0.01)
    x_ci = snap(gx_inv - TG_JOG)
    rect(top, GATPOLY, x_ci, y_ci - TG_POLY_PAD / 2, gx_inv, y_ci + TG_POLY_PAD / 2)
    gate_contact(x_ci, y_ci, True)
    # inverter drains (right pads): enb strap; sources to the rails
    n, p = at("inv_n", "R"), at("inv_p", "R")
    rect(top, METAL1, min(n[0], p[0]), n[1], max(n[2], p[2]), p[3])
    x_enb = snap((min(n[0], p[0]) + max(n[2], p[2])) / 2)
    via1(x_enb, y_ci)
    # rails: vss over ptap1 ties below, vdd over ntap1 ties above
    tap_n, tap_p = pc[f"{name}_ntap"], pc[f"{name}_ptap"]
    m1_tn, m1_tp = bbox_of(tap_n, METAL1), bbox_of(tap_p, METAL1)
    y_rail_s = snap(y_cn - TG_M1_PAD / 2 - TG_M1_SPACE - m1_tp[3])     # ptap origin
    y_rail_d = snap(y_cp + TG_M1_PAD / 2 + TG_M1_SPACE - m1_tn[1])     # ntap origin
    x_lo = snap(min(at(r, "act")[0] for r in geo) - 0.45)
    x_hi = snap(max(at(r, "act")[2] for r in geo) + 0.45)
    for gx in (gx_pass, gx_inv):
        top.add(gdstk.Reference(tap_p, (snap(gx - (m1_tp[0] + m1_tp[2]) / 2), y_rail_s)))
        top.add(gdstk.Reference(tap_n, (snap(gx - 0.5), y_rail_d)))
    vss = rect(top, METAL1, x_lo, y_rail_s + m1_tp[1], x_hi, y_rail_s + m1_tp[3])
    vdd = rect(top, METAL1, x_lo, y_rail_d + m1_tn[1], x_hi, y_rail_d + m1_tn[3])
    s_n, s_p = at("inv_n", "L"), at("inv_p", "L")
    rect(top, METAL1, s_n[0], vss[3] - 0.01, s_n[2], s_n[3])
    rect(top, METAL1, s_p[0], s_p[1], s_p[2], vdd[1] + 0.01)
    # en and enb on Metal2
    m2(gx_pass, y_cn, x_ci, y_cn)
    m2(x_ci, y_cn, x_ci, y_ci)
    m2(x_enb, y_ci, x_enb, y_cp)
    m2(gx_pass, y_cp, x_enb, y_cp)
    # the two pmos' pSD joined into one region (pSD.b: no gap under 0.31 um)
    sp_a, sp_b = at("pass_p", "psd"), at("inv_p", "psd")
    rect(top, PSD, sp_a[2] - 0.01, max(sp_a[1], sp_b[1]), sp_b[0] + 0.01, min(sp_a[3], sp_b[3]))
    # one n-well over both pmos and the ntap ties
    wells = [at(r, "well") for r in ("pass_p", "inv_p")]
    rect(top, NWELL, min(x_lo - 0.3, min(w[0] for w in wells)), y_p - 0.31 - 0.05,
         max(x_hi + 0.3, max(w[2] for w in wells)), y_rail_d + bbox_of(tap_n, ACTIV)[3] + 0.3)
    # ports
    ya = snap((h_n + y_p) / 2)
    for port, side in (("a", "L"), ("b", "R")):
        n, p = at("pass_n", side), at("pass_p", side)
        x0, x1 = max(n[0], p[0]), min(n[2], p[2])
        pin(top, METAL1, port, x0, ya - 0.1, x1, ya + 0.1)
    h = TG_M1_PAD / 2
    xm = snap((gx_pass + x_ci) / 2)
    pin(top, METAL2, "en", xm - h, y_cn - h, xm + h, y_cn + h)
    pin(top, METAL1, "vss", x_lo, vss[1], x_lo + 0.6, vss[3])
    pin(top, METAL1, "vdd", x_lo, vdd[1], x_lo + 0.6, vdd[3])
    del m1_n
    return write(top, list(pc.values()), out_dir)


def draw_ota(out_dir):
    path, _ = ota.draw_ota(ROOT, out_dir, make_pcells, write)
    return path


CELLS = {"hamic_caps": draw_caps,
         "hamic_tg_lk": lambda out: draw_tg("hamic_tg_lk", out),
         "hamic_tg": lambda out: draw_tg("hamic_tg", out),
         "hamic_ota": draw_ota,
         "hamic_pr": lambda out: __import__("pr").draw(out, make_pcells, write)}


def switch_cells():
    """The input switches (hamic_tgs, hamic_tgt, hamic_tgt_lk, hamic_tgk): layout/switches.py."""
    import switches
    return switches.CELLS


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds"))
    cells = {**CELLS, **switch_cells()}
    ap.add_argument("cells", nargs="*", default=list(cells))
    args = ap.parse_args()
    for name in args.cells:
        if name not in cells:
            sys.exit(f"hamic_layout: no drawing for {name} (drawn: {', '.join(cells)})")
        print(f"hamic_layout: wrote {cells[name](args.out)}")


if __name__ == "__main__":
    main()
