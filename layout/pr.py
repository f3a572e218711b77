"""hamic_pr drawn: the pseudo-resistor's chain of source-referenced halves (spice/hamic_pr.spice).

Called from layout/hamic_layout.py's cell table (make gds). Every device is the kit's PCell at the
netlist's size, one instance a netlist line; the roles come from the nets, not from the names:
- a half is the PMOS whose source and bulk sit on one well net mk, the NMOS follower whose gates are on
  mk (a chain of series stages of parallel units from vdd to the PMOS gate vgk), and the sink whose gates
  are on vbpr (a chain of series devices from vgk to vss);
- the opposite half's PMOS (a to m1, gate vg1) shares well m1 with half 1.

Floor plan, rows from the top, each half's devices in the same x span so that its PMOS and its follower
sit together:
- row P: the PMOS, in three separate n-wells (m1, m2, m3), an ntap1 on the well's net on each side of
  every PMOS (LU.a: no P+ Activ more than 20 um from a well tie);
- rows F1 to F4: stage j of each follower, its four parallel units side by side under its half's well;
- rows S1, S2: the sinks, the first and the second half of each chain's series devices;
- a ptap1 (vss) at the start of every NMOS group and at the end of every NMOS row.
Wiring, all hand-placed rectangles: each source/drain pad reaches a Metal2 track of its net in the
channel below its row by a Metal1 strap, each gate (a poly tab and contact over every finger, joined by
a Metal1 bar) a track in the channel above; tracks of one net in different channels meet on a Metal3
column of that net in a spine right of the devices, which also carries the ports a, b, vbpr, vdd, vss.
"""
import os
import re

import gdstk

import netlist
from geom import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, VIA1, VIA2, pin, rect, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GAP = 0.60         # Activ to Activ in a row: a tie's pSD 0.57 from an NFET (pSD.d 0.18, pSD.j 0.30)
WELL_GAP = 3.0     # n-well to n-well of another net (NW.b1 1.8 um, with room)
CUT = 0.16         # Cont (Cnt.a)
POLY_PAD = 0.30    # poly around a gate contact, 0.07 each side (Cnt.d)
PAD = 0.31         # Metal1 over a contact or Via1, Metal2 and Metal3 over a via: 0.06 to 0.075 each side
VIA = 0.19         # Via1 and Via2 (V1.a, V2.a)
GATE_DY = 0.60     # gate contact centre above its device's Activ: 0.30 clear of a PMOS's pSD (pSD.i)
PITCH = 0.62       # Metal2 tracks: 0.31 wide, 0.31 apart (M2.b 0.21)
ROW_DY = 0.70      # a row's Activ above the nearest track of the channel below it
SPINE_DX = 2.0     # devices to the first Metal3 column
SPINE_PITCH = 0.80  # Metal3 columns: 0.31 wide, 0.49 apart (M3.b 0.21)
COLUMN_MIN = 1.0   # least Metal3 column length (M3.d 0.144 um2)
TRACK_MIN = 0.5    # least Metal2 track length beyond its first via (M2.d 0.144 um2)


def um(v):
    return f"{round(v, 4):g}u"


def _walk(devs, start, end):
    """Series stages of parallel devices from node start to node end:
    [[(dev, node_in, node_out)], ...]; every device of devs must lie on the path."""
    stages, node, seen = [], start, []
    while node != end:
        stage = [d for d in devs if d not in seen and node in (d["nets"][0], d["nets"][2])]
        if not stage:
            raise ValueError(f"hamic_pr: no device continues the chain at {node} towards {end}")
        nxt = {d["nets"][2] if d["nets"][0] == node else d["nets"][0] for d in stage}
        if len(nxt) != 1:
            raise ValueError(f"hamic_pr: the stage at {node} fans out to {sorted(nxt)}")
        out = nxt.pop()
        stages.append([(d, node, out) for d in stage])
        seen += stage
        node = out
    return stages


def pr_roles(ports, devices):
    """The halves in chain order, from the nets: [{well, pmos, gate, follower, sink}], follower and
    sink as series stages of parallel devices (from vdd to the gate, from the gate to vss)."""
    if len(ports) != 5:
        raise ValueError(f"hamic_pr: ports {ports}, drawn for a b vbpr vdd vss")
    _, _, vbpr, vdd, vss = ports
    pmos = [d for d in devices if d["model"] == "sg13_lv_pmos"]
    nmos = [d for d in devices if d["model"] == "sg13_lv_nmos"]
    if len(pmos) + len(nmos) != len(devices):
        raise ValueError("hamic_pr: a device that is neither sg13_lv_nmos nor sg13_lv_pmos")
    wells = []
    for d in pmos:
        _, _, s, b = d["nets"]
        if s != b:
            raise ValueError(f"{d['name']}: drawn with its well on its source, has {s} and {b}")
        if b not in wells:
            wells.append(b)
    halves = []
    sinks = [d for d in nmos if d["nets"][1] == vbpr]
    for w in wells:
        ps = [d for d in pmos if d["nets"][3] == w]
        gates = {d["nets"][1] for d in ps}
        if len(gates) != 1:
            raise ValueError(f"hamic_pr: the PMOS on well {w} have gates {sorted(gates)}")
        gate = gates.pop()
        halves.append({"well": w, "pmos": ps, "gate": gate,
                       "follower": _walk([d for d in nmos if d["nets"][1] == w], vdd, gate),
                       "sink": _walk(sinks, gate, vss)})
    drawn = [d for h in halves for d in h["pmos"]] + [d for h in halves for part in ("follower", "sink")
                                                     for st in h[part] for d, _, _ in st]
    if sorted(d["name"] for d in drawn) != sorted(d["name"] for d in devices):
        raise ValueError("hamic_pr: devices with no role or with two: "
                         f"{sorted(set(d['name'] for d in devices) ^ set(d['name'] for d in drawn))}")
    return halves


def pr_rows(ports, devices):
    """Rows from the top: each a list of groups (half index, [items]); an item is ('mos', dev, d, s)
    with d and s the nets of its strips, or ('ntap', net) or ('ptap', net)."""
    vss = ports[4]
    halves = pr_roles(ports, devices)
    rows = [("P", [])]
    for k, h in enumerate(halves):
        items = [("ntap", h["well"])]
        for d in h["pmos"]:
            items += [("mos", d, d["nets"][0], d["nets"][2]), ("ntap", h["well"])]
        rows[0][1].append((k, items))
    nf = {len(h["follower"]) for h in halves}
    if len(nf) != 1:
        raise ValueError(f"hamic_pr: followers of {sorted(nf)} stages")
    for j in range(nf.pop()):
        rows.append((f"F{j + 1}", [(k, [("ptap", vss)] + [("mos", d, a, b)
                                                          for d, a, b in h["follower"][j]])
                                   for k, h in enumerate(halves)]))
    ns = max(len(h["sink"]) for h in halves)
    split = (ns + 1) // 2
    for r, part in (("S1", slice(0, split)), ("S2", slice(split, None))):
        rows.append((r, [(k, [("ptap", vss)] + [("mos", d, a, b) for st in h["sink"][part]
                                                for d, a, b in st]) for k, h in enumerate(halves)]))
    for _, groups in rows[1:]:
        groups[-1][1].append(("ptap", vss))
    return halves, rows


def _pcell_key(d):
    kind = "pmos" if "pmos" in d["model"] else "nmos"
    ng = int(d.get("ng", 1))
    if int(d.get("m", 1)) != 1:
        raise ValueError(f"{d['name']}: m > 1 is drawn as separate instances in the netlist, not m")
    return (kind, round(d["w"], 4), round(d["l"], 4), ng)


def _uniq(rects):
    return sorted(set(rects))


def check_wells(drawn):
    """The junction stand-in (measure/well.py, make well) must model the wells as drawn: {net: (w, l)}
    in um against its WELLS lines; a difference is an error."""
    text = open(os.path.join(ROOT, "measure", "well.py")).read()
    listed = {m.group(1): (float(m.group(2)), float(m.group(3)))
              for m in re.finditer(r'"XDW\d+ (\S+) \S+ ddnwpsub w=([0-9.]+)u l=([0-9.]+)u"', text)}
    if listed != drawn:
        raise ValueError(f"hamic_pr: wells drawn {drawn}, measure/well.py models {listed}: "
                         "update its WELLS")


def draw(out_dir, make_pcells, write):
    ports, devices = netlist.read_subckt(os.path.join(ROOT, "spice", "hamic_pr.spice"), "hamic_pr")
    halves, rows = pr_rows(ports, devices)
    keys = sorted({_pcell_key(d) for d in devices})
    names = {k: "hamic_pr_{}_w{}_l{}_ng{}".format(k[0], *(f"{v:g}".replace(".", "p") for v in k[1:]))
             for k in keys}
    items = [(names[k], k[0], {"w": um(k[1]), "l": um(k[2]), "ng": k[3]}) for k in keys]
    items += [("hamic_pr_ntap", "ntap1", {"w": "1u", "l": "0.78u"}),     # 1 um wide: NBL.a
              ("hamic_pr_ptap", "ptap1", {"w": "0.78u", "l": "0.78u"})]
    pc = make_pcells(items)

    def geo(cell):
        polys = [(p.layer, p.datatype, tuple(round(v, 4) for pt in p.bounding_box() for v in pt))
                 for p in cell.polygons]

        def on(layer):
            return _uniq(b for l_, t, b in polys if (l_, t) == layer)

        act = on(ACTIV)
        box = (min(b[0] for b in act), min(b[1] for b in act),
               max(b[2] for b in act), max(b[3] for b in act))
        well = on(NWELL)
        return {"act": box, "m1": on(METAL1), "poly": on(GATPOLY),
                "well": (min(b[0] for b in well), min(b[1] for b in well),
                         max(b[2] for b in well), max(b[3] for b in well)) if well else None}

    g = {n: geo(pc[n]) for n in pc}
    top = gdstk.Cell("hamic_pr")
    # horizontal placement, row by row: each half's NMOS groups start under its well
    placed = []            # (row index, cell name, x offset, item, half index)
    half_x = {}
    for r, (_, groups) in enumerate(rows):
        x = 0.0
        for k, its in groups:
            if r > 0:
                x = max(x, half_x.get(k, 0.0))
            else:
                half_x[k] = x
            for it in its:
                name = names[_pcell_key(it[1])] if it[0] == "mos" else f"hamic_pr_{it[0]}"
                a = g[name]["act"]
                placed.append((r, name, snap(x - a[0]), it, k))
                x = x + (a[2] - a[0]) + GAP
            if r == 0:
                x += WELL_GAP - GAP

    # nets of each channel's groups: channel c lies above row c (c = 0 .. len(rows)); 'down' from row
    # c - 1 (its sources and drains, its ties), 'up' from row c (its gates)
    chan = {}
    for r, name, ox, it, k in placed:
        if it[0] == "mos":
            chan.setdefault((r + 1, "down"), []).extend(n for n in (it[2], it[3]))
            chan.setdefault((r, "up"), []).append(it[1]["nets"][1])
        else:
            chan.setdefault((r + 1, "down"), []).append(it[1])
    order = {key: list(dict.fromkeys(v)) for key, v in chan.items()}

    # vertical placement, bottom-up: channel len(rows) (down only), row n-1, channel n-1 (up, then
    # down), ... channel 0 (up only)
    n = len(rows)
    track_y = {}
    row_y = [0.0] * n
    y = 0.0
    for c in range(n, -1, -1):
        if c < n:
            # up tracks (gates of row c) above the row's gate contacts and bars
            top_act = max(g[name]["act"][3] - g[name]["act"][1] for r, name, _, _, _ in placed if r == c)
            y = row_y[c] + top_act + GATE_DY + PAD / 2 + PITCH
            for net in order.get((c, "up"), []):
                track_y[(c, "up", net)] = snap(y)
                y += PITCH
            y += PITCH
        # down tracks (sources, drains and ties of row c - 1), the last one nearest that row
        for net in order.get((c, "down"), []):
            track_y[(c, "down", net)] = snap(y)
            y += PITCH
        if c > 0:
            row_y[c - 1] = snap(y - PITCH + ROW_DY)

    def via(x, yc, cut):
        rect(top, cut, x - VIA / 2, yc - VIA / 2, x + VIA / 2, yc + VIA / 2)

    def pad(x, yc, layer):
        rect(top, layer, x - PAD / 2, yc - PAD / 2, x + PAD / 2, yc + PAD / 2)

    reach = {}             # (channel, group, net) -> [x of terminals]
    wells = {}
    for r, name, ox, it, k in placed:
        gg = g[name]
        oy = snap(row_y[r] - gg["act"][1])
        top.add(gdstk.Reference(pc[name], (ox, oy)))
        if it[0] in ("ntap", "ptap"):
            m = gg["m1"][0]
            xc = snap(ox + (m[0] + m[2]) / 2)
            ty = track_y[(r + 1, "down", it[1])]
            rect(top, METAL1, xc - PAD / 2, ty - PAD / 2, xc + PAD / 2, oy + m[3])
            via(xc, ty, VIA1)
            reach.setdefault((r + 1, "down", it[1]), []).append(xc)
            if it[0] == "ntap":
                w = gg["well"]
                wells.setdefault(k, []).append((ox + w[0], oy + w[1], ox + w[2], oy + w[3]))
            continue
        dev, dnet, snet = it[1], it[2], it[3]
        if gg["well"]:
            w = gg["well"]
            wells.setdefault(k, []).append((ox + w[0], oy + w[1], ox + w[2], oy + w[3]))
        # source/drain strips, left to right: even strips on s, odd on d (every finger from s to d)
        strips = gg["m1"]
        ng = _pcell_key(dev)[3]
        xs = sorted({(m[0] + m[2]) / 2 for m in strips})
        if len(xs) != ng + 1:
            raise ValueError(f"{dev['name']}: {len(xs)} source/drain pads for {ng} fingers")
        for i, xm in enumerate(xs):
            net = snet if i % 2 == 0 else dnet
            m = [s for s in strips if abs((s[0] + s[2]) / 2 - xm) < 1e-6][0]
            ty = track_y[(r + 1, "down", net)]
            xc = snap(ox + xm)
            rect(top, METAL1, ox + m[0], ty, ox + m[2], oy + m[3])
            pad(xc, ty, METAL1)
            via(xc, ty, VIA1)
            reach.setdefault((r + 1, "down", net), []).append(xc)
        # gates: a poly tab and a contact above each finger, a Metal1 bar over the contacts
        fingers = gg["poly"]
        if len(fingers) != ng:
            raise ValueError(f"{dev['name']}: {len(fingers)} poly fingers for ng = {ng}")
        yc = snap(row_y[r] + (gg["act"][3] - gg["act"][1]) + GATE_DY)
        cxs = []
        for p in fingers:
            cx = snap(ox + (p[0] + p[2]) / 2)
            rect(top, GATPOLY, cx - POLY_PAD / 2, oy + p[3] - 0.01, cx + POLY_PAD / 2, yc + POLY_PAD / 2)
            rect(top, CONT, cx - CUT / 2, yc - CUT / 2, cx + CUT / 2, yc + CUT / 2)
            cxs.append(cx)
        rect(top, METAL1, min(cxs) - PAD / 2, yc - PAD / 2, max(cxs) + PAD / 2, yc + PAD / 2)
        gnet = dev["nets"][1]
        ty = track_y[(r, "up", gnet)]
        xg = cxs[0]
        rect(top, METAL1, xg - PAD / 2, yc, xg + PAD / 2, ty + PAD / 2)
        via(xg, ty, VIA1)
        reach.setdefault((r, "up", gnet), []).append(xg)

    # one n-well a half, over its PMOS and ties
    drawn_wells = {}
    for k, boxes in wells.items():
        w = rect(top, NWELL, min(b[0] for b in boxes), min(b[1] for b in boxes),
                 max(b[2] for b in boxes), max(b[3] for b in boxes))
        drawn_wells[halves[k]["well"]] = (round(w[3] - w[1], 3), round(w[2] - w[0], 3))
    check_wells(drawn_wells)

    # Metal3 spine: a column for every net on more than one track, and for every port
    x_dev = max(max(v) for v in reach.values())
    nets_tracks = {}
    for key in reach:
        nets_tracks.setdefault(key[2], []).append(key)
    col_nets = [net for net in nets_tracks if len(nets_tracks[net]) > 1 or net in ports]
    col_nets.sort(key=lambda net: (net not in ports, ports.index(net) if net in ports else 0))
    col_x = {net: snap(x_dev + SPINE_DX + i * SPINE_PITCH) for i, net in enumerate(col_nets)}
    for key, xs in reach.items():
        ty = track_y[key]
        x_end = max(col_x.get(key[2], max(xs)), min(xs) + TRACK_MIN)
        rect(top, METAL2, min(xs) - PAD / 2, ty - PAD / 2, x_end + PAD / 2, ty + PAD / 2)
        if key[2] in col_x:
            pad(col_x[key[2]], ty, METAL3)
            via(col_x[key[2]], ty, VIA2)
    for net, xc in col_x.items():
        ys = [track_y[key] for key in nets_tracks[net]]
        y0, y1 = min(ys) - PAD / 2, max(ys) + PAD / 2
        if y1 - y0 < COLUMN_MIN:
            y1 = y0 + COLUMN_MIN
        rect(top, METAL3, xc - PAD / 2, y0, xc + PAD / 2, y1)
        if net in ports:
            pin(top, METAL3, net, xc - PAD / 2, y0, xc + PAD / 2, y1)
    missing = [p for p in ports if p not in col_x]
    if missing:
        raise ValueError(f"hamic_pr: ports {missing} reach no device")
    return write(top, list(pc.values()), out_dir)
