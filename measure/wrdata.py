"""Reader for ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`.

The first line names the columns: the scale, then each vector; a complex vector takes two columns of the
same name (real, imaginary). Anything else is an error: a bench that wrote a malformed file has failed.
"""
import os

import numpy as np


def read(path):
    """Return {name: array} for the file at `path`, names in lower case; the scale is under its own
    name (time, frequency)."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError as err:
                raise ValueError(f"{path}:{number}: not a number: {err}") from None
    if len(header) < 2:
        raise ValueError(f"{path}: no vector names in the first line")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    out = {}
    col = 0
    while col < len(header):
        name = header[col]
        if col + 1 < len(header) and header[col + 1] == name:
            out[name.lower()] = data[:, col] + 1j * data[:, col + 1]
            col += 2
        else:
            out[name.lower()] = data[:, col]
            col += 1
    return out


def run_file(name):
    """Path of a file that the deck wrote in its run folder ($SIGNOFF_DIR, or the current folder)."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def emit(name, value, fmt="{:.6g}"):
    """Print one figure in the form signoff reads: `name = number`."""
    if not np.isfinite(value):
        raise ValueError(f"figure {name} is not finite: {value}")
    print(f"{name} = {fmt.format(value)}")
