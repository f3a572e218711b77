"""The README's table of results, from a whole sign-off run's values (signoff writes
build/signoff/hamic/spec/values.csv on every `signoff run signoff/hamic.toml`).

    python3 -m measure.results [build/signoff/hamic/spec/values.csv]

Prints one markdown row a [[spec]] row of the configuration (signoff/hamic.toml and the limits file it
includes), in its order: the limit, then the figure at each of the five corners. A row run on mismatch
samples, or at several supply and temperature points (`at`), shows the range of its values at that
corner (lo to hi, N values); a row that has no value at a
corner shows 'no value'; a corner the row does not run at stays empty. The netlist column says whether
any value came from extracted leaves.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

from measure.runs import CORNERS
from measure.table import rows


def limit(row):
    lo, hi = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    text = (f"{lo:g} to {hi:g}" if lo is not None and hi is not None
            else f">= {lo:g}" if lo is not None else f"<= {hi:g}")
    return f"{text} {unit}".strip()


def read(path):
    """{row: {corner: [values]}}, {row: netlists}."""
    values, netlists = {}, {}
    with open(path, newline="") as handle:
        for rec in csv.DictReader(handle):
            corner = rec["where"].split()[0]
            values.setdefault(rec["row"], {}).setdefault(corner, []).append(float(rec["value"]))
            netlists.setdefault(rec["row"], set()).add(rec["netlist"])
    return values, netlists


def cell(row, corner, got):
    # a row with mismatch samples and no corners runs at typical only, as signoff runs it
    corners = row.get("corners", ["tt"] if row.get("samples") else list(CORNERS))
    if corner not in corners:
        return ""
    vals = got.get(corner)
    if not vals:
        return "no value"
    if row.get("samples") or row.get("at"):
        return f"{min(vals):.4g} to {max(vals):.4g} ({len(vals)})"
    return f"{vals[0]:.4g}"


def table(config, path):
    values, netlists = read(path)
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows(config):
        got = values.get(row["name"], {})
        tag = " (stretch)" if row.get("stretch") else ""
        nets = ", ".join(sorted(netlists.get(row["name"], {"none"})))
        lines.append(f"| {row['name']}{tag} | {limit(row)} | "
                     + " | ".join(cell(row, c, got) for c in CORNERS) + f" | {nets} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/signoff/hamic/spec/values.csv")
    parser.add_argument("--config", default="signoff/hamic.toml")
    args = parser.parse_args(argv)
    print(table(args.config, args.values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
