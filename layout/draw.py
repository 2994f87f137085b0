"""Layers and drawing helpers shared by the block layout scripts (gdstk, IHP SG13G2 layer numbers)."""
import gdstk

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
THICK_OXIDE, MIM = (44, 0), (36, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
VIA = 0.19


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def vias(cell, layer, x0, y0, x1, y1, pitch=0.5, size=VIA):
    """Fills a box with vias at the given pitch, centred in it."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for c in range(columns):
        for r in range(rows):
            rect(cell, layer, left + c * pitch, bottom + r * pitch, left + c * pitch + size, bottom + r * pitch + size)


def port(cell, layer, name, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, (layer[0], 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=25))


def contact_row(cell, x0, y0, x1, y1, keep_out=0.0, overhang=0.05, margin=0.16):
    """Metal1 over a tie's Activ strip, overhang beyond it, and one row of contacts along it at a 0.5 um pitch,
    centred, as many as fit in the length less keep_out at both ends and margin."""
    rect(cell, METAL1, x0 - overhang, y0 - overhang, x1 + overhang, y1 + overhang)
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0 if horizontal else y1 - y0) - 2 * keep_out
    count = int((length - margin) / 0.5) + 1
    for n in range(count):
        at = (x0 if horizontal else y0) + keep_out + (length - (count - 1) * 0.5 - 0.16) / 2 + n * 0.5
        if horizontal:
            rect(cell, CONT, at, (y0 + y1) / 2 - 0.08, at + 0.16, (y0 + y1) / 2 + 0.08)
        else:
            rect(cell, CONT, (x0 + x1) / 2 - 0.08, at, (x0 + x1) / 2 + 0.08, at + 0.16)


def substrate_tie(cell, x0, y0, x1, y1, keep_out=0.0):
    """A ptap strip on VSS: pSD over Activ, a row of contacts, Metal1 over all."""
    rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect(cell, ACTIV, x0, y0, x1, y1)
    contact_row(cell, x0, y0, x1, y1, keep_out)


def well_tie(cell, x0, y0, x1, y1, keep_out=0.0):
    """An ntap strip on the well's supply: Activ with no pSD, NWell 0.31 um around it, contacts and Metal1 as in
    substrate_tie."""
    rect(cell, NWELL, x0 - 0.31, y0 - 0.31, x1 + 0.31, y1 + 0.31)
    rect(cell, ACTIV, x0, y0, x1, y1)
    contact_row(cell, x0, y0, x1, y1, keep_out)


def well_contacts(cell, x0, y0, x1, y1):
    """An ntap strip inside a well that the caller draws: Activ with no pSD, Metal1 flush with it, and contacts
    0.07 um further from the ends than substrate_tie's (Cnt.c at any length)."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    contact_row(cell, x0, y0, x1, y1, overhang=0.0, margin=0.3)


def via_stack(cell, x, y, lower, upper, size=0.6):
    """A square pad on every metal from lower to upper (indices into METALS) with one via between each pair,
    centred on (x, y)."""
    half = size / 2
    for level in range(lower, upper + 1):
        rect(cell, METALS[level], x - half, y - half, x + half, y + half)
    for level in range(lower, upper):
        rect(cell, VIAS[level], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# Straps of the kit's MOS cells: bar widths, spaces and the drawing grid
BAR, SPACE, GATE_BAR = 0.5, 0.3, 0.4
HALF = 0.15
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    rect(cell, layer, snap(x0), snap(y0), snap(x1), snap(y1))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def bounds(cell, layer):
    """Bounding boxes of a device cell's shapes on one layer, duplicates dropped, left to right."""
    found = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.get_polygons(layer=layer[0], datatype=layer[1])}
    return sorted(found)


def link(cell, x, *bars):
    """Joins Metal1 bars of one net by a Metal2 line across them."""
    ys = [(bar[1] + bar[3]) / 2 for bar in bars]
    for y in ys:
        via(cell, VIA1, x, y)
    box(cell, METAL2, x - HALF, min(ys) - HALF, x + HALF, max(ys) + HALF)


def mos(top, cell, x, y, flip=False, gate="d"):
    """Places a MOS cell with its diffusion's lower left corner at (x, y) and straps it: the source strips to a bar
    above the fingers (below when flipped), the drain strips to a bar on the other side, and the gates to a poly
    bar beyond the drain bar (gate="d") or the source bar (gate="s"). Returns the three bars and the width."""
    strips, polys = bounds(cell, METAL1), bounds(cell, GATPOLY)
    finger = strips[0][3] - strips[0][1]
    top.add(gdstk.Reference(cell, (x, y + finger) if flip else (x, y), x_reflection=flip))

    def place(layer, u0, v0, u1, v1):
        if flip:
            v0, v1 = finger - v1, finger - v0
        box(top, layer, x + u0, y + v0, x + u1, y + v1)
        return (snap(x + u0), snap(y + v0), snap(x + u1), snap(y + v1))

    # Only one side's strips reach each bar, so both bars may span the whole device
    bars = {}
    for name, chosen, v0, v1 in (("s", strips[0::2], finger, finger + SPACE + BAR), ("d", strips[1::2], -SPACE - BAR, 0)):
        for strip in chosen:
            place(METAL1, strip[0], v0, strip[2], v1)
        bars[name] = place(METAL1, strips[0][0], v0 + SPACE if name == "s" else v0, strips[-1][2],
                           v1 if name == "s" else v1 - SPACE)

    reach = SPACE + BAR + SPACE + GATE_BAR
    v0, v1 = (-reach, -reach + GATE_BAR) if gate == "d" else (finger + reach - GATE_BAR, finger + reach)
    for poly in polys:
        place(GATPOLY, poly[0], min(v0, poly[1]), poly[2], max(v1, poly[3]))
    u0, u1 = polys[0][0], polys[-1][2]
    if u1 - u0 < 0.8:
        u0, u1 = (u0 + u1) / 2 - 0.4, (u0 + u1) / 2 + 0.4
    place(GATPOLY, u0, v0, u1, v1)
    count = int((u1 - u0 - 0.3) / 0.5) + 1
    left = (u0 + u1) / 2 - (count - 1) * 0.25
    for n in range(count):
        place(CONT, left + n * 0.5 - 0.08, (v0 + v1) / 2 - 0.08, left + n * 0.5 + 0.08, (v0 + v1) / 2 + 0.08)
    bars["g"] = place(METAL1, u0, v0, u1, v1)
    bars["width"] = strips[-1][2] + 0.07
    return bars
