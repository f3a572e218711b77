"""Operating-point guard for the benches whose figures rest on ngspice's DC solution (op, ac, noise, loop,
leak, electrode).

When ngspice cannot find an operating point it says "Transient op started" in its log and takes the end of
a short transient instead; at the channel's TOhm nodes (x, y and the pseudo-resistors' inner nodes) that
state is not a DC solution, and every figure taken from it is wrong (design review R9). Such a run must
fail, not print: the deck writes its figures to a file, and this script prints them only if the run's log
(run.log in $SIGNOFF_DIR, as signoff writes it) shows a DC solution found without the fallback.

    python3 -m measure.dc op.txt     # checks run.log, then prints the figures of op.txt
"""
import argparse
import math
import re
import sys

from measure import wrdata

FALLBACK = re.compile(r"transient op started", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FellBack(RuntimeError):
    """The simulator's operating point fell back to its transient start."""


def require_dc(log="run.log"):
    """Raise FellBack if the run's log shows the transient fallback; FileNotFoundError if it is missing."""
    with open(wrdata.run_file(log), errors="replace") as handle:
        text = handle.read()
    if FALLBACK.search(text):
        raise FellBack("the operating point fell back to ngspice's transient start; no figure printed")


def figures(path):
    """The `name = number` lines of a file the deck wrote; any other non-empty line is an error."""
    out = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = FIGURE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: not a 'name = number' line: {line.strip()}")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {match.group(1)} is not finite")
            out[match.group(1)] = value
    if not out:
        raise ValueError(f"{path}: no figures")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="figures written by the deck in its run folder")
    args = parser.parse_args(argv)
    try:
        require_dc()
    except FellBack as err:
        print(f"dc: {err}")
        return 1
    for name, value in figures(wrdata.run_file(args.file)).items():
        wrdata.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
