"""The input switches' floor plan (layout/switches.py): which device goes where, from the netlist."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import netlist  # noqa: E402
import switches  # noqa: E402


def plan(cell):
    ports, devices = netlist.read_subckt(os.path.join(ROOT, "spice", f"{cell}.spice"), cell)
    return switches.column_plan(ports, devices)


@pytest.mark.parametrize("cell", ["hamic_tgt", "hamic_tgt_lk"])
def test_t_switch_column(cell):
    col, inv = plan(cell)
    assert [c["dev"]["name"] for c in col] == ["XMN1", "XMN2", "XMT"]   # en rows below the enb row
    assert {c["right"] for c in col} == {"m"}                            # one strap: the middle node
    assert [c["left"] for c in col] == ["a", "b", "tie"]                 # each a port on its own pad
    assert inv["inv_n"]["name"] == "XIN" and inv["inv_p"]["name"] == "XIP"


def test_keeper_column():
    col, _ = plan("hamic_tgk")
    assert [c["dev"]["name"] for c in col] == ["XMN", "XMK", "XMP"]     # the PMOS on top, in the well
    assert [c["gate"] for c in col] == ["en", "enb", "enb"]
    assert {(c["left"], c["right"]) for c in col} == {("a", "b")}


def test_every_device_is_placed_once():
    for cell in ("hamic_tgt", "hamic_tgt_lk", "hamic_tgk"):
        ports, devices = netlist.read_subckt(os.path.join(ROOT, "spice", f"{cell}.spice"), cell)
        col, inv = switches.column_plan(ports, devices)
        drawn = sorted([c["dev"]["name"] for c in col] + [d["name"] for d in inv.values()])
        assert drawn == sorted(d["name"] for d in devices)


def test_column_refuses_what_it_cannot_draw():
    ports, devices = netlist.read_subckt(os.path.join(ROOT, "spice", "hamic_tgt.spice"), "hamic_tgt")
    no_tie = [d for d in devices if d["name"] != "XMT"]
    with pytest.raises(ValueError):                  # no device on enb
        switches.column_plan(ports, no_tie)
    bad = [dict(d, nets=["a", "en", "b", "vss"]) if d["name"] == "XMN2" else d for d in devices]
    with pytest.raises(ValueError):                  # no net common to every switch device
        switches.column_plan(ports, bad)
    no_inv = [d for d in devices if d["name"] != "XIP"]
    with pytest.raises(ValueError):
        switches.column_plan(ports, no_inv)
