"""hamic_ota drawn: the folded-cascode OTA of spice/hamic_ota.spice, placed and wired by hand.

Imported by layout/hamic_layout.py (`make gds`). Every size comes from the netlist; each device is the
kit's PCell (sg13_lv nmos or pmos, cap_cmim, ntap1, ptap1), made once a size by the kit's KLayout Python.

Floor plan, bottom to top (x to the right):
  vss rail (ptap1 ties)
  folding sinks: six rows of one device each, the two sides' stacks interleaved 1C 2C 2B 1B 1A 2A
  (three devices a side cannot share a centroid in six rows: the sides' centroids lie a third of a
  row pitch apart, 1.6 um)
  vss rail (ptap1 ties); channel with the vbnc strap
  NMOS cascodes: XMC2 under the out load cascode (left), XMC1 under the d1 load cascode (right)
  channel with the inn and inp straps
  input pair in its own n-well on t: two rows, dummy A B B A dummy / dummy B A A B dummy (a common
  centroid in both directions; each column holds one device of each side), a t tie rail (ntap1)
  below and above the rows; each end dummy is two fingers of the pair's, all its terminals on t
  channel with the d1 and vbpc straps
  vdd row in the vdd n-well: P4, tail, load mirror P1B P2B P2A P1A (its halves interdigitated), P3
  channel with the q1, q2, p1, p2 straps; vdd rail (ntap1 ties)
  Cc (common-mode feedforward, t to f1): two cap_cmim units of hamic_caps' size side by side above
  the vdd n-well, with a Metal5 bar (t, the bottom plates) and a TopMetal1 bar (f1, the top plates)
  under them; t rises on Metal5 from a Via4 on the pair's first t trunk, f1 on TopMetal1 from a Via4
  and a TopVia1 on the drain trunk of the upper pair row's first device (the rest of the cell uses
  Metal1 to Metal4)

Every multi-finger device is wired the same way (its own 'terminals'):
- its gates joined by a poly bar under the Activ, contacted at each finger, with a Metal1 bus over it;
- its even S/D strips (the outer ones) drawn up to a Metal1 band above the device;
- its odd strips, by a Via1 at their top end, up on Metal2 stubs to a Metal2 band above that.
Nets between devices run on Metal4 trunks (vertical), each landing by a via stack on the terminals
of its own net only, and on Metal3 straps (horizontal) in the channels between rows. Where a trunk
lands on a Metal1 band, it sits on an even strip (or off the Activ), clear of the Metal2 stubs.
A dummy has every terminal on t (gate bus joined to the Metal1 band, all strips on that band): a
shorted device, which both LVS flows drop.
"""
import os

import gdstk

import netlist
from geom import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1,
                  VIA4, cut_array, pin, rect, snap)

# vertical offsets from a device's Activ bottom (0) and top (h), um
BAR = (-0.55, -0.17)      # poly bar joining the gates (Gat.d: 0.17 from the Activ)
GBUS = (-0.55, -0.21)     # Metal1 gate bus over the bar (0.21 from the S/D strips' ends, M1.b)
CNT_Y = -0.38             # gate contacts' centre (0.22 from the Activ, Cnt.e; 0.09 in the bar, Cnt.d)
S_BAND = (0.25, 0.75)     # Metal1 band of the even strips, above h
D_BAND = (1.05, 1.55)     # Metal2 band of the odd strips, above h
FOOT = (-0.60, 1.55)      # what a device row occupies beyond 0 and h (the gate landing's pads)
CUT = 0.16                # Cont
V = 0.19                  # Via1..Via3
PAD = 0.40                # Metal pads of a via stack (0.105 around a via; area 0.16 um2 > M2.d)
STUB = 0.31               # Metal1 pad and Metal2 stub on an odd strip (0.06 around Via1)
TRUNK = 0.50              # Metal4 trunk width
STRAP = 0.50              # Metal3 strap width
ROW_GAP = 1.20            # between device rows (Metal2 pads of one row to the Metal2 band below)
TRACK = 1.20              # pitch of the straps in a channel
TAP_PITCH = 4.0           # ntap1 / ptap1 ties along a rail (a rail each side of a well's rows and of
                          # the sinks: every Activ within 20 um of a tie, LU.a and LU.b)
PAIR_GAP = 1.22           # Activ to Activ between the pair's devices in a row
DUMMY_FINGERS = 2         # fingers of each end dummy of the pair's rows (design log: 64 shorted
                          # fingers in four full-size dummies made the channel's DC fall back)
WELL_GAP = 4.0            # n-well of the pair (t) to the vdd n-well (NW.b1 1.8, NBL.d 2.2)
SPACE = {METAL2: 0.21, METAL3: 0.21, METAL4: 0.21}     # M2.b, M3.b, M4.b
EXT = 2.0                 # a single-finger device's bands reach this far beyond its strips
CC_WIRE = 2.0             # Metal5 (t) and TopMetal1 (f1) wires to Cc (TopMetal1 at least 1.64, TM1.a)
CC_PAD = 1.8              # Metal5 pad of f1's TopVia1 (0.42 cut enclosed 0.10 and 0.42, TV1.c, TV1.d)
CC_GAP = 3.0              # between Cc's two units' bottom plates


class Route:
    """The cell's Metal2 to Metal4 shapes by net, checked as they are drawn: two nets' shapes closer
    than the metal's spacing stop the script (a short or a DRC error found before any deck runs)."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = {METAL2: [], METAL3: [], METAL4: []}

    def add(self, layer, net, x0, y0, x1, y1):
        r = rect(self.cell, layer, x0, y0, x1, y1)
        s = SPACE[layer] - 1e-6
        for other, q in self.shapes[layer]:
            if other != net and q[0] - s < r[2] and r[0] - s < q[2] and q[1] - s < r[3] \
                    and r[1] - s < q[3]:
                raise ValueError(f"hamic_ota: {net} and {other} too close on {layer}: {r} {q}")
        self.shapes[layer].append((net, r))
        return r


def cut(cell, layer, x, y, size=V):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Dev:
    """One PCell placed with its Activ's lower left corner at (x, y) and wired as the module says.
    nets: {'g': gate net, 'm1': net of the even strips, 'm2': net of the odd strips}."""

    def __init__(self, name, pcell, x, y, nets, dummy=False):
        self.name, self.pcell, self.nets, self.dummy = name, pcell, nets, dummy
        acts = [p.bounding_box() for p in pcell.polygons if (p.layer, p.datatype) == ACTIV]
        (ax0, ay0), (ax1, ay1) = max(acts, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.w, self.h = ax1 - ax0, ay1 - ay0
        self.x, self.y = snap(x), snap(y)
        self.origin = (snap(x - ax0), snap(y - ay0))
        ox, oy = self.origin
        strips = {(round(b[0][0], 4), round(b[1][0], 4)) for b in
                  (p.bounding_box() for p in pcell.polygons if (p.layer, p.datatype) == METAL1)
                  if abs((b[1][1] - b[0][1]) - self.h) < 1e-3}
        self.strips = [(a + ox, b + ox) for a, b in sorted(strips)]
        gates = {(round(b[0][0], 4), round(b[1][0], 4)) for b in
                 (p.bounding_box() for p in pcell.polygons if (p.layer, p.datatype) == GATPOLY)}
        self.gates = [(a + ox, b + ox) for a, b in sorted(gates)]
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError(f"{name}: {len(self.strips)} S/D strips for {len(self.gates)} gates")
        self.even = [(a + b) / 2 for a, b in self.strips[0::2]]
        self.odd = [(a + b) / 2 for a, b in self.strips[1::2]]
        self.top = self.y + self.h

    def draw(self, cell, route):
        cell.add(gdstk.Reference(self.pcell, self.origin))
        y, h, top = self.y, self.h, self.top
        g0, g1 = self.gates[0][0], self.gates[-1][1]
        rect(cell, GATPOLY, g0, y + BAR[0], g1, y + BAR[1])
        for a, b in self.gates:
            cut(cell, CONT, (a + b) / 2, y + CNT_Y, CUT)
        single = len(self.gates) == 1
        left = self.strips[0][0] - (EXT if single else 0.0)
        gx0 = left - 0.6 if self.dummy else g0
        gbus = rect(cell, METAL1, gx0, y + GBUS[0], g1, y + GBUS[1])
        # even strips up to the Metal1 band
        s0 = self.strips[0][0] - (0.6 if self.dummy else 0.3) - (EXT - 0.3 if single else 0.0)
        s1 = (self.strips[-1][1] if self.dummy else self.strips[0::2][-1][1]) + 0.3
        sband = rect(cell, METAL1, s0, top + S_BAND[0], s1, top + S_BAND[1])
        for i, (a, b) in enumerate(self.strips):
            if i % 2 == 0 or self.dummy:
                rect(cell, METAL1, a, top - 0.01, b, top + S_BAND[0] + 0.01)
        term = {"g": (METAL1, gbus), "m1": (METAL1, sband)}
        if self.dummy:      # gate bus to the band beside the first strip: every terminal on t
            rect(cell, METAL1, gx0, y + GBUS[0], gx0 + 0.3, top + S_BAND[1])
        else:               # odd strips: Via1 at their top end, Metal2 stubs up to the Metal2 band
            for xc in self.odd:
                rect(cell, METAL1, xc - STUB / 2, top - STUB, xc + STUB / 2, top)
                cut(cell, (19, 0), xc, top - STUB / 2)
                route.add(METAL2, self.nets["m2"], xc - STUB / 2, top - STUB, xc + STUB / 2,
                          top + D_BAND[1])
            d0 = self.odd[0] - STUB / 2
            d1 = self.odd[-1] + STUB / 2 + (EXT if single else 0.0)
            term["m2"] = (METAL2, route.add(METAL2, self.nets["m2"], d0, top + D_BAND[0], d1,
                                            top + D_BAND[1]))
        self.term = term

    def span(self):
        """(x0, y0, x1, y1) of what the device row occupies."""
        return (self.x, self.y + FOOT[0], self.x + self.w, self.top + FOOT[1])


def stack(cell, route, net, x, y, lo, hi):
    """Vias from metal `lo` to metal `hi` (1..4) at (x, y), with a pad on each metal in between.
    The lowest metal is the terminal's own band (no pad drawn there); the highest is the trunk's or
    strap's."""
    vias = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
    metals = {2: METAL2, 3: METAL3}
    for m in range(lo, hi):
        cut(cell, vias[m], x, y)
        if m + 1 < hi:
            route.add(metals[m + 1], net, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


LEVEL = {METAL1: 1, METAL2: 2, METAL3: 3, METAL4: 4}


def land(cell, route, net, x, term, top_metal=4):
    """A via stack from a terminal band (layer, rect) up to Metal4 at x, in the band's middle."""
    layer, (x0, y0, x1, y1) = term
    if not x0 + PAD / 2 <= x <= x1 - PAD / 2:
        raise ValueError(f"hamic_ota: {net} lands at x = {x:.3f}, off its band {x0:.3f}..{x1:.3f}")
    yc = (y0 + y1) / 2
    stack(cell, route, net, x, yc, LEVEL[layer], top_metal)
    return yc


def trunk(cell, route, net, x, ys):
    """A Metal4 trunk at x through the landing heights ys."""
    return route.add(METAL4, net, x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)


def strap(cell, route, net, y, xs, to_x=None):
    """A Metal3 strap at height y joining the trunks at xs (and out to to_x for a port), with a Via3
    at each trunk."""
    ends = list(xs) + ([to_x] if to_x is not None else [])
    r = route.add(METAL3, net, min(ends) - 0.3, y - STRAP / 2, max(ends) + 0.3, y + STRAP / 2)
    for x in xs:
        cut(cell, (49, 0), x, y)
    return r


def connect(cell, route, net, x, terms, straps=()):
    """One trunk at x landing on each terminal (layer, rect) and crossing each strap height."""
    ys = [land(cell, route, net, x, t) for t in terms]
    for y in straps:
        ys.append(y)
    trunk(cell, route, net, x, ys)
    return x


# ---------------------------------------------------------------------------------------------------
# the plan: which device goes where, from the netlist's nets
# ---------------------------------------------------------------------------------------------------
def ota_plan(devices):
    """Roles of the netlist's devices, by their nets, and their places:
    pair rows [[A B B A], [B A A B]] (A gate inn, B gate inp; the netlist's order ABBAABBA, the
    second row's four taken as B A A B), sink rows bottom to top (1C 2C 2B 1B 1A 2A: side 1 drains
    f1), the vdd row's mirror order (P1B P2B P2A P1A), the tail, the cascodes."""
    by = {d["name"]: d for d in devices}
    caps = [d for d in devices if d["model"] == "cap_cmim"]
    if len(caps) != 2 or any(d["nets"] != ["f1", "t"] for d in caps) \
            or len({(d["w"], d["l"]) for d in caps}) != 1:
        raise ValueError("hamic_ota: Cc is drawn as two equal cap_cmim units, top plate f1, bottom t")
    devices = [d for d in devices if d["model"] != "cap_cmim"]

    def nets(d):
        return dict(zip("dgsb", d["nets"]))

    pair = [d for d in devices if "pmos" in d["model"] and nets(d)["g"] in ("inn", "inp")]
    if len(pair) != 8 or any(nets(d)["s"] != "t" or nets(d)["b"] != "t" for d in pair):
        raise ValueError("hamic_ota: the pair is drawn as 8 devices with source and body on t")
    a = [d["name"] for d in pair if nets(d)["g"] == "inn"]
    b = [d["name"] for d in pair if nets(d)["g"] == "inp"]
    if len(a) != 4 or len(b) != 4:
        raise ValueError("hamic_ota: the pair needs 4 devices a side")
    rows = [[a[0], b[0], b[1], a[1]], [b[2], a[2], a[3], b[3]]]
    tail = [d["name"] for d in devices if "pmos" in d["model"] and nets(d)["d"] == "t"]
    sinks = [d for d in devices if "nmos" in d["model"] and nets(d)["g"] == "vbn"]

    def chain(top_net):
        out, net = [], top_net
        while net != "vss":
            nxt = [d for d in sinks if nets(d)["d"] == net]
            if len(nxt) != 1:
                raise ValueError(f"hamic_ota: no single sink below {net}")
            out.append(nxt[0]["name"])
            net = nets(nxt[0])["s"]
        return out
    s1, s2 = chain("f1"), chain("f2")
    if len(s1) != 3 or len(s2) != 3:
        raise ValueError("hamic_ota: the sinks are drawn as two stacks of three")
    sink_rows = [s1[2], s2[2], s2[1], s1[1], s1[0], s2[0]]
    casn = {nets(d)["s"]: d["name"] for d in devices if nets(d)["g"] == "vbnc"}
    casp = {nets(d)["d"]: d["name"] for d in devices if nets(d)["g"] == "vbpc"}
    mirror = [d for d in devices if "pmos" in d["model"] and nets(d)["g"] == "d1"]

    def mchain(top_net):
        out, net = [], top_net
        while net != "vdd":
            nxt = [d for d in mirror if nets(d)["d"] == net]
            if len(nxt) != 1:
                raise ValueError(f"hamic_ota: no single mirror device above {net}")
            out.append(nxt[0]["name"])
            net = nets(nxt[0])["s"]
        return out
    p1 = mchain(nets(by[casp["d1"]])["s"])
    p2 = mchain(nets(by[casp["out"]])["s"])
    if len(p1) != 2 or len(p2) != 2 or len(tail) != 1:
        raise ValueError("hamic_ota: the load mirror is drawn as two stacks of two, with one tail")
    placed = sum(rows, []) + sink_rows + list(casn.values()) + list(casp.values()) + p1 + p2 + tail \
        + [d["name"] for d in caps]
    if sorted(placed) != sorted(by):
        raise ValueError(f"hamic_ota: devices not placed: {sorted(set(by) - set(placed))}")
    return {"pair_rows": rows, "sink_rows": sink_rows, "mirror": [p1[1], p2[1], p2[0], p1[0]],
            "tail": tail[0], "casn": casn, "casp": casp, "cc": [d["name"] for d in caps]}


# ---------------------------------------------------------------------------------------------------
# drawing
# ---------------------------------------------------------------------------------------------------
def um(v):
    return f"{round(v, 4):g}u"


def draw_ota(root, out_dir, make_pcells, write):
    ports, devices = netlist.read_subckt(os.path.join(root, "spice", "hamic_ota.spice"), "hamic_ota")
    if ports != ["inp", "inn", "out", "vdd", "vss", "vbp", "vbn", "vbnc", "vbpc"]:
        raise ValueError(f"hamic_ota: ports {ports}")
    plan = ota_plan(devices)
    by = {d["name"]: d for d in devices}
    nets_of = {d["name"]: dict(zip("dgsb", d["nets"])) for d in devices}
    # one PCell a size
    kinds, items = {}, []
    for d in devices:
        if d["model"] == "cap_cmim":
            continue
        key = ("nmos" if "nmos" in d["model"] else "pmos", d["w"], d["l"], int(d.get("ng", 1)))
        if int(d.get("m", 1)) != 1:
            raise ValueError(f"{d['name']}: drawn for m = 1")
        if key not in kinds:
            kinds[key] = f"hamic_ota_{key[0]}_{len(kinds)}"
            items.append((kinds[key], key[0], {"w": um(key[1]), "l": um(key[2]), "ng": key[3]}))
    # the pair's end dummies: DUMMY_FINGERS fingers of the pair's finger width and length
    a0 = by[plan["pair_rows"][0][0]]
    items.append(("hamic_ota_dummy", "pmos", {"w": um(a0["w"] / a0["ng"] * DUMMY_FINGERS),
                                              "l": um(a0["l"]), "ng": DUMMY_FINGERS}))
    cc0 = by[plan["cc"][0]]
    items.append(("hamic_ota_cc", "cmim", {"w": um(cc0["w"]), "l": um(cc0["l"])}))
    items += [("hamic_ota_ntap", "ntap1", {"w": "1u", "l": "0.78u"}),
              ("hamic_ota_ptap", "ptap1", {"w": "0.78u", "l": "0.78u"})]
    pc = make_pcells(items)

    def cell_of(name):
        d = by[name]
        return pc[kinds[("nmos" if "nmos" in d["model"] else "pmos", d["w"], d["l"],
                         int(d.get("ng", 1)))]]

    top = gdstk.Cell("hamic_ota")
    route = Route(top)
    ntap, ptap = pc["hamic_ota_ntap"], pc["hamic_ota_ptap"]

    def tap_rail(kind, x0, x1, y):
        """ntap1 or ptap1 ties every TAP_PITCH from x0 to x1, Activ from y; a Metal1 rail over them."""
        t = ntap if kind == "n" else ptap
        n = int((x1 - x0 - 1.0) // TAP_PITCH) + 1
        for i in range(n):
            top.add(gdstk.Reference(t, (snap(x0 + i * TAP_PITCH), snap(y))))
        m1 = [p.bounding_box() for p in t.polygons if (p.layer, p.datatype) == METAL1]
        my0 = min(b[0][1] for b in m1)
        my1 = max(b[1][1] for b in m1)
        return (METAL1, rect(top, METAL1, x0, y + my0, x1, y + my1))

    def mos_nets(name, m1):
        """{'g', 'm1', 'm2'} with the even strips on m1 (one of the device's S/D nets)."""
        n = nets_of[name]
        other = n["s"] if n["d"] == m1 else n["d"]
        if m1 not in (n["d"], n["s"]):
            raise ValueError(f"{name}: {m1} is not one of its S/D nets")
        return {"g": n["g"], "m1": m1, "m2": other}

    devs = {}

    def place(name, x, y, m1, dummy=False):
        if dummy:
            d = Dev(name, pc["hamic_ota_dummy"], x, y, {"g": "t", "m1": "t", "m2": "t"}, dummy=True)
        else:
            d = Dev(name, cell_of(name), x, y, mos_nets(name, m1))
        devs[name] = d
        return d

    # ---- x plan: the vdd row from X0 sets the width; the sinks and the pair centred under it ----
    X0 = 2.0
    sink_w = Dev("probe", cell_of(plan["sink_rows"][0]), 0, 0, {}).w
    pair_w = Dev("probe", cell_of(plan["pair_rows"][0][0]), 0, 0, {}).w
    dummy_w = Dev("probe", pc["hamic_ota_dummy"], 0, 0, {}).w
    casp_out, casp_d1 = plan["casp"]["out"], plan["casp"]["d1"]
    order = [plan["tail"], casp_out] + plan["mirror"] + [casp_d1]     # the vdd row, left to right
    vx, xcur = {}, X0
    for n in order:
        probe = Dev("probe", cell_of(n), 0, 0, {})
        single = len(probe.gates) == 1
        xcur += EXT if single else 0.0
        vx[n] = snap(xcur)
        xcur += probe.w + (EXT if single else 0.0) + 1.5
    X1 = xcur - 1.5
    sx = snap((X0 + X1 - sink_w) / 2)
    gap = PAIR_GAP
    px0 = snap((X0 + X1) / 2 - (2 * dummy_w + 4 * pair_w + 5 * gap) / 2)
    slot_x = [px0] + [px0 + dummy_w + gap + c * (pair_w + gap) for c in range(4)] \
        + [px0 + dummy_w + gap + 4 * (pair_w + gap)]
    pair_x1 = slot_x[-1] + dummy_w
    # ---- sinks ----
    y = 0.0
    rail_a = tap_rail("p", sx - 1.0, sx + sink_w + 1.0, y)
    sink_h = Dev("probe", cell_of(plan["sink_rows"][0]), 0, 0, {}).h
    ys = 0.78 + ROW_GAP - FOOT[0]
    pitch = sink_h + FOOT[1] - FOOT[0] + ROW_GAP
    for k, name in enumerate(plan["sink_rows"]):      # each sink's source on its even strips
        place(name, sx, ys + k * pitch, nets_of[name]["s"])
    y = ys + 5 * pitch + sink_h + FOOT[1] + ROW_GAP
    rail_b = tap_rail("p", sx - 1.0, sx + sink_w + 1.0, y)
    y_vbnc = y + 0.78 + ROW_GAP + STRAP / 2
    # ---- NMOS cascodes, under their PMOS load cascodes ----
    y_cn = y_vbnc + STRAP / 2 + ROW_GAP - FOOT[0]
    pair_h = Dev("probe", cell_of(plan["pair_rows"][0][0]), 0, 0, {}).h
    # each NMOS cascode's Metal2 band (its drain) under its PMOS cascode's Metal2 band
    casn_out, casn_d1 = plan["casn"]["f2"], plan["casn"]["f1"]
    c_probe = Dev("probe", cell_of(casn_out), 0, 0, {})
    p_probe = Dev("probe", cell_of(casp_out), 0, 0, {})
    dx = (p_probe.odd[0] - p_probe.x) - (c_probe.odd[0] - c_probe.x)
    place(casn_out, vx[casp_out] + dx, y_cn, nets_of[casn_out]["s"])
    place(casn_d1, vx[casp_d1] + dx, y_cn, nets_of[casn_d1]["s"])
    casn_h = c_probe.h
    y = y_cn + casn_h + FOOT[1]
    y_inn = y + ROW_GAP + STRAP / 2
    y_inp = y_inn + TRACK
    # ---- the pair, in its n-well on t ----
    y_nt0 = y_inp + STRAP / 2 + 1.5                   # tie rail below the rows (Activ bottom)
    rail_t0 = tap_rail("n", px0, pair_x1, y_nt0)
    yp0 = y_nt0 + 0.78 + 1.0 - FOOT[0]
    yp1 = yp0 + pair_h + FOOT[1] - FOOT[0] + ROW_GAP
    rows = []
    for r, (yr, names) in enumerate(((yp0, plan["pair_rows"][0]), (yp1, plan["pair_rows"][1]))):
        row = [place(f"DUMMY{r}L", slot_x[0], yr, "t", dummy=True)]
        for c, name in enumerate(names):
            row.append(place(name, slot_x[c + 1], yr, "t"))
        row.append(place(f"DUMMY{r}R", slot_x[5], yr, "t", dummy=True))
        rows.append(row)
    y_nt1 = yp1 + pair_h + FOOT[1] + 1.0
    rail_t1 = tap_rail("n", px0, pair_x1, y_nt1)
    well_p = (px0 - 0.9, y_nt0 - 0.6, pair_x1 + 0.9, y_nt1 + 0.78 + 0.6)
    # ---- the vdd row ----
    y_d1 = well_p[3] + WELL_GAP / 2
    y_vbpc = y_d1 + TRACK
    y_v = y_vbpc + STRAP / 2 + 1.5 - FOOT[0]
    for n in order:             # sources on the even strips (vdd for the tail and the mirror's top)
        place(n, vx[n], y_v, nets_of[n]["s"])
    vtop = max(devs[n].top for n in order)
    y_ch4 = vtop + D_BAND[1] + ROW_GAP + STRAP / 2
    tracks4 = {net: y_ch4 + i * TRACK for i, net in enumerate(("q1", "q2", "p1", "p2"))}
    y_ntv = tracks4["p2"] + STRAP / 2 + 1.5
    rail_v = tap_rail("n", X0 - EXT, X1 + EXT, y_ntv)
    well_v = (X0 - EXT - 0.9, y_v - 1.4, X1 + EXT + 0.9, y_ntv + 0.78 + 0.6)

    for d in devs.values():
        d.draw(top, route)

    # ---- wells and implants ----
    rect(top, NWELL, *well_p)
    rect(top, NWELL, *well_v)
    for row in rows:
        a, b = row[0], row[-1]
        rect(top, PSD, a.x - 0.18, a.y - 0.3, b.x + b.w + 0.18, a.top + 0.3)
    vdevs = [devs[n] for n in order]
    rect(top, PSD, vdevs[0].x - EXT - 0.2, y_v - 0.3, vdevs[-1].x + vdevs[-1].w + 0.2, vtop + 0.3)

    # ---- routing ----
    def go(net, x, terms, straps=()):
        return connect(top, route, net, x, terms, straps)

    T = lambda name, key: devs[name].term[key]          # noqa: E731
    # sinks: vbn on every gate; the stacks' inner nodes; vss to both rails
    sk = [devs[n] for n in plan["sink_rows"]]
    ev = sk[0].even
    go("vbn", sk[0].x + 3.0, [d.term["g"] for d in sk])
    go("vbn", sk[0].x + sink_w - 3.0, [d.term["g"] for d in sk])
    for k0, net in ((2, "s1a"), (3, "s2a"), (4, "s1b"), (5, "s2b")):
        m1dev = [n for n in plan["sink_rows"] if devs[n].nets["m1"] == net][0]
        m2dev = [n for n in plan["sink_rows"] if devs[n].nets["m2"] == net][0]
        for k in (k0, k0 + 5):
            go(net, ev[k], [T(m1dev, "m1"), T(m2dev, "m2")])
    vss_rows = [n for n in plan["sink_rows"] if devs[n].nets["m1"] == "vss"]
    for k in (1, 6, 11):
        go("vss", ev[k], [rail_a] + [T(n, "m1") for n in vss_rows] + [rail_b])
    # the cascodes: gates to the vbnc strap; sources to the top sinks' drains (f1, f2)
    top_sink = {devs[n].nets["m2"]: n for n in plan["sink_rows"][4:]}
    vbnc_x = []
    for n, f in ((casn_out, "f2"), (casn_d1, "f1")):
        d = devs[n]
        gx = (d.gates[0][0] + d.gates[0][1]) / 2
        vbnc_x.append(go("vbnc", gx, [d.term["g"]], [y_vbnc]))
        go(f, d.strips[0][0] - 1.0, [d.term["m1"], T(top_sink[f], "m2")])
    strap(top, route, "vbnc", y_vbnc, vbnc_x, to_x=0.0)
    # the pair: gates to the inn / inp straps, drains down to the top sinks' drains, t on each row's
    # Metal1 band (one band across the row), the tie rails and the tail's drain
    for row in rows:
        band = (METAL1, rect(top, METAL1, row[0].x - 0.6, row[0].top + S_BAND[0], row[-1].x + row[-1].w,
                             row[0].top + S_BAND[1]))
        row[0].term["row"] = band
    inn_x, inp_x = [], []
    for r, row in enumerate(rows):
        for c, d in enumerate(row[1:-1]):
            g = d.nets["g"]
            xs = d.x + 4.0 + 4.0 * r
            (inn_x if g == "inn" else inp_x).append(
                go(g, xs, [d.term["g"]], [y_inn if g == "inn" else y_inp]))
            f = d.nets["m2"]
            go(f, d.x + 20.6 + 4.0 * r, [d.term["m2"], T(top_sink[f], "m2")])
    strap(top, route, "inn", y_inn, inn_x, to_x=0.0)
    strap(top, route, "inp", y_inp, inp_x, to_x=0.0)
    tail = devs[plan["tail"]]
    for c in range(1, 6):
        x = slot_x[c] - gap / 2
        terms = [rail_t0, rows[0][0].term["row"], rows[1][0].term["row"], rail_t1]
        if tail.term["m2"][1][0] + 0.3 < x < tail.term["m2"][1][2] - 0.3:
            terms.append(tail.term["m2"])
        go("t", x, terms)
    # the vdd row: vdd bands straight up to the rail on Metal1, at every even strip
    for d in vdevs:
        if d.nets["m1"] == "vdd":
            for xc in d.even:
                rect(top, METAL1, xc - 0.08, d.term["m1"][1][3] - 0.01, xc + 0.08, rail_v[1][1] + 0.01)
    # out: the out load cascode's drain down to its NMOS cascode's drain; d1 likewise, with the
    # mirror's gates on the d1 strap
    for p, n, net in ((casp_out, casn_out, "out"), (casp_d1, casn_d1, "d1")):
        x = devs[p].term["m2"][1][2] - 0.6
        go(net, x, [T(p, "m2"), T(n, "m2")], [y_d1] if net == "d1" else [])
        if net == "out":
            out_x = x
    mir_x = [go("d1", devs[n].x + 5.0, [T(n, "g")], [y_d1]) for n in plan["mirror"]]
    strap(top, route, "d1", y_d1, mir_x + [devs[casp_d1].term["m2"][1][2] - 0.6])
    vbpc_x = []
    for p in (casp_out, casp_d1):
        d = devs[p]
        vbpc_x.append(go("vbpc", (d.gates[0][0] + d.gates[0][1]) / 2, [d.term["g"]], [y_vbpc]))
    strap(top, route, "vbpc", y_vbpc, vbpc_x, to_x=0.0)
    # the mirror's inner nodes and the cascodes' sources on the straps above the row
    ends = {}
    for n in order:
        d = devs[n]
        for key in ("m1", "m2"):
            net = d.nets[key]
            if net not in tracks4:
                continue
            if key == "m1":     # an even strip (the band's middle one), or off the Activ
                x = d.even[len(d.even) // 2] if len(d.even) > 1 else d.strips[0][0] - 1.0
            else:               # clear of the even strip above which the m1 trunk may rise
                x = d.odd[0] + 3.0 if len(d.odd) > 1 else d.term["m2"][1][2] - 0.6
            ends.setdefault(net, []).append(go(net, x, [d.term[key]], [tracks4[net]]))
    for net, xs in ends.items():
        strap(top, route, net, tracks4[net], xs)
    # the tail's gate: vbp, a trunk up to a port
    gx = tail.x + 3.0
    go("vbp", gx, [tail.term["g"]])
    # ---- Cc: two cap_cmim units above the vdd rail, bottom plates (Metal5) on t, top plates
    # (TopMetal1) on f1; the OTA's own wiring stays on Metal1 to Metal4, so t rises on Metal5 and f1
    # on TopMetal1, each from a Via4 on one of its Metal4 trunks, to a bar under the units ----
    ccu = pc["hamic_ota_cc"]
    ext = {}
    for layer in (METAL5, TOPMETAL1):
        bb = [q.bounding_box() for q in ccu.polygons if (q.layer, q.datatype) == layer]
        ext[layer] = (min(b[0][0] for b in bb), min(b[0][1] for b in bb),
                      max(b[1][0] for b in bb), max(b[1][1] for b in bb))
    m5, tm = ext[METAL5], ext[TOPMETAL1]
    # t: the trunk left of the pair's first column, between the upper row's band and the tie rail
    t_x = slot_x[1] - gap / 2
    t_y = (rows[1][0].term["row"][1][3] + rail_t1[1][1]) / 2
    cut(top, VIA4, t_x, t_y)
    # f1: the upper pair row's first device (inp, drain f1), its drain trunk under its Metal2 band
    f1_dev = rows[1][1]
    if f1_dev.nets["m2"] != "f1":
        raise ValueError("hamic_ota: the upper row's first pair device does not drain into f1")
    f1_x = f1_dev.x + 20.6 + 4.0
    f1_y = (f1_dev.term["m2"][1][1] + f1_dev.term["m2"][1][3]) / 2 - 1.2 - CC_PAD
    cut(top, VIA4, f1_x, f1_y)
    rect(top, METAL5, f1_x - CC_PAD / 2, f1_y - 0.3, f1_x + CC_PAD / 2, f1_y + 0.6 + CC_PAD)
    cut_array(top, "topvia1", f1_x - CC_PAD / 2, f1_y + 0.6, f1_x + CC_PAD / 2, f1_y + 0.6 + CC_PAD)
    if abs(t_x - f1_x) < CC_PAD / 2 + CC_WIRE / 2 + 0.5:
        raise ValueError("hamic_ota: the t and f1 risers to Cc are too close")
    y0 = well_v[3] + 2.0                                # the bars above the vdd n-well
    bar_t = (y0, y0 + CC_WIRE)
    bar_f = (y0 + CC_WIRE + 2.0, y0 + 2 * CC_WIRE + 2.0)
    u_y = bar_f[1] + 2.0 - m5[1]                        # units' origin: plates 2 um above the f1 bar
    u_w = m5[2] - m5[0]
    ux0 = snap((X0 + X1) / 2 - (2 * u_w + CC_GAP) / 2 - m5[0])
    u_x = [ux0, snap(ux0 + u_w + CC_GAP)]
    for ux in u_x:
        top.add(gdstk.Reference(ccu, (ux, snap(u_y))))
    rect(top, METAL5, t_x - CC_WIRE / 2, t_y - 0.3, t_x + CC_WIRE / 2, bar_t[1])
    rect(top, TOPMETAL1, f1_x - CC_WIRE / 2, f1_y + 0.6, f1_x + CC_WIRE / 2, bar_f[1])
    tabs_t = [ux + m5[0] + u_w / 4 for ux in u_x]
    tabs_f = [ux + m5[0] + 3 * u_w / 4 for ux in u_x]
    rect(top, METAL5, min([t_x] + tabs_t) - CC_WIRE / 2, bar_t[0], max([t_x] + tabs_t) + CC_WIRE / 2,
         bar_t[1])
    rect(top, TOPMETAL1, min([f1_x] + tabs_f) - CC_WIRE / 2, bar_f[0],
         max([f1_x] + tabs_f) + CC_WIRE / 2, bar_f[1])
    for ux, xt, xd in zip(u_x, tabs_t, tabs_f):
        rect(top, METAL5, xt - CC_WIRE / 2, bar_t[0], xt + CC_WIRE / 2, u_y + m5[1] + 0.01)
        rect(top, TOPMETAL1, xd - CC_WIRE / 2, bar_f[0], xd + CC_WIRE / 2, u_y + tm[1] + 0.01)
    # ---- ports ----
    h = 0.25
    pin(top, METAL3, "inn", 0.0, y_inn - h, 0.5, y_inn + h)
    pin(top, METAL3, "inp", 0.0, y_inp - h, 0.5, y_inp + h)
    pin(top, METAL3, "vbnc", 0.0, y_vbnc - h, 0.5, y_vbnc + h)
    pin(top, METAL3, "vbpc", 0.0, y_vbpc - h, 0.5, y_vbpc + h)
    gy = (tail.term["g"][1][1] + tail.term["g"][1][3]) / 2
    pin(top, METAL4, "vbp", gx - h, gy - 0.25, gx + h, gy + 0.25)
    vy = (sk[0].term["g"][1][1] + sk[0].term["g"][1][3]) / 2
    pin(top, METAL4, "vbn", sk[0].x + 3.0 - h, vy - 0.25, sk[0].x + 3.0 + h, vy + 0.25)
    oy = (devs[casn_out].term["m2"][1][1] + devs[casn_out].term["m2"][1][3]) / 2
    pin(top, METAL4, "out", out_x - h, oy - 0.25, out_x + h, oy + 0.25)
    r = rail_a[1]
    pin(top, METAL1, "vss", r[0], r[1], r[0] + 1.0, r[3])
    r = rail_v[1]
    pin(top, METAL1, "vdd", r[0], r[1], r[0] + 1.0, r[3])
    # the vdd rail's ntap1 ties in the vdd n-well; rail_t0 / rail_t1 in the pair's (on t)
    return write(top, list(pc.values()), out_dir), plan
