"""hamic_tg and hamic_tg_lk (and hamic_tgs, drawn as they are): a CMOS transmission gate with its own
inverter, on the kit's PCells. Imported by layout/hamic_layout.py and layout/switches.py."""
import os

import gdstk

import netlist
from geom import ACTIV, CONT, GATPOLY, METAL1, METAL2, NWELL, PSD, cut_array, pin, rect, snap
from kit import ROOT, bbox_of, make_pcells, rects_of, um, write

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
