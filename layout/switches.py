"""HAMIC input switches drawn on the kit's PCells: hamic_tgs, hamic_tgt, hamic_tgt_lk and hamic_tgk.

Called by layout/hamic_layout.py (make gds), which writes OUT/CELL.gds. hamic_tgs is a transmission
gate with its inverter, drawn by hamic_layout.draw_tg. The others are drawn here by draw_column:
    hamic_tgt, hamic_tgt_lk  a T-switch: NMOS a - m and m - b on en, a tie NMOS m - tie on enb
    hamic_tgk                a transmission gate and a keeper NMOS a - b on enb
Every size is read from the cell's netlist in spice/ (layout/netlist.py).

Floor plan, the transmission gate's (hamic_layout.draw_tg) widened to a column of switch devices:
- the switch devices stand in one column, their gates on one vertical line at x = 0, one above the
  other: first those gated by en (one poly line, its contact below the column), then those gated by
  enb (one poly line, its contact above the column), NMOS before PMOS; the PMOS, at most one, is at the
  top, in the n-well row of the inverter's PMOS;
- each device has its S/D pads on the left (L) and right (R): the net that every device of the column
  touches goes right (m in the T-switch, b in a gate), so all right pads are one Metal1 strap; left
  pads of one net in neighbouring rows are strapped too (a in a gate), other left pads are ports;
- the inverter stands in a column on the right, as in draw_tg: en on Metal2 from below the switch
  column to its jogged gate contact, enb on Metal2 from its drains to the top of the switch column;
  vss on a Metal1 rail over ptap1 ties at the bottom, vdd over ntap1 ties at the top.
"""
import os

import gdstk

import kit
import tg
import netlist
from geom import ACTIV, CONT, GATPOLY, METAL1, METAL2, NWELL, PSD, cut_array, pin, rect, snap

ROW_GAP = 0.35        # Activ to Activ of two rows on one poly line (Act.b 0.21); pads 0.35 apart (M1.b)
POLY_SPACE = 0.25     # the en and enb poly lines' ends apart (Gat.b 0.18)
STUB = 0.35          # Metal1 left of a lone left pad: 0.16 x 0.26 um pads need 0.09 um2 (M1.d)
WELL_GAP = 0.67       # an NMOS's Activ to the PMOS row's: 0.31 well enclosure, 0.31 space (NW.c, NW.d)


def column_plan(ports, devices):
    """The switch column and the inverter, from the netlist: (column, inverter). column is a list,
    bottom to top, of dicts: dev, kind ('n' or 'p'), left, right (S/D nets), gate; inverter is
    {'inv_n': dev, 'inv_p': dev}. Raises ValueError for a cell that this floor plan cannot draw."""
    inv, col = {}, []
    for d in devices:
        if int(d.get("ng", 1)) != 1 or int(d.get("m", 1)) != 1:
            raise ValueError(f"{d['name']}: the switch is drawn for ng = 1, m = 1")
        dr, g, s, _ = d["nets"]
        kind = "n" if "nmos" in d["model"] else "p"
        if g == "en" and "enb" in (dr, s) and {dr, s} & {"vdd", "vss"}:
            role = "inv_" + kind
            if role in inv:
                raise ValueError(f"two devices as {role}: {inv[role]['name']}, {d['name']}")
            inv[role] = d
        else:
            if g not in ("en", "enb"):
                raise ValueError(f"{d['name']}: a switch device gated by {g}, not en or enb")
            col.append({"dev": d, "kind": kind, "sd": (dr, s), "gate": g})
    if set(inv) != {"inv_n", "inv_p"}:
        raise ValueError(f"no inverter en -> enb (found {sorted(inv)})")
    if not any(c["gate"] == "en" for c in col) or not any(c["gate"] == "enb" for c in col):
        raise ValueError("the column needs devices on en and on enb")
    # the right side: the net that every device touches (the later port if two do, as b in a gate)
    common = set(col[0]["sd"])
    for c in col[1:]:
        common &= set(c["sd"])
    if not common:
        raise ValueError("no net common to every switch device: the right strap has no net")
    right = max(common, key=lambda n: ports.index(n) if n in ports else len(ports))
    order = {n: i for i, n in enumerate(ports)}
    for c in col:
        c["right"] = right
        c["left"] = c["sd"][1] if c["sd"][0] == right else c["sd"][0]
    # bottom to top: en before enb, NMOS before PMOS, then by the left net's place among the ports
    col.sort(key=lambda c: (c["gate"] == "enb", c["kind"] == "p", order.get(c["left"], len(ports))))
    pmos = [i for i, c in enumerate(col) if c["kind"] == "p"]
    if len(pmos) > 1 or (pmos and pmos[0] != len(col) - 1):
        raise ValueError("at most one PMOS in the column, at its top")
    if any(c["kind"] == "p" and c["gate"] == "en" for c in col):
        raise ValueError("a PMOS on en would sit below the column's NMOS on enb")
    # a left net in two rows must be in neighbouring rows (one strap) or be a port in each
    rows = {}
    for i, c in enumerate(col):
        rows.setdefault(c["left"], []).append(i)
    for net, idx in rows.items():
        if idx != list(range(idx[0], idx[-1] + 1)):
            raise ValueError(f"left net {net} in rows {idx}: not one strap")
        if net not in ports and len(idx) == 1 and net != right:
            raise ValueError(f"left net {net} of one device leads nowhere")
    return col, inv


def draw_column(name, out_dir):
    ports, devices = netlist.read_subckt(os.path.join(kit.ROOT, "spice", f"{name}.spice"), name)
    if ports[:3] != ["a", "b", "en"] or ports[-2:] != ["vdd", "vss"]:
        raise ValueError(f"{name}: ports {ports}, drawn for a b en [tie] vdd vss")
    col, inv = column_plan(ports, devices)
    keys = [f"c{i}" for i in range(len(col))] + ["inv_n", "inv_p"]
    devs = {f"c{i}": c["dev"] for i, c in enumerate(col)}
    devs.update(inv)
    kinds = {k: ("n" if "nmos" in d["model"] else "p") for k, d in devs.items()}
    items = [(f"{name}_{k}", "nmos" if kinds[k] == "n" else "pmos",
              {"w": kit.um(devs[k]["w"]), "l": kit.um(devs[k]["l"]), "ng": 1}) for k in keys]
    items += [(f"{name}_ntap", "ntap1", {"w": "1u", "l": "0.78u"}),
              (f"{name}_ptap", "ptap1", {"w": "0.78u", "l": "0.78u"})]
    pc = kit.make_pcells(items)
    dev = {k: pc[f"{name}_{k}"] for k in keys}
    geo = {}
    for k, c in dev.items():
        pads = kit.rects_of(c, METAL1)
        if len(pads) < 2:
            raise ValueError(f"{name} {k}: expected two S/D pads on Metal1")
        geo[k] = {"act": kit.bbox_of(c, ACTIV), "poly": kit.bbox_of(c, GATPOLY), "L": pads[0],
                  "R": pads[-1], "well": kit.bbox_of(c, NWELL) if kinds[k] == "p" else None,
                  "psd": kit.bbox_of(c, PSD) if kinds[k] == "p" else None}
    top = gdstk.Cell(name)
    pos = {}

    def gx_of(k):                   # gate centre in the device's own coordinates
        return (geo[k]["poly"][0] + geo[k]["poly"][2]) / 2

    def place(k, gx, y_act):        # device k, its gate's centre at x = gx, its Activ bottom at y_act
        ox = snap(gx - gx_of(k))
        oy = snap(y_act - geo[k]["act"][1])
        pos[k] = (ox, oy)
        top.add(gdstk.Reference(dev[k], (ox, oy)))

    def at(k, key):                 # a device's rectangle in cell coordinates
        ox, oy = pos[k]
        x0, y0, x1, y1 = geo[k][key]
        return (x0 + ox, y0 + oy, x1 + ox, y1 + oy)

    def gate_contact(x, y):
        for layer, size in ((GATPOLY, tg.TG_POLY_PAD), (CONT, tg.TG_CUT), (METAL1, tg.TG_M1_PAD)):
            rect(top, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        via1(x, y)

    def via1(x, y):
        h = tg.TG_M1_PAD / 2
        rect(top, METAL1, x - h, y - h, x + h, y + h)
        rect(top, METAL2, x - h, y - h, x + h, y + h)
        cut_array(top, "via1", x - h, y - h, x + h, y + h)

    def m2(x0, y0, x1, y1):         # a Metal2 wire between two via centres (horizontal or vertical)
        h = tg.TG_M1_PAD / 2
        rect(top, METAL2, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    def height(k):
        return geo[k]["act"][3] - geo[k]["act"][1]

    def endcap(k, side):            # poly beyond the Activ, below (0) or above (1)
        a, p = geo[k]["act"], geo[k]["poly"]
        return a[1] - p[1] if side == 0 else p[3] - a[3]

    # the switch column, bottom up; the PMOS (if any) waits for the PMOS row
    y = 0.0
    ck = [f"c{i}" for i in range(len(col))]
    nmos_top = 0.0
    for i, k in enumerate(ck):
        if kinds[k] == "p":
            break
        if i:
            prev = ck[i - 1]
            gap = ROW_GAP
            if col[i]["gate"] != col[i - 1]["gate"]:
                gap = max(gap, endcap(prev, 1) + POLY_SPACE + endcap(k, 0))
            y = snap(nmos_top + gap)
        place(k, 0.0, y)
        nmos_top = at(k, "act")[3]
    # the inverter's column: right of the switch column's pads and Activ, clear of its jogged contact
    col_right = max(geo[k]["R"][2] - gx_of(k) for k in ck)
    col_act = max(geo[k]["act"][2] - gx_of(k) for k in ck)
    inv_left = max(geo[k]["poly"][2] - geo[k]["act"][0] for k in ("inv_n", "inv_p"))
    gx_inv = snap(max(col_right + tg.TG_M1_SPACE + tg.TG_M1_PAD / 2 + tg.TG_JOG,
                      col_act + 0.3 + inv_left))
    place("inv_n", gx_inv, 0.0)
    y_ci = snap(max(at("inv_n", "act")[3] + 0.14 + tg.TG_CUT / 2,
                    at("inv_n", "L")[3] + tg.TG_M1_SPACE + tg.TG_M1_PAD / 2) + 0.005)
    pad_lo = min(geo["inv_p"]["L"][1] - geo["inv_p"]["act"][1], 0.0)
    n_top = max(nmos_top, at("inv_n", "act")[3])
    y_p = snap(max(n_top + WELL_GAP + 0.05,
                   y_ci + tg.TG_M1_PAD / 2 + tg.TG_M1_SPACE - pad_lo,
                   y_ci + tg.TG_POLY_PAD / 2 + 0.14))
    place("inv_p", gx_inv, y_p)
    pk = [k for k in ck if kinds[k] == "p"]
    for k in pk:
        place(k, 0.0, y_p)
    # poly: one line through each gate group, its contact beyond the column's end
    en_rows = [k for k, c in zip(ck, col) if c["gate"] == "en"]
    enb_rows = [k for k, c in zip(ck, col) if c["gate"] == "enb"]
    for group in (en_rows, enb_rows):
        for lo, hi in zip(group, group[1:]):
            a, b = at(lo, "poly"), at(hi, "poly")
            rect(top, GATPOLY, max(a[0], b[0]), a[3] - 0.01, min(a[2], b[2]), b[1] + 0.01)
    y_cn = snap(at(en_rows[0], "act")[1] - tg.TG_GATE_GAP)
    y_ct = snap(max([at(enb_rows[-1], "act")[3]] + [at("inv_p", "act")[3] for _ in pk])
                + tg.TG_GATE_GAP)
    pn, pt = at(en_rows[0], "poly"), at(enb_rows[-1], "poly")
    rect(top, GATPOLY, pn[0], y_cn, pn[2], pn[1] + 0.01)
    rect(top, GATPOLY, pt[0], pt[3] - 0.01, pt[2], y_ct)
    gate_contact(0.0, y_cn)
    gate_contact(0.0, y_ct)
    if y_ct - y_ci < tg.TG_M1_PAD + tg.TG_M1_SPACE:
        raise ValueError(f"{name}: the enb contact ({y_ct}) is not above the en jog ({y_ci})")
    # S/D straps: all right pads (one net), left pads of one net in neighbouring rows
    for side in ("L", "R"):
        for i in range(len(ck) - 1):
            lo, hi = ck[i], ck[i + 1]
            net = "right" if side == "R" else "left"
            if col[i][net] != col[i + 1][net]:
                continue
            a, b = at(lo, side), at(hi, side)
            rect(top, METAL1, max(a[0], b[0]), a[1], min(a[2], b[2]), b[3])
            rect(top, METAL1, min(a[0], b[0]), a[3] - 0.01, max(a[2], b[2]), b[1] + 0.01)
    # a left pad strapped to no neighbour gets a stub to the left: Metal1 area (M1.d 0.09 um2) and room
    # for the port's pin
    stubs = {}
    for i, k in enumerate(ck):
        joined = [j for j in (i - 1, i + 1) if 0 <= j < len(ck) and col[j]["left"] == col[i]["left"]]
        if not joined:
            x0, y0, x1, y1 = at(k, "L")
            stubs[k] = rect(top, METAL1, x0 - STUB, y0, x1, y1)
    # inverter: one poly line from the nmos gate to the pmos gate, its contact jogged to the left
    qn, qp = at("inv_n", "poly"), at("inv_p", "poly")
    half_l = min(qn[2] - qn[0], qp[2] - qp[0]) / 2
    rect(top, GATPOLY, gx_inv - half_l, qn[3] - 0.01, gx_inv + half_l, qp[1] + 0.01)
    x_ci = snap(gx_inv - tg.TG_JOG)
    rect(top, GATPOLY, x_ci, y_ci - tg.TG_POLY_PAD / 2, gx_inv, y_ci + tg.TG_POLY_PAD / 2)
    gate_contact(x_ci, y_ci)
    n, p = at("inv_n", "R"), at("inv_p", "R")
    rect(top, METAL1, min(n[0], p[0]), n[1], max(n[2], p[2]), p[3])
    x_enb = snap((min(n[0], p[0]) + max(n[2], p[2])) / 2)
    via1(x_enb, y_ci)
    # rails: vss over ptap1 ties below, vdd over ntap1 ties above
    tap_n, tap_p = pc[f"{name}_ntap"], pc[f"{name}_ptap"]
    m1_tn, m1_tp = kit.bbox_of(tap_n, METAL1), kit.bbox_of(tap_p, METAL1)
    y_top = max(y_ct, at("inv_p", "act")[3] + tg.TG_GATE_GAP)
    y_rail_s = snap(y_cn - tg.TG_M1_PAD / 2 - tg.TG_M1_SPACE - m1_tp[3])     # ptap origin
    y_rail_d = snap(y_top + tg.TG_M1_PAD / 2 + tg.TG_M1_SPACE - m1_tn[1])    # ntap origin
    x_lo = snap(min(at(k, "act")[0] for k in keys) - 0.45)
    x_hi = snap(max(at(k, "act")[2] for k in keys) + 0.45)
    for gx in (0.0, gx_inv):
        top.add(gdstk.Reference(tap_p, (snap(gx - (m1_tp[0] + m1_tp[2]) / 2), y_rail_s)))
        top.add(gdstk.Reference(tap_n, (snap(gx - 0.5), y_rail_d)))
    vss = rect(top, METAL1, x_lo, y_rail_s + m1_tp[1], x_hi, y_rail_s + m1_tp[3])
    vdd = rect(top, METAL1, x_lo, y_rail_d + m1_tn[1], x_hi, y_rail_d + m1_tn[3])
    s_n, s_p = at("inv_n", "L"), at("inv_p", "L")
    rect(top, METAL1, s_n[0], vss[3] - 0.01, s_n[2], s_n[3])
    rect(top, METAL1, s_p[0], s_p[1], s_p[2], vdd[1] + 0.01)
    # en and enb on Metal2
    m2(0.0, y_cn, x_ci, y_cn)
    m2(x_ci, y_cn, x_ci, y_ci)
    m2(x_enb, y_ci, x_enb, y_ct)
    m2(0.0, y_ct, x_enb, y_ct)
    # pSD: a column PMOS's and the inverter's PMOS's joined into one region (pSD.b)
    pmos = pk + ["inv_p"]
    if pk:
        sp_a, sp_b = at(pk[0], "psd"), at("inv_p", "psd")
        rect(top, PSD, sp_a[2] - 0.01, max(sp_a[1], sp_b[1]), sp_b[0] + 0.01, min(sp_a[3], sp_b[3]))
    # one n-well over the PMOS row and the ntap ties
    wells = [at(k, "well") for k in pmos]
    rect(top, NWELL, min(x_lo - 0.3, min(w[0] for w in wells)), y_p - 0.31 - 0.05,
         max(x_hi + 0.3, max(w[2] for w in wells)), y_rail_d + kit.bbox_of(tap_n, ACTIV)[3] + 0.3)
    # ports: a, b and tie on the pad of the lowest row that has them
    done = set()
    for k, c in zip(ck, col):
        for side, net in (("L", c["left"]), ("R", c["right"])):
            if net in ports and net not in done:
                x0, y0, x1, y1 = stubs[k] if side == "L" and k in stubs else at(k, side)
                pin(top, METAL1, net, x0, y0, x1, y1)
                done.add(net)
    missing = [p for p in ports if p not in done | {"en", "vdd", "vss"}]
    if missing:
        raise ValueError(f"{name}: ports {missing} are on no switch device's pad")
    h = tg.TG_M1_PAD / 2
    xm = snap(x_ci / 2)
    pin(top, METAL2, "en", xm - h, y_cn - h, xm + h, y_cn + h)
    pin(top, METAL1, "vss", x_lo, vss[1], x_lo + 0.6, vss[3])
    pin(top, METAL1, "vdd", x_lo, vdd[1], x_lo + 0.6, vdd[3])
    return kit.write(top, list(pc.values()), out_dir)


CELLS = {"hamic_tgs": lambda out: tg.draw_tg("hamic_tgs", out),
         "hamic_tgt": lambda out: draw_column("hamic_tgt", out),
         "hamic_tgt_lk": lambda out: draw_column("hamic_tgt_lk", out),
         "hamic_tgk": lambda out: draw_column("hamic_tgk", out)}
