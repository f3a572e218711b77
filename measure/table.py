"""The table of results at tt from `make sim`: every row of the sign-off configuration whose bench ran,
with its limit and the figure that `signoff sim ... --corner tt` printed.

Reads the configuration (signoff/hamic.toml and the limits file it includes) and the outputs of the
bench runs (lines 'BENCH tt: name=value, ...'). A row whose figure is missing from its bench's output is
printed as 'missing' and makes the exit status 1.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

LINE = re.compile(r"^(\w+) (\w+)(?: sample (\d+))?: (.*)$")


def rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def figures(paths):
    """{bench: {name: [values]}} from signoff sim outputs at tt (all samples)."""
    out = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            m = LINE.match(line.strip())
            if not m or m.group(2) != "tt":
                continue
            bench = out.setdefault(m.group(1), {})
            for item in m.group(4).split(","):
                name, _, value = item.strip().partition("=")
                try:
                    bench.setdefault(name.strip(), []).append(float(value))
                except ValueError:
                    continue
    return out


def limit(row):
    lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if lo is not None and hi is not None:
        text = f"{lo:g} to {hi:g}"
    elif lo is not None:
        text = f">= {lo:g}"
    else:
        text = f"<= {hi:g}"
    return f"{text} {unit}".strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outputs", nargs="+")
    parser.add_argument("--config", default="signoff/hamic.toml")
    args = parser.parse_args(argv)
    got = figures(args.outputs)
    missing = 0
    print("| row | figure | limit | tt |")
    print("|---|---|---|---|")
    for row in rows(args.config):
        bench, _, name = row["figure"].partition(".")
        if bench not in got:
            continue
        values = got[bench].get(name)
        if not values:
            text = "missing"
            missing += 1
        elif len(values) == 1:
            text = f"{values[0]:.4g}"
        else:
            text = f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"
        print(f"| {row['name']} | {row['figure']} | {limit(row)} | {text} |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
