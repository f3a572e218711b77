"""Write IHP SG13G2 PCells (the kit's sg13g2_pycell_lib) to one GDS, one named cell each.

Runs under the kit's KLayout Python ($PYTHON_EXE), apart from the gdstk script that places them:
    $PYTHON_EXE layout/pcell.py OUT.gds SPEC.json
SPEC.json is a list of {"name": cell name in OUT.gds, "pcell": "cmim" | "nmos" | ..., "params": {...}},
sizes as strings with units ("0.15u"), as the kit's library takes them. The PCells are made one after
the other in this one process (the signoff notes: IHP's PCells one at a time).
"""
import json
import os
import sys


def main(out_gds, spec_json):
    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [lib, os.path.join(lib, "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    sys.modules["pya"] = db          # the kit's library imports pya; klayout.db serves it headless
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

    with open(spec_json) as f:
        spec = json.load(f)
    layout = db.Layout()
    layout.dbu = 0.001
    for item in spec:
        variant = layout.create_cell(item["pcell"], "SG13_dev", item["params"])
        if variant is None:
            sys.exit(f"pcell.py: the kit made no {item['pcell']} for {item['params']}")
        if variant.bbox().empty():
            sys.exit(f"pcell.py: {item['pcell']} {item['params']} is empty")
        # a plain (static) copy under the requested name, so gdstk reads geometry, not a PCell proxy
        cell = layout.create_cell(item["name"])
        cell.copy_tree(variant)
    keep = {item["name"] for item in spec}
    for top in list(layout.top_cells()):
        if top.name not in keep:
            layout.delete_cell_rec(top.cell_index())
    layout.write(out_gds)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pcell.py OUT.gds SPEC.json")
    main(sys.argv[1], sys.argv[2])
