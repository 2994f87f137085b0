"""GEMSA tap selector: 32 slices stacked south to north, each an input inverter, a gate driver and its two switches."""
import sys

import gdstk

from draw import METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, HALF, bounds, box, mos, port, substrate_tie, via
from draw import well_contacts

DEVICES = {
    "gemsa_tapsel_switch": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "gemsa_tapsel_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "gemsa_tapsel_p": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
}

SLICES = 32
PITCH = 4.6
Y_SLICE = 1.2
# Every device's Activ starts this far above its slice's base, which puts the gate bars of the switches and the
# driver 0.1 um above it
Y_DEVICE = 1.6

# Columns west to east, by the left edge of each Activ
X_WELL = (0.4, 4.33)
X_DVDD = 0.9
X_DRIVER_P = 2.0
X_INVERTER_P = 3.21
X_INVERTER_N = 4.64
X_DRIVER_N = 5.85
X_VSS_WEST = 7.3
X_GATE_VIA = 8.25
X_BUSB = 8.9
X_SWITCH_B = 9.4
X_TAP = 10.6
X_SWITCH_A = 11.3
X_BUSA = 12.6
X_VSS_EAST = 13.3
WIDTH = 14.4

TIE = 0.5
TAP_HALF = 0.25
Y_TAP = 0.3
Y_JOIN = (0.3, 0.8)
HEIGHT = Y_SLICE + SLICES * PITCH + 0.8


def tap_y(k):
    """Height of tap k's Metal3 track, between slice k - 1 and slice k."""
    return Y_SLICE + k * PITCH + Y_TAP


def draw_slice(top, cells, k):
    base = Y_SLICE + k * PITCH
    y = base + Y_DEVICE
    driver_p = mos(top, cells["gemsa_tapsel_p"], X_DRIVER_P, y, gate="d")
    inverter_p = mos(top, cells["gemsa_tapsel_p"], X_INVERTER_P, y, gate="s")
    inverter_n = mos(top, cells["gemsa_tapsel_n"], X_INVERTER_N, y, gate="s")
    driver_n = mos(top, cells["gemsa_tapsel_n"], X_DRIVER_N, y, gate="d")
    switch_b = mos(top, cells["gemsa_tapsel_switch"], X_SWITCH_B, y, gate="d")
    switch_a = mos(top, cells["gemsa_tapsel_switch"], X_SWITCH_A, y, gate="d")

    # One pSD over both PMOS, since the kit's cells leave their own 0.04 um apart
    implant = bounds(cells["gemsa_tapsel_p"], PSD)[0]
    box(top, PSD, X_DRIVER_P + implant[0], y + implant[1], X_INVERTER_P + implant[2], y + implant[3])

    # Sources onto the well tie and the west substrate tie
    box(top, METAL1, X_DVDD, driver_p["s"][1], inverter_p["s"][2], driver_p["s"][3])
    box(top, METAL1, inverter_n["s"][0], inverter_n["s"][1], X_VSS_WEST, inverter_n["s"][3])

    # SEL on Metal2 from the west edge to the input inverter's gates, joined over both devices
    gate = inverter_p["g"]
    box(top, METAL1, gate[0], gate[1], inverter_n["g"][2], gate[3])
    box(top, METAL1, inverter_n["g"][0], inverter_n["g"][1], inverter_n["g"][2], gate[3])
    y_sel = (gate[1] + gate[3]) / 2
    via(top, VIA1, X_INVERTER_P + 0.4, y_sel)
    box(top, METAL2, 0.0, y_sel - HALF, X_INVERTER_P + 0.4 + HALF, y_sel + HALF)
    port(top, METAL2, f"SEL{k}", 0.0, y_sel - HALF, 0.6, y_sel + HALF)

    # SkB: the inverter's drains straight down onto the driver's gate bars
    box(top, METAL1, inverter_p["d"][0], driver_p["g"][1], inverter_n["d"][2], inverter_n["d"][3])
    box(top, METAL1, driver_p["g"][0], driver_p["g"][1], driver_n["g"][2], driver_p["g"][3])

    # Sk: the driver's drains on Metal2 over the west tie, then Metal1 onto both switch gates
    y_gate = (driver_p["d"][1] + driver_p["d"][3]) / 2
    for x in (X_DRIVER_P + 0.4, X_DRIVER_N + 0.4, X_GATE_VIA):
        via(top, VIA1, x, y_gate)
    box(top, METAL2, X_DRIVER_P + 0.4 - HALF, y_gate - HALF, X_GATE_VIA + HALF, y_gate + HALF)
    box(top, METAL1, X_GATE_VIA - HALF, switch_b["g"][1], X_GATE_VIA + HALF, y_gate + HALF)
    box(top, METAL1, X_GATE_VIA - HALF, switch_b["g"][1], switch_a["g"][2], switch_b["g"][3])

    # Switch B from tap k (its lower bar) to BUSB (its upper bar), switch A from tap k + 1 (upper) to BUSA (lower)
    box(top, METAL1, switch_b["d"][0], switch_b["d"][1], X_TAP + HALF + 0.1, switch_b["d"][3])
    box(top, METAL1, X_BUSB - HALF - 0.05, switch_b["s"][1], switch_b["s"][2], switch_b["s"][3])
    box(top, METAL1, X_TAP - HALF - 0.1, switch_a["s"][1], switch_a["s"][2], switch_a["s"][3])
    box(top, METAL1, switch_a["d"][0], switch_a["d"][1], X_BUSA + HALF + 0.05, switch_a["d"][3])
    lower, upper = (switch_b["d"][1] + switch_b["d"][3]) / 2, (switch_a["s"][1] + switch_a["s"][3]) / 2
    via(top, VIA1, X_TAP, lower)
    via(top, VIA1, X_TAP, upper)
    via(top, VIA1, X_BUSB, upper)
    via(top, VIA1, X_BUSA, lower)
    return lower, upper


def taps(top, stubs):
    """Each tap's Metal2 stub from switch A below to switch B above, and its Metal3 track east to the edge. T0 and
    T32 meet one switch each."""
    for k in range(SLICES + 1):
        y = tap_y(k)
        low = stubs[k - 1][1] if k > 0 else y
        high = stubs[k][0] if k < SLICES else y
        box(top, METAL2, X_TAP - HALF, low - HALF, X_TAP + HALF, high + HALF)
        via(top, VIA2, X_TAP, y)
        box(top, METAL3, X_TAP - HALF, y - TAP_HALF, WIDTH, y + TAP_HALF)
        port(top, METAL3, f"T{k}", WIDTH - 1.0, y - TAP_HALF, WIDTH, y + TAP_HALF)


def supplies(top):
    """The well tie up the PMOS column, a substrate tie on each side of the switches, joined at the south edge."""
    top_y = HEIGHT - 0.5
    box(top, NWELL, X_WELL[0], 0.0, X_WELL[1], HEIGHT)
    well_contacts(top, X_DVDD, 0.5, X_DVDD + TIE, top_y)
    for x in (X_VSS_WEST, X_VSS_EAST):
        substrate_tie(top, x, Y_JOIN[0], x + TIE, top_y)
    box(top, METAL1, X_VSS_WEST, Y_JOIN[0], X_VSS_EAST + TIE, Y_JOIN[1])
    port(top, METAL1, "DVDD", X_DVDD, 0.5, X_DVDD + TIE, 1.0)
    port(top, METAL1, "VSS", X_VSS_WEST, Y_JOIN[0], X_VSS_WEST + 1.0, Y_JOIN[1])


def buses(top, stubs):
    """BUSA and BUSB side by side from the south edge past every slice, each as long as the other."""
    end = stubs[-1][1] + HALF
    for name, x in (("BUSB", X_BUSB), ("BUSA", X_BUSA)):
        box(top, METAL2, x - HALF, 0.0, x + HALF, end)
        port(top, METAL2, name, x - HALF, 0.0, x + HALF, 0.6)


def main(devices_path, out_path):
    library_in = gdstk.read_gds(devices_path)
    cells = {cell.name: cell for cell in library_in.cells if cell.name in DEVICES}
    top = gdstk.Cell("gemsa_tapsel")
    stubs = [draw_slice(top, cells, k) for k in range(SLICES)]
    taps(top, stubs)
    supplies(top)
    buses(top, stubs)
    library = gdstk.Library("gemsa_tapsel", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
