"""GEMSA unit array: the 32-unit rppd string and the 32-unit cap_cmim array, drawn around the kit's device cells."""
import sys

import gdstk

from draw import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA, VIA1, VIA2, VIA3, VIA4
from draw import port, rect, substrate_tie, vias

DEVICES = {
    "gemsa_rppd": ("rppd", {"w": "6u", "l": "23u", "b": "0"}),
    "gemsa_cmim": ("cmim", {"w": "12.86u", "l": "12.86u"}),
}

# String as a serpentine of two rows, so that every series joint is a short strap between neighbouring heads.
# Units 0 to 15 run east along the upper row, the turn drops to the lower row, and units 16 to 31 run back west.
# Both references leave at the west end; a gradient along the rows bows the taps a quarter as much as one row.
UNITS = 32
ROW_UNITS = 16
RESISTOR_PITCH = 8.0
X0 = 5.0
Y_ROW = {1: 33.26, 2: 4.0}
HEAD = (-0.43, -0.13, 23.13, 23.43)
STRIP_X = (0.02, 5.98)
STRAP = 1.5
REFERENCE_STRAP = 2.5
TRACK = 1.0
HALF = 0.25
TRACK_OFFSET = 3.5

# Capacitors in an 8 x 8 grid, with dummies on the outer ring and at the core's corners. The 18 um pitch leaves
# room for TOP's TopMetal1 exit between two dummy plates.
CAP_PITCH = 18.0
CAP_CENTRE = 140.0
Y_CAPS = 74.0
MIM, PLATE_IN, PLATE_OUT = 12.86, 0.13, 12.73
BUSES = ["BT", "B0", "B1", "B2", "B3", "B4"]
Y_BUS = 65.0

WIDTH = 281.0
HEIGHT = 219.0
RING = 1.0
Y_SHIELD = 62.0


def place(unit):
    """(row, position) of a string unit along the serpentine."""
    return (1, unit) if unit < ROW_UNITS else (2, UNITS - 1 - unit)


def x_unit(position):
    return X0 + (position + 1) * RESISTOR_PITCH


def tap(k):
    return {0: "VREFL", UNITS: "VREFH"}.get(k, f"T{k}")


def joint(k):
    """(row, gap, side) of the joint at tap k: the gap between positions gap and gap + 1, on the upper or lower
    heads. Joint 16 is the turn between the rows, under position 15."""
    if k < ROW_UNITS:
        return 1, k - 1, "upper" if k % 2 else "lower"
    if k == ROW_UNITS:
        return None, ROW_UNITS - 1, "turn"
    return 2, UNITS - 1 - k, "lower" if k % 2 else "upper"


def track(k):
    """Height of tap k's Metal3 track, over its own row's bodies."""
    if k <= ROW_UNITS:
        return Y_ROW[1] + TRACK_OFFSET + (k - 1) * TRACK
    return Y_ROW[2] + TRACK_OFFSET + (k - ROW_UNITS - 1) * TRACK


def capacitor(i, j):
    """Net of core position (i, j) in the 6 x 6 core, None for a dummy."""
    edge = {i, j} & {0, 5}
    if edge and {i, j} <= {0, 5}:
        return None
    if edge:
        return "B4"
    if {i, j} <= {1, 4}:
        return "B2"
    if {i, j} & {1, 4}:
        return "B3"
    return {(2, 2): "B1", (3, 3): "B1", (2, 3): "B0", (3, 2): "BT"}[(i, j)]


def strap(cell, x0, y0, x1, y1):
    """A joint of the string: Metal1 and Metal2 over the same box, joined by a field of Via1."""
    rect(cell, METAL1, x0, y0, x1, y1)
    rect(cell, METAL2, x0, y0, x1, y1)
    vias(cell, VIA1, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, pitch=0.6)


def head_strap(row, side, height=STRAP):
    """(y0, y1) of a strap on a unit's upper or lower head, growing away from the body."""
    y = Y_ROW[row]
    return (y + HEAD[2], y + HEAD[2] + height) if side == "upper" else (y + HEAD[1] - height, y + HEAD[1])


def string(top, rppd):
    for row in Y_ROW:
        for position in range(-1, ROW_UNITS + 1):
            top.add(gdstk.Reference(rppd, (x_unit(position), Y_ROW[row])))

    # Dummies at both ends of both rows, heads on VSS through one bar at each end from ring to shield
    for position, bar in ((-1, (-2.0, -1.0)), (ROW_UNITS, (7.0, 8.0))):
        x = x_unit(position)
        rect(top, METAL1, x + bar[0], RING - 0.35, x + bar[1], Y_SHIELD + 0.35)
        for row in Y_ROW:
            for y0, y1 in ((HEAD[0], HEAD[1]), (HEAD[2], HEAD[3])):
                rect(top, METAL1, x + min(bar[0], STRIP_X[0]), Y_ROW[row] + y0, x + max(bar[1], STRIP_X[1]),
                     Y_ROW[row] + y1)

    # Series joints, each tap's stub up or down its gap to its track, the track west to the edge. Every track
    # runs over all sixteen units of its row, so that each unit sees the same metal above it.
    track_end = x_unit(ROW_UNITS - 1) + 7.0 + HALF
    for k in range(1, UNITS):
        row, gap, side = joint(k)
        x_stub = x_unit(gap) + 7.0
        y_track = track(k)
        if side == "turn":
            x = x_unit(gap)
            y0, y1 = Y_ROW[2] + HEAD[2], Y_ROW[1] + HEAD[1]
            strap(top, x + STRIP_X[0], y0, x + STRIP_X[1], y1)
            middle = (y0 + y1) / 2
            rect(top, METAL2, x + STRIP_X[1], middle - 0.75, x_stub + HALF, middle + 0.75)
            rect(top, METAL2, x_stub - HALF, middle - 0.75, x_stub + HALF, y_track + HALF)
        else:
            y0, y1 = head_strap(row, side)
            strap(top, x_unit(gap) + STRIP_X[0], y0, x_unit(gap + 1) + STRIP_X[1], y1)
            if side == "upper":
                rect(top, METAL2, x_stub - HALF, y_track - HALF, x_stub + HALF, y0)
            else:
                rect(top, METAL2, x_stub - HALF, y1, x_stub + HALF, y_track + HALF)
        rect(top, VIA2, x_stub - VIA / 2, y_track - VIA / 2, x_stub + VIA / 2, y_track + VIA / 2)
        rect(top, METAL3, 0.0, y_track - HALF, track_end, y_track + HALF)
        port(top, METAL3, tap(k), 0.0, y_track - HALF, 1.0, y_track + HALF)

    # References: unit 0's lower head and unit 31's upper head, both at position 0, straight west on Metal2 and
    # Metal3 in the gap between the rows
    for name, unit, side in (("VREFL", 0, "lower"), ("VREFH", UNITS - 1, "upper")):
        row, position = place(unit)
        x = x_unit(position)
        y0, y1 = head_strap(row, side, REFERENCE_STRAP)
        strap(top, x + STRIP_X[0], y0, x + STRIP_X[1], y1)
        rect(top, METAL2, 0.0, y0, x + STRIP_X[1], y1)
        rect(top, METAL3, 0.0, y0, x + STRIP_X[1], y1)
        vias(top, VIA2, 0.3, y0 + 0.1, x + STRIP_X[1] - 0.1, y1 - 0.1, pitch=0.6)
        port(top, METAL3, name, 0.0, y0, 1.0, y1)


def dummy_short(top, x, y, side):
    """Ties a dummy capacitor's top plate to its bottom plate with a TopVia1 beside the MIM."""
    if side in "WE":
        x0 = -2.6 if side == "W" else MIM + 0.3
        rect(top, METAL5, x + x0, y + 5.0, x + x0 + 2.3, y + 8.0)
        via = x + (x0 + 0.6 if side == "W" else x0 + 1.28)
        rect(top, TOPVIA1, via, y + 6.29, via + 0.42, y + 6.71)
        rect(top, TOPMETAL1, min(via - 0.52, x + 1.0), y + 5.0, max(via + 0.94, x + MIM - 1.0), y + 8.0)
    else:
        y0 = -2.6 if side == "S" else MIM + 0.3
        rect(top, METAL5, x + 5.0, y + y0, x + 8.0, y + y0 + 2.3)
        via = y + (y0 + 0.6 if side == "S" else y0 + 1.28)
        rect(top, TOPVIA1, x + 6.29, via, x + 6.71, via + 0.42)
        rect(top, TOPMETAL1, x + 5.0, min(via - 0.52, y + 1.0), x + 8.0, max(via + 0.94, y + MIM - 1.0))


def capacitors(top, cmim):
    x_caps = CAP_CENTRE - (7 * CAP_PITCH + MIM) / 2

    def origin(cx, cy):
        return x_caps + cx * CAP_PITCH, Y_CAPS + cy * CAP_PITCH

    def net(cx, cy):
        if 1 <= cx <= 6 and 1 <= cy <= 6:
            return capacitor(cx - 1, cy - 1)
        return None

    for cx in range(8):
        for cy in range(8):
            x, y = origin(cx, cy)
            top.add(gdstk.Reference(cmim, (x, y)))
            if net(cx, cy) is None:
                side = "W" if cx <= 1 else "E" if cx >= 6 else "S" if cy == 0 else "N"
                dummy_short(top, x, y, side)

    # Dummies' bottom plates joined on Metal5 into one VSS net
    for cx in range(8):
        for cy in range(8):
            x, y = origin(cx, cy)
            if cx < 7 and net(cx, cy) is None and net(cx + 1, cy) is None and cy in (0, 1, 6, 7):
                rect(top, METAL5, x + MIM, y + 5.0, x + CAP_PITCH, y + 8.0)
            if cy < 7 and net(cx, cy) is None and net(cx, cy + 1) is None and cx in (0, 7):
                rect(top, METAL5, x + 5.0, y + MIM, x + 8.0, y + CAP_PITCH)

    # Bottom plates: Metal4 lines under each column, one a net, down to the Metal3 buses
    bus_end = {}
    for cx in range(1, 7):
        nets = [name for name in BUSES if any(net(cx, cy) == name for cy in range(1, 7))]
        for k, name in enumerate(nets):
            x = origin(cx, 0)[0] + 1.0 + k * TRACK
            rows = [cy for cy in range(1, 7) if net(cx, cy) == name]
            y_bus = Y_BUS + BUSES.index(name) * TRACK
            rect(top, METAL4, x - HALF, y_bus - 0.3, x + HALF, origin(cx, max(rows))[1] - 0.1)
            for cy in rows:
                y = origin(cx, cy)[1] - 0.3
                rect(top, VIA4, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            rect(top, VIA3, x - VIA / 2, y_bus - VIA / 2, x + VIA / 2, y_bus + VIA / 2)
            bus_end[name] = max(bus_end.get(name, 0.0), x + 0.5)
    for name in BUSES:
        y = Y_BUS + BUSES.index(name) * TRACK
        rect(top, METAL3, 0.0, y - HALF, bus_end[name], y + HALF)
        port(top, METAL3, name, 0.0, y - HALF, 1.0, y + HALF)

    # TOP: TopMetal1 bridges along the core rows and up columns 3 and 4, then out past the north dummies
    for cx in range(1, 7):
        for cy in range(1, 7):
            x, y = origin(cx, cy)
            if net(cx, cy) and net(cx + 1, cy):
                rect(top, TOPMETAL1, x + PLATE_OUT - 0.5, y + 4.0, x + CAP_PITCH + PLATE_IN + 0.5, y + 8.0)
            if cx in (3, 4) and cy < 6:
                rect(top, TOPMETAL1, x + 8.5, y + PLATE_OUT - 0.5, x + 11.5, y + CAP_PITCH + PLATE_IN + 0.5)
    x, y = origin(3, 6)
    exit_x = x + (PLATE_OUT + CAP_PITCH + PLATE_IN) / 2
    rect(top, TOPMETAL1, exit_x - 1.0, y + 4.0, exit_x + 1.0, HEIGHT)
    port(top, TOPMETAL1, "TOP", exit_x - 1.0, HEIGHT - 2.0, exit_x + 1.0, HEIGHT)

    # The dummies' Metal5 down to the VSS ring at both north corners
    y_ring = HEIGHT - RING
    for cx in (0, 7):
        x, y = origin(cx, 7)
        rect(top, METAL5, x + 5.0, y + MIM, x + 8.0, y_ring + 0.7)
        for lower, via in ((METAL4, VIA4), (METAL3, VIA3), (METAL2, VIA2), (METAL1, VIA1)):
            rect(top, lower, x + 5.0, y_ring - 0.7, x + 8.0, y_ring + 0.7)
            vias(top, via, x + 5.1, y_ring - 0.6, x + 7.9, y_ring + 0.6)


def ring(top):
    half = 0.3
    substrate_tie(top, RING - half, RING - half, WIDTH - RING + half, RING + half)
    substrate_tie(top, RING - half, HEIGHT - RING - half, WIDTH - RING + half, HEIGHT - RING + half)
    for x in (RING, WIDTH - RING):
        substrate_tie(top, x - half, RING - half, x + half, HEIGHT - RING + half, keep_out=1.0)
    substrate_tie(top, RING - half, Y_SHIELD - half, WIDTH - RING + half, Y_SHIELD + half, keep_out=1.0)
    port(top, METAL1, "VSS", RING - half, RING - half, RING + half, RING + half + 2.0)


def main(devices_path, out_path):
    units = gdstk.read_gds(devices_path)
    cells = {cell.name: cell for cell in units.cells}
    rppd, cmim = cells["gemsa_rppd"], cells["gemsa_cmim"]
    top = gdstk.Cell("gemsa_array")
    string(top, rppd)
    capacitors(top, cmim)
    ring(top)
    library = gdstk.Library("gemsa_array", unit=1e-6, precision=1e-9)
    library.add(top, rppd, cmim)
    library.write_gds(out_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
