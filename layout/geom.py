"""IHP SG13G2 layers and the few drawing helpers the layout script uses (rectangles on the 5 nm grid,
via arrays, port pins and labels). Layer numbers: the kit's layer map (libs.tech/klayout/tech)."""
import math

import gdstk

GRID = 0.005                       # um, the kit's manufacturing grid

# (layer, datatype) of drawing; pins are datatype 2 and port text datatype 25 on the same layer
ACTIV, GATPOLY, CONT, NSD, METAL1, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0)
METAL2, VIA1, METAL3, VIA2, NWELL = (10, 0), (19, 0), (30, 0), (29, 0), (31, 0)
VIA3, METAL4, VIA4, METAL5, MIM = (49, 0), (50, 0), (66, 0), (67, 0), (36, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# cut rules (size, space, least enclosure by the metals on both sides), from the kit's DRC deck:
# Cont 0.16 / 0.18; Via1..Via4 0.19 / 0.22 (Vn.a, Vn.b), 0.29 in arrays over 3 x 3 (Vn.b1);
# TopVia1 0.42 / 0.42 (TV1.a, TV1.b), enclosed 0.10 by Metal5 (TV1.c) and 0.42 by TopMetal1 (TV1.d).
# The enclosures used here are larger.
CUTS = {
    "via1": (VIA1, 0.19, 0.30, 0.06),
    "via3": (VIA3, 0.19, 0.30, 0.10),
    "via4": (VIA4, 0.19, 0.30, 0.10),
    "topvia1": (TOPVIA1, 0.42, 0.48, 0.45),
}


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on (layer, datatype), corners snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def cut_array(cell, kind, x0, y0, x1, y1):
    """An array of cuts of `kind` filling the overlap x0..x1, y0..y1 of the two metals it joins,
    kept `enclosure` inside it; at least one cut, or the overlap is too small (an error)."""
    layer, size, space, enc = CUTS[kind]
    pitch = size + space
    nx = int(math.floor((x1 - x0 - 2 * enc + space) / pitch + 1e-9))
    ny = int(math.floor((y1 - y0 - 2 * enc + space) / pitch + 1e-9))
    if nx < 1 or ny < 1:
        raise ValueError(f"{kind}: overlap {x1 - x0:.3f} x {y1 - y0:.3f} um holds no cut")
    sx = snap((x0 + x1) / 2 - (nx * pitch - space) / 2)
    sy = snap((y0 + y1) / 2 - (ny * pitch - space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * pitch, sy + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return nx * ny


def pin(cell, layer, name, x0, y0, x1, y1):
    """A port: the pin shape (datatype 2) over drawn metal, and its name as text (datatype 25)
    at the pin's centre, in the top cell."""
    rect(cell, (layer[0], 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=25))
