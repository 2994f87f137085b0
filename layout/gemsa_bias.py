"""GEMSA bias: the 1 uA reference diodes, their cascoded copy and the VBP unit, drawn around the kit's MOS cells."""
import sys

import gdstk

from draw import CONT, GATPOLY, METAL1, METAL2, NWELL, VIA, VIA1
from draw import port, rect, substrate_tie, vias, well_tie

DEVICES = {
    "gemsa_bias_mirror": ("nmos", {"w": "1u", "l": "4u", "ng": "1"}),  # half of XMD or XMN
    "gemsa_bias_mirror_dummy": ("nmos", {"w": "1u", "l": "4u", "ng": "1"}),
    "gemsa_bias_cascode": ("nmos", {"w": "4u", "l": "2u", "ng": "2"}),  # half of XMDC or XMC
    "gemsa_bias_cascode_dummy": ("nmos", {"w": "2u", "l": "2u", "ng": "1"}),
    "gemsa_bias_clamp_n": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),  # XMPD
    "gemsa_bias_switch": ("pmos", {"w": "2u", "l": "1u", "ng": "1"}),  # XMS, XMSW
    "gemsa_bias_unit": ("pmos", {"w": "10u", "l": "2u", "ng": "1"}),  # XMP, one 10 um finger as the buffer's VBP units
    "gemsa_bias_clamp_p": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),  # XMPU
}

# The kit's MOS cell: Activ from (0, 0), a contact column 0.16 um wide every l + 0.38 um, gates between them
COLUMN = 0.15
GAP = 0.38

WIDTH = 32.5
HALF = 0.15

# Rows, by the bottom of their Activ. The mirror and cascode rows share one centre line, so that the NM strap drops
# straight from the cascodes' rail to the mirror's.
Y_MIRROR = 2.15
Y_CASCODE = 4.85
Y_PMOS = 11.15
Y_BOTTOM_TIE = 0.4
Y_MIDDLE_TIE = 8.85
Y_WELL_TIE = 22.15
X_CENTRE = 16.46
ROW_GAP = 0.5
MIRROR_GAP = 0.4

# Gate contacts 0.32 to 0.48 um beyond the Activ edge, under a Metal1 bar from 0.25 to 0.65 um
PAD_END = 0.55
BAR = (0.25, 0.65)

# Metal2 rails over the rows, by their centre
Y_NM = Y_CASCODE + 0.35
Y_NC = Y_CASCODE + 1.65
Y_NM_MIRROR = Y_MIRROR + 0.5
Y_PMOS_VIA = Y_PMOS + 0.35
Y_IBIAS = Y_PMOS + 1.35

X_CLAMP_N = 1.0
# Contacts centre in a tie, so its length stays on a 10 nm grid
X_MIDDLE_TIE = 2.16
X_SWITCH_NC = 14.0
PMOS_GAP = 1.0


def columns(x, l, ng):
    return [x + COLUMN + k * (l + GAP) for k in range(ng + 1)]


def fingers(x, l, ng):
    return [(x + 0.34 + k * (l + GAP), x + 0.34 + k * (l + GAP) + l) for k in range(ng)]


def width(l, ng):
    return ng * (l + GAP) + 0.3


def gate_pads(cell, x, y_edge, l, ng, side):
    """Poly pads with contacts beyond the Activ edge at y_edge, side +1 above and -1 below. A gate under 0.3 um
    widens to 0.3 um only past the kit's 0.18 um end, away from the Activ."""
    for x0, x1 in fingers(x, l, ng):
        if l < 0.3:
            middle = (x0 + x1) / 2
            x0, x1, start = middle - 0.15, middle + 0.15, 0.18
        else:
            start = 0.0
        rect(cell, GATPOLY, x0, y_edge + side * start, x1, y_edge + side * PAD_END)
        y0, y1 = sorted((y_edge + side * 0.32, y_edge + side * 0.48))
        vias(cell, CONT, x0 + 0.07, y0, x1 - 0.07, y1, pitch=0.4, size=0.16)


def gate_bar(cell, x0, x1, y_edge, side):
    rect(cell, METAL1, x0, y_edge + side * BAR[0], x1, y_edge + side * BAR[1])


def extend(cell, x, y0, y1):
    """A contact column's Metal1 carried past its Activ"""
    rect(cell, METAL1, x - 0.08, y0, x + 0.08, y1)


def column_via(cell, x, y):
    """Via1 on a contact column, with Metal1 widened round it"""
    rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    rect(cell, METAL2, x - HALF, y - HALF, x + HALF, y + HALF)


def mirror_row(top, cells):
    """Dummy, XMD, XMN, XMN, XMD, dummy: six alike single-finger units, each on its own Activ, sources west. Gates
    on top, on the VBN bar that XMD's drains reach; XMN's drains join on a Metal2 rail."""
    l = 4.0
    unit = width(l, 1)
    x = X_CENTRE - (6 * unit + 5 * MIRROR_GAP) / 2
    units = [x + k * (unit + MIRROR_GAP) for k in range(6)]
    for k, at in enumerate(units):
        name = "gemsa_bias_mirror_dummy" if k in (0, 5) else "gemsa_bias_mirror"
        top.add(gdstk.Reference(cells[name], (at, Y_MIRROR)))

    # Dummies: gates through pads below, and both columns, to the bottom tie
    for at in (units[0], units[5]):
        gate_pads(top, at, Y_MIRROR, l, 1, -1)
        left, right = columns(at, l, 1)
        rect(top, METAL1, left - 0.08, Y_BOTTOM_TIE, right + 0.08, Y_MIRROR - BAR[0])
        for column in (left, right):
            extend(top, column, Y_MIRROR - BAR[0], Y_MIRROR)

    top_edge = Y_MIRROR + 1.0
    nm = []
    for k in range(1, 5):
        gate_pads(top, units[k], top_edge, l, 1, 1)
        source, drain = columns(units[k], l, 1)
        extend(top, source, Y_BOTTOM_TIE, Y_MIRROR)
        if k in (1, 4):
            extend(top, drain, top_edge, top_edge + BAR[0])
        else:
            column_via(top, drain, Y_NM_MIRROR)
            nm.append(drain)
    rect(top, METAL2, nm[0] - HALF, Y_NM_MIRROR - HALF, nm[1] + HALF, Y_NM_MIRROR + HALF)


def cascode_row(top, cells):
    """Dummy, XMDC XMC XMC XMDC, dummy, each device two units of two 2 um fingers. XMDC's sources reach down to the
    VBN bar and its drains up to its gate bar, NB2; XMC's sources and drains go to Metal2 rails, NM and NC."""
    l = 2.0
    dummy, unit = width(l, 1), width(l, 2)
    total = 2 * dummy + 4 * unit + 5 * ROW_GAP
    x = X_CENTRE - total / 2
    units = [x + dummy + ROW_GAP + k * (unit + ROW_GAP) for k in range(4)]
    dummies = [x, units[3] + unit + ROW_GAP]
    for at in dummies:
        top.add(gdstk.Reference(cells["gemsa_bias_cascode_dummy"], (at, Y_CASCODE)))
    for at in units:
        top.add(gdstk.Reference(cells["gemsa_bias_cascode"], (at, Y_CASCODE)))

    top_edge = Y_CASCODE + 2.0
    for at in dummies:
        gate_pads(top, at, top_edge, l, 1, 1)
        left, right = columns(at, l, 1)
        rect(top, METAL1, left - 0.08, top_edge + BAR[0], right + 0.08, Y_MIDDLE_TIE)
        for column in (left, right):
            extend(top, column, top_edge, top_edge + BAR[0])

    # Each dummy pair's Metal1 joined on Metal2 across the VBN bar, so that both ties are one VSS net in metal
    for at in dummies:
        middle = sum(columns(at, l, 1)) / 2
        rect(top, METAL2, middle - HALF, Y_BOTTOM_TIE + 0.4, middle + HALF, top_edge + 1.45)
        vias(top, VIA1, middle - HALF, Y_BOTTOM_TIE + 0.45, middle + HALF, Y_BOTTOM_TIE + 1.35)
        vias(top, VIA1, middle - HALF, top_edge + 0.5, middle + HALF, top_edge + 1.4)

    for at in units:
        gate_pads(top, at, top_edge, l, 2, 1)
    gate_bar(top, units[0] + 0.34, units[3] + unit - 0.34, top_edge, 1)

    nm, nc = [], []
    for k, at in enumerate(units):
        source, drain, source_2 = columns(at, l, 2)
        if k in (0, 3):
            extend(top, source, Y_MIRROR + 1.0 + BAR[0], Y_CASCODE)
            extend(top, source_2, Y_MIRROR + 1.0 + BAR[0], Y_CASCODE)
            extend(top, drain, top_edge, top_edge + BAR[0])
        else:
            for column in (source, source_2):
                column_via(top, column, Y_NM)
                nm.append(column)
            column_via(top, drain, Y_NC)
            nc.append(drain)
    rect(top, METAL2, min(nm) - HALF, Y_NM - HALF, max(nm) + HALF, Y_NM + HALF)
    rect(top, METAL2, min(nc) - HALF, Y_NC - HALF, max(nc) + HALF, Y_NC + HALF)
    return dummies[0]


def clamp_n(top, cells, x_dummy):
    """XMPD beside the west cascode dummy: drain down to the VBN bar, source to the dummy's VSS column, gate up to
    the PD bar."""
    top.add(gdstk.Reference(cells["gemsa_bias_clamp_n"], (X_CLAMP_N, Y_CASCODE)))
    drain, source = columns(X_CLAMP_N, 0.13, 1)
    extend(top, drain, Y_MIRROR + 1.0 + BAR[0], Y_CASCODE)
    rect(top, METAL1, source - 0.08, Y_CASCODE + 0.35, columns(x_dummy, 2.0, 1)[0] + 0.08, Y_CASCODE + 0.65)
    top_edge = Y_CASCODE + 1.0
    gate_pads(top, X_CLAMP_N, top_edge, 0.13, 1, 1)
    gate = (drain + source) / 2
    rect(top, METAL1, gate - 0.15, top_edge + BAR[0], gate + 0.15, Y_PMOS - BAR[0])


def pmos_row(top, cells):
    """XMS, XMSW, XMP and XMPU in one well. Gates below: PD on XMS and XMSW, VBP on XMP (its drain joins the bar),
    PDB on XMPU. VBP joins on a Metal2 rail to the east edge; AVDD sources reach up to the well tie."""
    x_switch = X_SWITCH_NC - COLUMN
    x_series = x_switch - width(1.0, 1) - PMOS_GAP
    x_unit = x_switch + width(1.0, 1) + PMOS_GAP
    x_clamp = x_unit + width(2.0, 1) + PMOS_GAP
    for at, name in ((x_series, "gemsa_bias_switch"), (x_switch, "gemsa_bias_switch"), (x_unit, "gemsa_bias_unit"),
                     (x_clamp, "gemsa_bias_clamp_p")):
        top.add(gdstk.Reference(cells[name], (at, Y_PMOS)))

    for at, l, ng in ((x_series, 1.0, 1), (x_switch, 1.0, 1), (x_unit, 2.0, 1), (x_clamp, 0.13, 1)):
        gate_pads(top, at, Y_PMOS, l, ng, -1)

    # PD bar out to the west edge, past XMPD's gate strap
    gate_bar(top, 0.0, x_switch + 1.34, Y_PMOS, -1)
    ibias, nb2 = columns(x_series, 1.0, 1)
    nc, vbp_switch = columns(x_switch, 1.0, 1)
    column_via(top, ibias, Y_IBIAS)
    rect(top, METAL2, 0.0, Y_IBIAS - HALF, ibias + HALF, Y_IBIAS + HALF)
    column_via(top, nb2, Y_PMOS_VIA)
    column_via(top, nc, Y_PMOS_VIA)

    unit = columns(x_unit, 2.0, 1)
    gate_bar(top, unit[0] - 0.08, unit[-1] + 0.08, Y_PMOS, -1)
    for k, column in enumerate(unit):
        if k % 2:
            extend(top, column, Y_PMOS + 10.0, Y_WELL_TIE)
        else:
            extend(top, column, Y_PMOS - BAR[0], Y_PMOS)
    vbp_clamp, avdd_clamp = columns(x_clamp, 0.13, 1)
    extend(top, avdd_clamp, Y_PMOS + 1.0, Y_WELL_TIE)
    for column in (vbp_switch, unit[0], vbp_clamp):
        column_via(top, column, Y_PMOS_VIA)
    rect(top, METAL2, vbp_switch - HALF, Y_PMOS_VIA - HALF, WIDTH, Y_PMOS_VIA + HALF)
    port(top, METAL2, "VBP", WIDTH - 1.0, Y_PMOS_VIA - HALF, WIDTH, Y_PMOS_VIA + HALF)

    # PDB from XMPU's gate east to the edge
    gate = (vbp_clamp + avdd_clamp) / 2
    gate_bar(top, gate - 0.15, WIDTH, Y_PMOS, -1)
    port(top, METAL1, "PDB", WIDTH - 1.0, Y_PMOS - BAR[1], WIDTH, Y_PMOS - BAR[0])
    port(top, METAL1, "PD", 0.0, Y_PMOS - BAR[1], 1.0, Y_PMOS - BAR[0])
    port(top, METAL2, "IBIAS", 0.0, Y_IBIAS - HALF, 1.0, Y_IBIAS + HALF)

    well = (x_series - 0.6, x_clamp + width(0.13, 1) + 0.6)
    rect(top, NWELL, well[0], Y_PMOS - 0.9, well[1], Y_WELL_TIE + 0.6)
    well_tie(top, well[0] + 0.4, Y_WELL_TIE, well[1] - 0.4, Y_WELL_TIE + 0.6, keep_out=0.3)
    port(top, METAL1, "AVDD", well[1] - 1.45, Y_WELL_TIE - 0.05, well[1] - 0.35, Y_WELL_TIE + 0.65)
    return nb2, nc


def main(devices_path, out_path):
    library_in = gdstk.read_gds(devices_path)
    cells = {cell.name: cell for cell in library_in.cells}
    top = gdstk.Cell("gemsa_bias")

    mirror_row(top, cells)
    clamp_n(top, cells, cascode_row(top, cells))
    nb2, nc = pmos_row(top, cells)

    # VBN bar: the mirror's gates and diode columns, XMDC's sources and XMPD's drain, out to the east edge
    y_bar = Y_MIRROR + 1.0
    gate_bar(top, X_CLAMP_N, WIDTH, y_bar, 1)
    rect(top, METAL1, X_CLAMP_N, y_bar + BAR[0], WIDTH, y_bar + BAR[1] + 0.2)
    port(top, METAL1, "VBN", WIDTH - 1.0, y_bar + BAR[0], WIDTH, y_bar + BAR[1] + 0.2)

    # NM straight down the centre line; NB2 and NC up to the switches
    rect(top, METAL2, X_CENTRE - HALF, Y_NM_MIRROR - HALF, X_CENTRE + HALF, Y_NM + HALF)
    y_nb2 = Y_CASCODE + 2.0 + (BAR[0] + BAR[1]) / 2
    rect(top, VIA1, nb2 - VIA / 2, y_nb2 - VIA / 2, nb2 + VIA / 2, y_nb2 + VIA / 2)
    rect(top, METAL2, nb2 - HALF, y_nb2 - HALF, nb2 + HALF, Y_PMOS_VIA + HALF)
    rect(top, METAL2, nc - HALF, Y_NC - HALF, nc + HALF, Y_PMOS_VIA + HALF)

    # Substrate ties: one under the mirror row, one between the cascodes and the well
    half = 0.3
    substrate_tie(top, 0.5, Y_BOTTOM_TIE - half, WIDTH - 0.5, Y_BOTTOM_TIE + half)
    substrate_tie(top, X_MIDDLE_TIE, Y_MIDDLE_TIE - half, WIDTH - 0.5, Y_MIDDLE_TIE + half)
    port(top, METAL1, "VSS", 0.45, Y_BOTTOM_TIE - half - 0.05, 1.45, Y_BOTTOM_TIE + half + 0.05)

    library = gdstk.Library("gemsa_bias", unit=1e-6, precision=1e-9)
    library.add(top, *cells.values())
    library.write_gds(out_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
