"""The table of results at tt from `make sim`: every row of the sign-off configuration whose bench ran,
with its limit and the figure that `signoff sim ... --corner tt` printed.

Reads the configuration (signoff/hamic.toml and the limits file it includes) and the outputs of the
bench runs: 'BENCH tt: name=value, ...' for the nominal run and 'BENCH tt mismatch: name=lo..hi(sigma s),
...' for the mismatch samples, which rows with `samples` take. A row whose figure is missing from its
bench's output is printed as 'missing' and makes the exit status 1.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

LINE = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
RANGE = re.compile(r"^(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")


def rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def figures(paths):
    """({bench: {name: value}} of the nominal runs, {bench: {name: (lo, hi, sigma)}} of the mismatch
    samples), from signoff sim outputs at tt."""
    nominal, sampled = {}, {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            m = LINE.match(line.strip())
            if not m or m.group(2) != "tt":
                continue
            for item in m.group(4).split(", "):
                name, _, value = item.strip().partition("=")
                if m.group(3):
                    r = RANGE.match(value.strip())
                    if r:
                        sampled.setdefault(m.group(1), {})[name.strip()] = tuple(float(g) for g in r.groups())
                    continue
                try:
                    nominal.setdefault(m.group(1), {})[name.strip()] = float(value)
                except ValueError:
                    continue
    return nominal, sampled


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
    nominal, sampled = figures(args.outputs)
    missing = 0
    print("| row | figure | limit | tt |")
    print("|---|---|---|---|")
    for row in rows(args.config):
        bench, _, name = row["figure"].partition(".")
        if bench not in nominal and bench not in sampled:
            continue
        if "samples" in row:
            got = sampled.get(bench, {}).get(name)
            text = f"{got[0]:.4g} to {got[1]:.4g} (sigma {got[2]:.3g}, {row['samples']} samples)" if got else None
        else:
            got = nominal.get(bench, {}).get(name)
            text = f"{got:.4g}" if got is not None else None
        if text is None:
            text = "missing"
            missing += 1
        print(f"| {row['name']} | {row['figure']} | {limit(row)} | {text} |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
