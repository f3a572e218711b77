"""Readers of sign-off runs for the datasheet and its plots (measure/plots.py, measure/datasheet.py).

A run is a spec folder that signoff leaves: build/signoff/hamic/spec from `signoff run
signoff/hamic.toml`, or build/signoff/hamic.sim.BENCH/spec (or the --out folder) from `signoff sim`.
It holds values.csv (row, where, value, unit, netlist) and one folder per bench and corner
(BENCH/CORNER/, BENCH/CORNER_sample_N/) with each run's deck, logs and the files the deck wrote.

Each run is named by the command that made it and the commit of the tree it ran on, taken from:
- the option's own text, `--run DIR=NAME`; else
- provenance.txt beside the spec folder (lines `command = ...` and `commit = ...`; the Makefile's
  datasheet-runs and datasheet-schematic targets write it); else
- report.json beside the spec folder (a whole run): signoff keeps the SHA-256 of every input there;
  when every input that git tracks has the hash of its blob at HEAD, the run is HEAD's.
A run that none of these names is an error: a figure never goes out without its run.
Every reader raises on a missing file or a line it cannot parse.
"""
import csv
import hashlib
import json
import re
import subprocess
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class Run:
    """One spec folder with its name (the command and commit that made it)."""

    def __init__(self, spec, name):
        self.spec = Path(spec)
        self.name = name
        if not self.spec.is_dir():
            raise FileNotFoundError(f"no run folder {self.spec}")

    def folder(self, bench, corner):
        """The run folder of BENCH at CORNER (a corner name or CORNER_sample_N)."""
        path = self.spec / bench / corner
        if not path.is_dir():
            raise FileNotFoundError(f"no run of bench {bench} at {corner} in {self.spec}")
        return path

    def file(self, bench, corner, name):
        path = self.folder(bench, corner) / name
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing (the bench's deck writes it)")
        return path

    def has(self, bench, corner, name=None):
        path = self.spec / bench / corner
        return (path / name).is_file() if name else path.is_dir()

    def values(self):
        return read_values(self.spec / "values.csv")


def git(*args):
    return subprocess.run(["git", *args], check=True, capture_output=True, text=True).stdout.strip()


def head_commit():
    return git("rev-parse", "--short", "HEAD")


def _sha256(data):
    return hashlib.sha256(data).hexdigest()


def commit_of_report(report):
    """The short commit whose tracked files match the input hashes of a whole run's report.json."""
    inputs = json.loads(Path(report).read_text()).get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise ValueError(f"{report}: no inputs with their hashes")
    tracked = set(git("ls-files").splitlines())
    differ = []
    for path, digest in inputs.items():
        if path not in tracked:
            continue  # built files (build/gds/...): made from tracked sources
        blob = subprocess.run(["git", "show", f"HEAD:{path}"], check=True, capture_output=True).stdout
        if _sha256(blob) != digest:
            differ.append(path)
    if differ:
        raise ValueError(f"{report}: the run's inputs differ from HEAD in {', '.join(differ[:5])}; "
                         "name the run with --run DIR=NAME")
    return head_commit()


def read_provenance(path):
    fields = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, sep, value = line.partition("=")
        if not sep or not value.strip():
            raise ValueError(f"{path}:{number}: not 'key = value'")
        fields[key.strip()] = value.strip()
    for key in ("command", "commit"):
        if key not in fields:
            raise ValueError(f"{path}: no {key}")
    return fields


def name_of(spec):
    """'COMMAND at COMMIT' for a spec folder, from its provenance.txt or report.json."""
    spec = Path(spec)
    prov, report = spec.parent / "provenance.txt", spec.parent / "report.json"
    if prov.is_file():
        fields = read_provenance(prov)
        return f"{fields['command']} at {fields['commit']}"
    if report.is_file():
        config = json.loads(report.read_text()).get("name", "hamic")
        return f"signoff run signoff/{config}.toml at {commit_of_report(report)}"
    raise ValueError(f"{spec}: no provenance.txt or report.json beside it; name the run with "
                     f"--run {spec}=NAME")


def parse_run_option(text):
    """'DIR' or 'DIR=NAME' -> Run."""
    spec, sep, name = text.partition("=")
    return Run(spec, name if sep else name_of(spec))


def read_values(path):
    """values.csv -> {row: {where: value}} ('where' is a corner or 'CORNER sample N')."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing (signoff writes it at the end of a run)")
    out = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not signoff's values.csv (row, where, value, unit, netlist)")
        for number, rec in enumerate(reader, start=2):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: value {rec['value']!r} is not a number") from None
            if not rec["row"] or not rec["where"]:
                raise ValueError(f"{path}:{number}: no row or where")
            out.setdefault(rec["row"], {})[rec["where"].strip()] = value
    return out


def figures(path):
    """{name: value} of the 'name = number' lines a deck or its post printed (run.log, post.log)."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def read_raw(path):
    """An ngspice binary rawfile of real vectors -> {name: array}; names in lower case.
    Vectors of one name (a device's two flicker parts) are added together."""
    data = Path(path).read_bytes()
    names, nvars, npoints, pos, kind = [], None, None, 0, None
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise ValueError(f"{path}: the header never reaches its data")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise ValueError(f"{path}: complex data; the reader takes real vectors only")
        if key == "no. variables":
            nvars = int(line.split(":")[1])
        elif key == "no. points":
            npoints = int(line.split(":")[1])
        elif key == "variables":
            if nvars is None:
                raise ValueError(f"{path}: Variables before No. Variables")
            for _ in range(nvars):
                end = data.find(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 3:
                    raise ValueError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            kind = key
            break
    if not names or npoints is None or npoints < 1:
        raise ValueError(f"{path}: no variables or no points")
    if kind != "binary":
        raise ValueError(f"{path}: an ascii rawfile; the deck writes it with `set filetype=binary`")
    need = 8 * nvars * npoints
    if len(data) - pos < need:
        raise ValueError(f"{path}: {len(data) - pos} bytes of data, {need} expected")
    table = np.frombuffer(data, dtype="<f8", count=nvars * npoints, offset=pos).reshape(npoints, nvars)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    out = {}
    for k, name in enumerate(names):
        out[name] = out[name] + table[:, k] if name in out else table[:, k].copy()
    return out


def gds_area(path):
    """(cell, width um, height um) of the top cell of a GDS, from its bounding box (gdstk)."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing (make gds)")
    lib = gdstk.read_gds(str(path))
    tops = lib.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    box = tops[0].bounding_box()
    if box is None:
        raise ValueError(f"{path}: the top cell is empty")
    (x0, y0), (x1, y1) = box
    scale = lib.unit / 1e-6
    return tops[0].name, (x1 - x0) * scale, (y1 - y0) * scale
