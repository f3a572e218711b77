"""Tests of the sequencer's reductions (measure/cosim.py, measure/flow.py) on synthetic data."""
import json

import numpy as np
import pytest

from measure import cosim, flow

VDD = 1.2


def pulses(t, spans, ramp=10e-9):
    """0 / VDD waveform on t, high over each (on, off) span, with linear edges of `ramp`."""
    v = np.zeros_like(t)
    for on, off in spans:
        v = np.maximum(v, VDD * np.clip(np.minimum((t - on) / ramp, (off - t) / ramp), 0, 1))
    return v


def sequence_waves(dead=52e-6, hold_late=1e-6, kick=0.0):
    """The waveform of the cosim bench, idealised: MEA, CC and TEST made from IDLE in turn, each with its
    reset window, then TEST toggling 0 / 15 and 0 / 1 at 500 Hz onto an ideal inverting channel."""
    ms = 1e-3
    t = np.union1d(np.linspace(0, 29 * ms, 290001),
                   np.linspace(0.0745 * ms, 0.1745 * ms, 20001))
    mk = [0.0745 * ms, 5.5 * ms + dead, 11.0 * ms + dead]
    brk = [5.5 * ms, 11.0 * ms]
    d = {"time": t}
    d["v(en_mea)"] = pulses(t, [(mk[0], brk[0])])
    d["v(en_ref)"] = pulses(t, [(mk[0], brk[0]), (mk[1], brk[1])])
    d["v(en_we)"] = pulses(t, [(mk[1], brk[1]), (mk[2], 30 * ms)])
    d["v(en_cc)"] = d["v(en_we)"]
    d["v(en_tst)"] = pulses(t, [(mk[2], 30 * ms)])
    d["v(en_rst)"] = pulses(t, [(-1, mk[0] + 5 * ms), (brk[0], mk[1] + 5 * ms), (brk[1], mk[2] + 5 * ms)])
    d["v(en_hld)"] = pulses(t, [(-1, mk[0] - 1e-6), (brk[0] + hold_late, mk[1] - 1e-6),
                                (brk[1] + hold_late, mk[2] - 1e-6)])
    start = mk[2] + 5 * ms + 2e-6
    code = np.zeros_like(t)
    for k in range(6):
        on = start + (2 * k + 1) * ms
        code += (15 if k < 3 else 1) * pulses(t, [(on, on + ms)]) / VDD
    d["v(code)"] = code
    d["v(col)"] = 0.5 - 4.2e-3 * code
    d["v(xdut.xafe.out)"] = d["v(col)"]
    d["v(xdut.vref)"] = np.full_like(t, 0.5)
    bump = kick * np.exp(-np.clip(t - mk[0], 0, None) / 20e-6) * (t >= mk[0])
    d["v(mea)"] = 0.2 + bump
    d["v(we)"] = np.full_like(t, 0.2)
    d["v(cell)"] = np.full_like(t, 0.2)
    return d


def test_cosim_reduction_reads_the_sequence():
    f = cosim.reduce(sequence_waves())
    assert f["ratio"] == pytest.approx(15.0, rel=1e-4)
    assert f["dead_us"] == pytest.approx(52.0, abs=0.2)   # on a 0.1 us grid
    assert f["overlap_ns"] == 0
    assert f["mixed_sets_ns"] == 0
    assert f["rst_off_at_make"] == 0
    assert f["code_in_reset"] == 0
    assert f["kick_mea_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["kick_cc_mv"] == pytest.approx(0.0, abs=1e-9)


def test_cosim_reduction_sees_a_kick_and_an_overlap():
    f = cosim.reduce(sequence_waves(kick=10e-3, hold_late=-3e-6))
    # 1 us means of a 10 mV, 20 us decay just after the make
    assert 9.0 < f["kick_mea_mv"] < 10.0
    assert f["overlap_ns"] == pytest.approx(6000, abs=500)   # 3 us at each of two breaks


def test_cosim_reduction_refuses_a_run_where_the_logic_never_moved():
    d = sequence_waves()
    for name in ("v(en_rst)", "v(en_hld)", "v(en_mea)", "v(en_we)", "v(en_cc)", "v(en_ref)", "v(en_tst)"):
        d[name] = np.zeros_like(d["time"])
    with pytest.raises(ValueError):
        cosim.reduce(d)


def test_cosim_sees_a_library_that_did_not_load():
    assert cosim.load_failed("d_cosim failed to load simulation binary.")
    assert not cosim.load_failed("Transient op finished successfully")


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
{items}
 </items>
</report-database>
"""


def item(cat):
    return f"  <item>\n   <category>'{cat}'</category>\n   <cell>hamic_seq</cell>\n  </item>"


def flow_tree(tmp_path, setup=797.16, hold=0.0695, kit_items=(), minimal_items=("M1.j/k", "TM1.c/d"),
              finish_slack=None, route=""):
    base = tmp_path / "flow"
    rep = base / "reports" / "ihp-sg13g2" / "hamic_seq" / "base"
    log = base / "logs" / "ihp-sg13g2" / "hamic_seq" / "base"
    rep.mkdir(parents=True)
    log.mkdir(parents=True)
    (log / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
        "finish__design__die__area": 31145.2, "finish__design__instance__area__stdcell": 9979.2}))
    slack = setup if finish_slack is None else finish_slack
    (rep / "6_finish.rpt").write_text(f"finish report_worst_slack\n-----\nworst slack max {slack:.2f}\n")
    (rep / "5_route_drc.rpt").write_text(route)
    (rep / "6_drc.lyrdb").write_text(LYRDB.format(items="\n".join(item(c) for c in minimal_items)))
    kit = tmp_path / "kit.lyrdb"
    kit.write_text(LYRDB.format(items="\n".join(item(c) for c in kit_items)))
    return base, kit


def test_flow_figures_from_the_reports(tmp_path):
    base, kit = flow_tree(tmp_path)
    f = flow.figures(base, kit)
    assert f["setup_slack_ns"] == pytest.approx(797.16)
    assert f["hold_slack_ns"] == pytest.approx(0.0695)
    assert f["drc_violations"] == 0
    assert f["route_drc_violations"] == 0
    assert f["density_markers"] == 2
    assert f["area_um2"] == pytest.approx(31145.2)


def test_flow_counts_violations(tmp_path):
    route = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n" \
            "violation type: Metal2.Spacing\n  srcs: net3\n"
    base, kit = flow_tree(tmp_path, kit_items=("M1.b", "M1.b", "V1.a"), route=route)
    f = flow.figures(base, kit)
    assert f["drc_violations"] == 3
    assert f["route_drc_violations"] == 2


def test_flow_refuses_missing_or_inconsistent_reports(tmp_path):
    base, kit = flow_tree(tmp_path, finish_slack=12.0)
    with pytest.raises(ValueError):
        flow.figures(base, kit)
    (base / "reports" / "ihp-sg13g2" / "hamic_seq" / "base" / "6_finish.rpt").unlink()
    with pytest.raises(OSError):
        flow.figures(base, kit)
    assert flow.main(["--work", str(tmp_path / "nowhere"), "--kit-db", str(kit)]) == 1


def test_cosim_reduction_sees_two_sets_on_together():
    d = sequence_waves()
    t = d["time"]
    # make before break at MEA to CC: CC's set closes 1 us before MEA's opens
    early = pulses(t, [(5.5e-3 - 1e-6, 5.5e-3)])
    for name in ("v(en_we)", "v(en_cc)"):
        d[name] = np.maximum(d[name], early)
    f = cosim.reduce(d)
    assert f["mixed_sets_ns"] == pytest.approx(1000, abs=300)   # on a 0.1 us grid
