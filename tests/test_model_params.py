"""Tests of the model's parameter generator (model/params.py) and the model bench's table reader, on
inputs whose answers are known in closed form."""
import importlib.util
from pathlib import Path

import pytest

from measure import model_bench

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("params", ROOT / "model" / "params.py")
params = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(params)


@pytest.mark.parametrize("sw, sf", [(2.2e-24, 8.9e-21), (1.6e-29, 7.2e-29), (0.0, 1e-12), (1e-16, 0.0)])
def test_two_point_solves_white_plus_flicker(sw, sf):
    """S(f) = Sw + Sf / f (EF = 1) through two points gives Sw and Sf back."""
    def s(f):
        return sw + sf / f
    for f1, f2 in ((1.0, 1e5), (1.0, 1e3), (10.0, 1e4)):
        got_w, got_f = params.two_point(s(f1), s(f2), f1, f2)
        assert got_w == pytest.approx(sw, rel=1e-9, abs=1e-40)
        assert got_f == pytest.approx(sf, rel=1e-9, abs=1e-40)


def test_white_flicker_clips_round_off_below_zero():
    """A flat spectrum with round-off gives no negative flicker."""
    w, f = params.white_flicker(1e-16 * (1 - 1e-12), 1e-16, 1.0, 1e5)
    assert f == 0.0 and w == pytest.approx(1e-16)


def dev(name, d, g, s, b="vss", model="sg13_lv_nmos"):
    return [name, d, g, s, b, model]


def test_group_follows_a_stack_of_fingers_either_way_round():
    """A three-high stack drawn as fingers, some with drain and source swapped (as an extraction
    writes them), is found from its top node; its inner nodes are the ones between; devices on
    other gates or other stacks are left out."""
    devs = [
        dev("x0", "f1", "vbn", "s1a"), dev("x1", "s1a", "vbn", "f1"),
        dev("x2", "s1a", "vbn", "s1b"), dev("x3", "s1b", "vbn", "s1a"),
        dev("x4", "s1b", "vbn", "vss"), dev("x5", "vss", "vbn", "s1b"),
        dev("x6", "f2", "vbn", "s2a"),                        # the other stack
        dev("x7", "out", "vbnc", "f1"),                       # the cascode: another gate
        dev("x8", "f1", "inp", "t", "t", "sg13_lv_pmos"),     # the pair's device on f1
    ]
    found, inner = params.group(devs, ("vbn",), "f1", ("vss",))
    assert sorted(d[0] for d in found) == ["x0", "x1", "x2", "x3", "x4", "x5"]
    assert inner == {"s1a", "s1b"}


def test_aggregate_sums_fingers_as_magnitudes():
    """Currents and gm of swapped fingers add as magnitudes; the gate current keeps its sign."""
    op = {"pairx_x0_gm": 1e-5, "pairx_x1_gm": -1e-5, "pairx_x0_ids": 1e-6, "pairx_x1_ids": -1e-6,
          "pairx_x0_cgg": 1e-13, "pairx_x1_cgg": 1e-13, "pairx_x0_ige": 2e-12, "pairx_x1_ige": 3e-12,
          "pairx_x0_sigs": 1e-30, "pairx_x1_sigs": 2e-30, "pairx_x0_sigd": 3e-30, "pairx_x1_sigd": 4e-30,
          "pairy_x2_gm": 2e-5, "pairy_x2_ids": 2e-6, "pairy_x2_cgg": 2e-13, "pairy_x2_ige": 5e-12,
          "pairy_x2_sigs": 1e-30, "pairy_x2_sigd": 1e-30, "tail_x9_ids": -8e-6}
    got = params.aggregate(op)
    assert got["pair_x_gm"] == pytest.approx(2e-5)
    assert got["pair_x_ids"] == pytest.approx(2e-6)
    assert got["pair_x_ige"] == pytest.approx(5e-12)
    assert got["pair_x_shot"] == pytest.approx(1e-29)
    assert got["pair_y_gm"] == pytest.approx(2e-5)
    assert got["tail_ids"] == pytest.approx(8e-6)


def test_read_params_takes_values_and_leaves_comments(tmp_path):
    table = tmp_path / "params_tt.txt"
    table.write_text("# generated\n\ngm1 = 1.2e-4  # S, a comment = with an equals sign\nrx = 3e9\n")
    assert model_bench.read_params(table) == {"gm1": 1.2e-4, "rx": 3e9}
    table.write_text("gm1 1.2e-4\n")
    with pytest.raises(ValueError):
        model_bench.read_params(table)
