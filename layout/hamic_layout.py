"""HAMIC drawn cells: one gdstk script places and wires the kit's devices for each drawn leaf.

    python3 layout/hamic_layout.py [--out build/gds] [CELL ...]      (make gds)

writes OUT/CELL.gds for hamic_caps, hamic_tg_lk, hamic_tg, hamic_ota (layout/ota.py) and the switches
hamic_tgs, hamic_tgt, hamic_tgt_lk, hamic_tgk (layout/switches.py). Every device size is read from the cell's netlist in spice/ (layout/netlist.py), so a size changed there is redrawn
here and LVS compares the two. The devices are the kit's PCells (cap_cmim, sg13_lv nmos and pmos, ntap1, ptap1),
made by layout/pcell.py under the kit's KLayout Python ($PYTHON_EXE); this script places them and
draws every wire, cut and port by hand-placed rectangles (no router).
"""
import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402
import ota  # noqa: E402
import switches  # noqa: E402
from kit import ROOT, bbox_of, make_pcells, um, write  # noqa: E402
from tg import draw_tg  # noqa: E402
from geom import METAL3, METAL4, METAL5, TOPMETAL1, cut_array, pin, rect, snap  # noqa: E402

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


def draw_ota(out_dir):
    path, _ = ota.draw_ota(ROOT, out_dir, make_pcells, write)
    return path


CELLS = {"hamic_caps": draw_caps,
         "hamic_tg_lk": lambda out: draw_tg("hamic_tg_lk", out),
         "hamic_tg": lambda out: draw_tg("hamic_tg", out),
         "hamic_ota": draw_ota,
         "hamic_pr": lambda out: __import__("pr").draw(out, make_pcells, write)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds"))
    cells = {**CELLS, **switches.CELLS}
    ap.add_argument("cells", nargs="*", default=list(cells))
    args = ap.parse_args()
    for name in args.cells:
        if name not in cells:
            sys.exit(f"hamic_layout: no drawing for {name} (drawn: {', '.join(cells)})")
        print(f"hamic_layout: wrote {cells[name](args.out)}")


if __name__ == "__main__":
    main()
