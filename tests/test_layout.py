"""The layout script's plan and the KLayout LVS wrapper's netlist handling (no GDS is written)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import hamic_layout  # noqa: E402
import klvs  # noqa: E402
import netlist  # noqa: E402
import ota  # noqa: E402
import tg  # noqa: E402


def test_spice_numbers():
    assert netlist.value("57.68u") == pytest.approx(57.68e-6)
    assert netlist.value("2") == 2.0
    assert netlist.value("1meg") == 1e6
    with pytest.raises(ValueError):
        netlist.value("w")


def caps_plan():
    ports, devices = netlist.read_subckt(os.path.join(ROOT, "spice", "hamic_caps.spice"), "hamic_caps")
    return hamic_layout.caps_plan(devices, ports)


def test_caps_plan_is_common_centroid():
    plan, sides, nets, ncols, _ = caps_plan()
    centre = ((ncols - 1) / 2, (hamic_layout.CAP_ROWS - 1) / 2)
    groups = {}
    for (c, r), key in plan.items():
        groups.setdefault(key, []).append((c, r))
    assert len(groups) == 4                      # Cs and Cf of each side
    for key, sites in groups.items():
        cx = sum(c for c, _ in sites) / len(sites)
        cy = sum(r for _, r in sites) / len(sites)
        assert (cx, cy) == pytest.approx(centre), key


def test_caps_plan_counts_follow_the_netlist():
    ports, devices = netlist.read_subckt(os.path.join(ROOT, "spice", "hamic_caps.spice"), "hamic_caps")
    plan, sides, nets, _, (w, l) = hamic_layout.caps_plan(devices, ports)
    for d in devices:
        assert (d["w"], d["l"]) == (w, l)
    for top, bottom in {tuple(d["nets"]) for d in devices}:
        drawn = sum(1 for v in plan.values() if v == (top, bottom))
        assert drawn == sum(1 for d in devices if tuple(d["nets"]) == (top, bottom))


def test_caps_plan_refuses_unequal_sides():
    ports, devices = netlist.read_subckt(os.path.join(ROOT, "spice", "hamic_caps.spice"), "hamic_caps")
    with pytest.raises(ValueError):
        hamic_layout.caps_plan(devices[1:], ports)


def test_tg_roles():
    _, devices = netlist.read_subckt(os.path.join(ROOT, "spice", "hamic_tg_lk.spice"), "hamic_tg_lk")
    roles = tg.tg_roles(devices)
    assert roles["pass_n"]["nets"][1] == "en"
    assert roles["inv_p"]["nets"][0] == "enb"


def test_klvs_ties_become_wires(tmp_path):
    src = tmp_path / "x.cir"
    src.write_text(".SUBCKT c vss a vdd\nM$1 a vss a \\$1 sg13_lv_nmos L=0.13u W=0.15u\n"
                   "M$2 a vss a \\$2 sg13_lv_pmos L=0.13u\n+ W=0.3u\n"
                   "R$5 vdd \\$2 ntap1 A=1.56p P=7.12u\nR$7 vss \\$1 ptap1 A=1.2p P=6.2u\n.ENDS c\n")
    dst = tmp_path / "y.cir"
    assert klvs.short_taps(str(src), str(dst)) == 2
    text = dst.read_text()
    assert "tap1" not in text and "\\$" not in text
    assert "M$1 a vss a vss sg13_lv_nmos" in text and "M$2 a vss a vdd sg13_lv_pmos" in text


def test_klvs_schematic_reads_kit_devices(tmp_path):
    dst = tmp_path / "s.spice"
    n = klvs.lvs_schematic(os.path.join(ROOT, "spice", "hamic_tg_lk.spice"), str(dst))
    assert n == 4
    assert "MMN a en b vss sg13_lv_nmos" in dst.read_text()


def ota_plan():
    _, devices = netlist.read_subckt(os.path.join(ROOT, "spice", "hamic_ota.spice"), "hamic_ota")
    return devices, ota.ota_plan(devices)


def test_ota_pair_is_common_centroid_in_both_directions():
    devices, plan = ota_plan()
    gate = {d["name"]: d["nets"][1] for d in devices}
    rows = plan["pair_rows"]
    assert len(rows) == 2 and all(len(r) == 4 for r in rows)
    sites = {}
    for r, row in enumerate(rows):
        assert sorted(gate[n] for n in row) == ["inn", "inn", "inp", "inp"]   # two of each a row
        for c, name in enumerate(row):
            sites.setdefault(gate[name], []).append((c, r))
    for net, xy in sites.items():
        cx = sum(c for c, _ in xy) / len(xy)
        cy = sum(r for _, r in xy) / len(xy)
        assert (cx, cy) == pytest.approx((1.5, 0.5)), net
    # each column holds one device of each side: a vertical gradient cancels column by column too
    for c in range(4):
        assert {gate[rows[0][c]], gate[rows[1][c]]} == {"inn", "inp"}


def test_ota_plan_places_every_device_once():
    devices, plan = ota_plan()
    placed = sum(plan["pair_rows"], []) + plan["sink_rows"] + plan["mirror"] + [plan["tail"]] \
        + list(plan["casn"].values()) + list(plan["casp"].values()) + plan["cc"]
    assert sorted(placed) == sorted(d["name"] for d in devices)


def test_ota_cc_is_two_equal_units_from_t_to_f1():
    devices, plan = ota_plan()
    cc = [d for d in devices if d["name"] in plan["cc"]]
    assert len(cc) == 2 and all(d["model"] == "cap_cmim" and d["nets"] == ["f1", "t"] for d in cc)
    assert cc[0]["w"] == cc[1]["w"] and cc[0]["l"] == cc[1]["l"]


def test_ota_mirror_halves_interdigitated():
    devices, plan = ota_plan()
    nets = {d["name"]: d["nets"] for d in devices}
    side = {}
    for k, name in enumerate(plan["mirror"]):     # side of a mirror device: the q node it touches
        q = [n for n in nets[name] if n in ("q1", "q2")]
        side.setdefault(q[0], []).append(k)
    assert sorted(side) == ["q1", "q2"]
    assert sum(side["q1"]) / 2 == sum(side["q2"]) / 2 == 1.5     # 1 2 2 1 about the centre


def test_ota_sinks_interleaved():
    devices, plan = ota_plan()
    nets = {d["name"]: d["nets"] for d in devices}

    def side(name):
        return "1" if set(nets[name]) & {"f1", "s1a", "s1b"} else "2"
    order = "".join(side(n) for n in plan["sink_rows"])
    assert sorted(order) == sorted("111222")
    assert "111" not in order and "222" not in order
    # rows bottom to top: the stacks' vss ends at the bottom, their drains f1 and f2 at the top
    assert {nets[n][2] for n in plan["sink_rows"][:2]} == {"vss"}
    assert {nets[n][0] for n in plan["sink_rows"][4:]} == {"f1", "f2"}


def test_ota_plan_refuses_a_missing_pair_device():
    devices, _ = ota_plan()
    with pytest.raises(ValueError):
        ota.ota_plan([d for d in devices if d["name"] != "XM1A"])


def test_ota_route_refuses_a_short():
    import gdstk
    route = ota.Route(gdstk.Cell("t"))
    route.add(ota.METAL4, "out", 0, 0, 0.5, 10)
    route.add(ota.METAL4, "out", 0.6, 0, 1.1, 10)        # the same net may touch
    with pytest.raises(ValueError):
        route.add(ota.METAL4, "inn", 1.2, 0, 1.7, 10)    # 0.1 um from out: under M4.b


def pr_netlist():
    return netlist.read_subckt(os.path.join(ROOT, "spice", "hamic_pr.spice"), "hamic_pr")


def test_pr_roles_follow_the_nets():
    import pr
    ports, devices = pr_netlist()
    halves = pr.pr_roles(ports, devices)
    assert [h["well"] for h in halves] == ["m1", "m2", "m3"]
    for h in halves:
        assert all(d["nets"][2] == d["nets"][3] == h["well"] for d in h["pmos"])
        assert h["follower"][0][0][1] == "vdd" and h["follower"][-1][0][2] == h["gate"]
        assert h["sink"][0][0][1] == h["gate"] and h["sink"][-1][0][2] == "vss"
        assert [len(st) for st in h["follower"]] == [4, 4, 4, 4]     # the 4 x 4 composite
        assert all(d["nets"][1] == "vbpr" for st in h["sink"] for d, _, _ in st)
    assert len(halves[0]["pmos"]) == 2                                # the opposite half shares m1


def test_pr_rows_draw_every_device_once():
    import pr
    ports, devices = pr_netlist()
    _, rows = pr.pr_rows(ports, devices)
    drawn = [it[1]["name"] for _, groups in rows for _, items in groups for it in items
             if it[0] == "mos"]
    assert sorted(drawn) == sorted(d["name"] for d in devices)
    assert [name for name, _ in rows] == ["P", "F1", "F2", "F3", "F4", "S1", "S2"]
    for name, groups in rows[1:]:                                     # a vss tie at each NMOS group
        assert all(items[0] == ("ptap", "vss") for _, items in groups)


def test_pr_roles_refuse_a_well_off_its_source():
    import pr
    ports, devices = pr_netlist()
    bad = [dict(d, nets=[d["nets"][0], d["nets"][1], d["nets"][2], "vdd"]) if d["name"] == "XMP21" else d
           for d in devices]
    with pytest.raises(ValueError):
        pr.pr_roles(ports, bad)


def test_pr_wells_match_the_junction_check():
    import pr
    with pytest.raises(ValueError):
        pr.check_wells({"m1": (1.0, 1.0), "m2": (1.0, 1.0), "m3": (1.0, 1.0)})


def test_klvs_schematic_counts_the_pr_devices(tmp_path):
    dst = tmp_path / "pr.spice"
    n = klvs.lvs_schematic(os.path.join(ROOT, "spice", "hamic_pr.spice"), str(dst))
    assert n == 67                                                    # 7 PMOS, 48 + 12 NMOS
