"""Read a leaf cell's devices from its SPICE subcircuit in spice/, so the layout is drawn at the sizes
that the schematic (and LVS) holds: a size change in the netlist is redrawn, never copied by hand."""
import re

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """A SPICE number ('57.68u', '2', '0.13u') as a float in SI units."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def read_subckt(path, name):
    """(ports, devices) of subcircuit `name` in `path`. A device is a dict: name, nets (list),
    model, and its parameters as floats (w, l in um; ng and m as numbers)."""
    lines = []
    with open(path) as f:
        for raw in f:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif key == ".ends" and inside:
            return ports, devices
        elif inside and key.startswith("x"):
            params = {}
            rest = []
            for w in words[1:]:
                if "=" in w:
                    k, v = w.split("=", 1)
                    params[k.lower()] = value(v)
                else:
                    rest.append(w)
            dev = {"name": words[0], "nets": rest[:-1], "model": rest[-1]}
            for k, v in params.items():
                dev[k] = v * 1e6 if k in ("w", "l") else v
            devices.append(dev)
    raise ValueError(f"no subcircuit {name} in {path}")
