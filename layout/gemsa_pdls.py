"""GEMSA power-down level shifter: NMOS below and PMOS above a channel of four Metal3 tracks, PD in from the north,
PDA and PDBA out to the south."""
import sys

import gdstk

from draw import METAL1, METAL2, METAL3, NWELL, THICK_OXIDE, VIA1, VIA2, HALF, box, link, mos, port, snap
from draw import substrate_tie, via, well_contacts

DEVICES = {
    "gemsa_pdls_input_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),  # XINN
    "gemsa_pdls_input_p": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),  # XINP
    "gemsa_pdls_pull_down": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),  # XN1, XN2
    "gemsa_pdls_latch": ("pmos", {"w": "0.3u", "l": "0.5u", "ng": "1"}),  # XP1, XP2
    "gemsa_pdls_output_a_n": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),  # XOAN
    "gemsa_pdls_output_a_p": ("pmosHV", {"w": "4u", "l": "0.45u", "ng": "1"}),  # XOAP
    "gemsa_pdls_output_b_n": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),  # XOBN
    "gemsa_pdls_output_b_p": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),  # XOBP
}

# Columns by the left edge of their Activ. The wells are 1.83 um apart, over NW.b1's 1.8 um for two nets, and the
# PMOS 1.9 and 1.8 um apart, so that their pSD keeps 0.31 um.
X_INPUT = 0.65
X_PAIR = (4.05, 5.95)
X_OUTPUT = (8.15, 9.95)
WIDTH = 11.7

# The NMOS row hangs from one top edge and the PMOS row stands on one bottom edge, so that all gate bars face the
# channel at one height.
Y_NMOS_TOP = 3.5
Y_PMOS = 7.5
Y_SUBSTRATE_TIE = (0.25, 0.65)
Y_WELL_TIE = (12.5, 12.9)
HEIGHT = 13.3

# Tracks, lowest first. A gate drop and a drain link share no x in a column, so each gate drop has its column's
# lower tracks (NMOS) or upper tracks (PMOS) to itself.
TRACK = {"PD": 4.8, "PDBD": 5.5, "X": 6.2, "Y": 6.9}


def extend(top, bar, x):
    """Metal1 from a bar out to x, beyond its end."""
    box(top, METAL1, min(bar[0], x - 0.15), bar[1], max(bar[2], x + 0.15), bar[3])


def drop(top, bar, net, x):
    """Via1 on a bar at x, Metal2 to the net's track, Via2 onto it. Returns x for the track's extent."""
    y_bar, y_track = (bar[1] + bar[3]) / 2, TRACK[net]
    via(top, VIA1, x, y_bar)
    via(top, VIA2, x, y_track)
    # A stacked pair's pad is 0.5 um long for the 0.144 um2 of M2.d
    low, high = min(y_bar, y_track) - HALF, max(y_bar, y_track) + HALF
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    box(top, METAL2, x - HALF, low, x + HALF, high)
    return x


def place(top, cells, name, x, pmos):
    cell = cells[name]
    finger = max(p.bounding_box()[1][1] for p in cell.get_polygons(layer=METAL1[0], datatype=METAL1[1]))
    y = Y_PMOS if pmos else Y_NMOS_TOP - finger
    bars = mos(top, cell, x, y, flip=not pmos, gate="d")

    # Sources to the tie strip beyond them
    source = bars["s"]
    if pmos:
        box(top, METAL1, source[0], source[1], source[2], Y_WELL_TIE[0] + 0.1)
    else:
        box(top, METAL1, source[0], Y_SUBSTRATE_TIE[1] - 0.1, source[2], source[3])
    return bars


def draw(top, cells):
    spans = {net: [] for net in TRACK}

    # Input inverter on DVDD: gates joined across the channel, PD from the north on Metal3 onto the joint
    n = place(top, cells, "gemsa_pdls_input_n", X_INPUT, pmos=False)
    p = place(top, cells, "gemsa_pdls_input_p", X_INPUT, pmos=True)
    box(top, METAL1, n["g"][0], n["g"][1], n["g"][2], p["g"][3])
    x_pd = X_INPUT - 0.45
    extend(top, n["g"], x_pd - 0.05)
    spans["PD"].append(drop(top, n["g"], "PD", x_pd))
    box(top, METAL3, x_pd - HALF, TRACK["PD"] - HALF, x_pd + HALF, HEIGHT)
    port(top, METAL3, "PD", x_pd - HALF, HEIGHT - 0.6, x_pd + HALF, HEIGHT)
    link(top, X_INPUT + 0.5, n["d"], p["d"])
    via(top, VIA2, X_INPUT + 0.5, TRACK["PDBD"])
    spans["PDBD"].append(X_INPUT + 0.5)

    # Cross-coupled pair: XN1 under XP1 on X, XN2 under XP2 on Y. Gate drops left of each column's drain link,
    # on Metal1 grown out of the gate bars.
    for x, drain, n_gate, p_gate in ((X_PAIR[0], "X", "PD", "Y"), (X_PAIR[1], "Y", "PDBD", "X")):
        n = place(top, cells, "gemsa_pdls_pull_down", x, pmos=False)
        p = place(top, cells, "gemsa_pdls_latch", x, pmos=True)
        link(top, x + 0.6, n["d"], p["d"])
        via(top, VIA2, x + 0.6, TRACK[drain])
        spans[drain].append(x + 0.6)
        for bars, net in ((n, n_gate), (p, p_gate)):
            extend(top, bars["g"], x - 0.1 - 0.05)
            spans[net].append(drop(top, bars["g"], net, x - 0.1))

    # Output inverters, thick oxide: gates joined across the channel, drains down to the south edge on Metal2
    for x, name, gate, out in ((X_OUTPUT[0], "a", "X", "PDA"), (X_OUTPUT[1], "b", "Y", "PDBA")):
        n = place(top, cells, f"gemsa_pdls_output_{name}_n", x, pmos=False)
        p = place(top, cells, f"gemsa_pdls_output_{name}_p", x, pmos=True)
        box(top, METAL1, n["g"][0], n["g"][1], n["g"][2], p["g"][3])
        spans[gate].append(drop(top, p["g"], gate, x + 0.35))
        for bars in (n, p):
            extend(top, bars["d"], x + 0.98)
        link(top, x + 0.98, n["d"], p["d"])
        box(top, METAL2, x + 0.98 - HALF, 0.0, x + 0.98 + HALF, n["d"][3])
        port(top, METAL2, out, x + 0.98 - HALF, 0.0, x + 0.98 + HALF, 0.6)

    for net, xs in spans.items():
        box(top, METAL3, min(xs) - HALF, TRACK[net] - HALF, max(xs) + HALF, TRACK[net] + HALF)

    # Thick oxide over both output columns, NMOS to PMOS, 0.27 um or more from the thin devices' Activ (TGO.b)
    right = WIDTH
    box(top, THICK_OXIDE, X_OUTPUT[0] - 0.62, Y_NMOS_TOP - 2.0 - 0.52, right, Y_PMOS + 4.0 + 0.62)

    # Wells: DVDD over the input PMOS, AVDD over the pair's and the outputs' PMOS
    box(top, NWELL, X_INPUT - 0.41, Y_PMOS - 0.31, X_INPUT + 1.22, Y_WELL_TIE[1] + 0.31)
    box(top, NWELL, X_PAIR[0] - 0.35, Y_PMOS - 0.62, right, Y_WELL_TIE[1] + 0.31)
    well_contacts(top, X_INPUT - 0.1, Y_WELL_TIE[0], X_INPUT + 0.9, Y_WELL_TIE[1])
    well_contacts(top, X_PAIR[0], Y_WELL_TIE[0], snap(X_OUTPUT[1] + 1.13), Y_WELL_TIE[1])
    port(top, METAL1, "DVDD", X_INPUT - 0.1, Y_WELL_TIE[0], X_INPUT + 0.9, Y_WELL_TIE[1])
    port(top, METAL1, "AVDD", X_OUTPUT[1] - 0.5, Y_WELL_TIE[0], X_OUTPUT[1] + 0.5, Y_WELL_TIE[1])

    substrate_tie(top, 0.15, Y_SUBSTRATE_TIE[0], WIDTH - 0.5, Y_SUBSTRATE_TIE[1])
    port(top, METAL1, "VSS", 0.1, Y_SUBSTRATE_TIE[0] - 0.05, 1.1, Y_SUBSTRATE_TIE[1] + 0.05)


def main(devices_path, out_path):
    units = gdstk.read_gds(devices_path)
    cells = {cell.name: cell for cell in units.cells if cell.name in DEVICES}
    top = gdstk.Cell("gemsa_pdls")
    draw(top, cells)
    library = gdstk.Library("gemsa_pdls", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
