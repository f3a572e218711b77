"""A drawn cell's extracted netlist with its schematic's .nodeset lines (make extracted):

    python3 layout/nodeset.py CELL          after  signoff extract signoff/CELL.toml CELL

reads build/extracted/CELL.spice (Magic's extraction, which signoff writes with devices and capacitors
only) and spice/CELL.spice, and writes build/extracted/CELL_nodeset.spice: the extraction with the
schematic's .nodeset lines before its .ends. signoff/hamic.toml names that file as the cell's
`extracted` netlist, so the channel's decks on the drawn hamic_pr start from the same guesses as on its
schematic (docs/design-log.md, item 58). Nothing else is changed; every node that a .nodeset names must
be a net of the extraction, or the script fails.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def nodesets(schematic, cell):
    """The .nodeset lines inside subcircuit `cell` of a netlist's text."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", schematic, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no subcircuit {cell} in the schematic")
    return [line for line in body.group(0).splitlines() if line.lower().startswith(".nodeset")]


def with_nodesets(extracted, lines, cell):
    """The extracted netlist's text with `lines` before the .ends of subcircuit `cell`."""
    m = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends\b", extracted, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no subcircuit {cell} in the extracted netlist")
    head = m.group(0).splitlines()[0].split()[2:]
    nets = set(head)
    for line in m.group(1).splitlines():
        words = line.split()
        if words and words[0][0] in "XxCcRrMmDd":
            nets.update(w for w in words[1:] if "=" not in w)
    for line in lines:
        for node in re.findall(r"v\(([^)]+)\)", line, re.I):
            if node not in nets:
                raise ValueError(f"the .nodeset names {node}, which is no net of the extracted {cell}")
    at = m.start() + m.group(0).rfind(".ends")
    return extracted[:at] + "".join(line + "\n" for line in lines) + extracted[at:]


def main(cell):
    src = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
    if not os.path.isfile(src):
        sys.exit(f"nodeset: no {src} (signoff extract signoff/{cell}.toml {cell})")
    lines = nodesets(open(os.path.join(ROOT, "spice", f"{cell}.spice")).read(), cell)
    if not lines:
        sys.exit(f"nodeset: spice/{cell}.spice has no .nodeset")
    dst = os.path.join(ROOT, "build", "extracted", f"{cell}_nodeset.spice")
    with open(dst, "w") as f:
        f.write(with_nodesets(open(src).read(), lines, cell))
    print(f"nodeset: wrote {dst} ({len(lines)} .nodeset line(s))")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: nodeset.py CELL")
    main(sys.argv[1])
