"""Figures of the sequencer's OpenROAD flow (flow bench, `make flow`), each from the flow's own reports.

- setup_slack_ns, hold_slack_ns: worst slack over the flow's corners (slow and fast Liberty), from the
  final report's metrics (6_report.json: finish__timing__setup__ws, finish__timing__hold__ws); the setup figure
  must agree with 'worst slack max' in 6_finish.rpt;
- drc_violations: markers of the kit's KLayout deck (run_drc.py, main and extra rules, density left out)
  on the final GDS, counted as the items of its report database;
- route_drc_violations: the detailed router's own count (5_route_drc.rpt, one marker a violation block);
- density_markers: the global density rules of the flow's minimal deck (6_drc.lyrdb): a block is filled
  at the chip's level, where the density rules apply; printed, judged by no row;
- area_um2, cell_area_um2: the die's area and the standard cells' area (6_report.json).
A missing report, or one without the line or key that a figure comes from, is an error: nothing is
printed for it and the script exits non-zero.
"""
import argparse
import json
import re
import sys
from pathlib import Path

DENSITY = re.compile(r"^'?(AFil\.g|GFil\.g|M\dFil\.h|M\d\.j|TM\d\.c)")


def metric(metrics, key):
    if key not in metrics:
        raise ValueError(f"6_report.json has no {key}")
    return float(metrics[key])


def lyrdb_items(path):
    """(item count, {category: count}) of a KLayout report database."""
    text = Path(path).read_text()
    if "<report-database>" not in text:
        raise ValueError(f"{path}: not a KLayout report database")
    counts = {}
    for item in re.findall(r"<item>(.*?)</item>", text, re.S):
        cat = re.search(r"<category>(.*?)</category>", item, re.S)
        name = cat.group(1).strip() if cat else "?"
        counts[name] = counts.get(name, 0) + 1
    return sum(counts.values()), counts


def route_drc(path):
    """Violations in the detailed router's report: each starts with a 'violation type' line."""
    text = Path(path).read_text()
    return len(re.findall(r"^\s*violation type", text, re.M | re.I))


def figures(work, kit_db):
    base = Path(work)
    rep = base / "reports" / "ihp-sg13g2" / "hamic_seq" / "base"
    log = base / "logs" / "ihp-sg13g2" / "hamic_seq" / "base"
    metrics = json.loads((log / "6_report.json").read_text())
    out = {
        "setup_slack_ns": metric(metrics, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(metrics, "finish__timing__hold__ws"),
        "area_um2": metric(metrics, "finish__design__die__area"),
        "cell_area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
    }
    finish = (rep / "6_finish.rpt").read_text()
    m = re.search(r"^worst slack max\s+(\S+)", finish, re.M)
    if not m:
        raise ValueError("6_finish.rpt has no 'worst slack max' line")
    if abs(float(m.group(1)) - out["setup_slack_ns"]) > 0.01:
        raise ValueError(f"6_finish.rpt's worst slack {m.group(1)} differs from the metrics' "
                         f"{out['setup_slack_ns']}")
    total, cats = lyrdb_items(kit_db)
    out["drc_violations"] = total
    for name, n in sorted(cats.items()):
        print(f"kit deck: {n} x {name}")
    out["route_drc_violations"] = route_drc(rep / "5_route_drc.rpt")
    _, minimal = lyrdb_items(rep / "6_drc.lyrdb")
    out["density_markers"] = sum(n for c, n in minimal.items() if DENSITY.match(c))
    # the minimal deck's other rules are a subset of the kit's deck, which is the one judged
    for name, n in sorted(minimal.items()):
        if not DENSITY.match(name):
            print(f"minimal deck: {n} x {name}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow", help="the flow's WORK_HOME")
    parser.add_argument("--kit-db", required=True, help="report database of the kit's DRC deck")
    args = parser.parse_args(argv)
    try:
        got = figures(args.work, args.kit_db)
    except (OSError, ValueError, json.JSONDecodeError) as err:
        print(f"flow: {err}")
        return 1
    for name in ("setup_slack_ns", "hold_slack_ns", "drc_violations", "route_drc_violations",
                 "density_markers", "area_um2", "cell_area_um2"):
        value = got[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
