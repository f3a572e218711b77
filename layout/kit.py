"""Helpers shared by the layout drawers: the kit's PCells made under its KLayout Python, shapes read
back from them, and a cell written to GDS. Imported by layout/hamic_layout.py, layout/tg.py and
layout/switches.py (it imports none of them)."""
import json
import os
import subprocess
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def um(v):
    """A size in um as the kit's PCells take it ('57.68u')."""
    return f"{round(v, 4):g}u"


def make_pcells(items):
    """{name: gdstk.Cell} for [(name, pcell, params)], made by the kit's library under $PYTHON_EXE."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("hamic_layout: PYTHON_EXE (the kit's KLayout Python) is not set")
    with tempfile.TemporaryDirectory() as tmp:
        spec = os.path.join(tmp, "spec.json")
        gds = os.path.join(tmp, "pcells.gds")
        with open(spec, "w") as f:
            json.dump([{"name": n, "pcell": p, "params": q} for n, p, q in items], f)
        subprocess.run([python, os.path.join(ROOT, "layout", "pcell.py"), gds, spec], check=True)
        lib = gdstk.read_gds(gds)
    cells = {c.name: c for c in lib.cells}
    return {n: cells[n] for n, _, _ in items}


def bbox_of(cell, layer):
    """Bounding box (x0, y0, x1, y1) of a cell's shapes on one layer."""
    pts = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    if not pts:
        raise ValueError(f"{cell.name} has nothing on {layer}")
    return (min(b[0][0] for b in pts), min(b[0][1] for b in pts),
            max(b[1][0] for b in pts), max(b[1][1] for b in pts))


def rects_of(cell, layer):
    return sorted(tuple(v for pt in p.bounding_box() for v in pt)
                  for p in cell.polygons if (p.layer, p.datatype) == layer)


def write(cell, subcells, out_dir):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell, *subcells)
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"{cell.name}.gds")
    lib.write_gds(path)
    return path
