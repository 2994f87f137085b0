"""GEMSA bias: the 1 uA reference diodes, their cascoded copy and the VBP unit, drawn around the kit's MOS cells."""
import sys

import gdstk

from draw import METAL1, METAL2, NWELL, VIA1, HALF, bounds, box, link, mos, port, snap, substrate_tie, via, well_contacts

DEVICES = {
    "gemsa_bias_mirror": ("nmos", {"w": "1u", "l": "4u", "ng": "1"}),  # half of XMD or XMN
    "gemsa_bias_mirror_dummy": ("nmos", {"w": "1u", "l": "4u", "ng": "1"}),
    "gemsa_bias_cascode": ("nmos", {"w": "4u", "l": "2u", "ng": "2"}),  # half of XMDC or XMC
    "gemsa_bias_cascode_dummy": ("nmos", {"w": "2u", "l": "2u", "ng": "1"}),
    "gemsa_bias_clamp_n": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),  # XMPD
    "gemsa_bias_clamp_cascode": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),  # XMPC
    "gemsa_bias_switch": ("pmos", {"w": "2u", "l": "1u", "ng": "1"}),  # XMS, XMSW
    "gemsa_bias_unit": ("pmos", {"w": "10u", "l": "2u", "ng": "1"}),  # XMP, one 10 um finger as the buffer's VBP units
    "gemsa_bias_clamp_p": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),  # XMPU
}

# Rows by the bottom of their Activ. The NMOS rows hang their sources below and their gate bars above; the mirror's
# gate bar is the VBN bar, under the cascodes' sources.
Y_MIRROR = 1.3
Y_CASCODE = 5.0
Y_CLAMP_N = 7.0
Y_PMOS = 11.0
Y_BOTTOM_TIE = (0.1, 0.5)
Y_MIDDLE_TIE = (8.8, 9.2)
Y_WELL_TIE = (22.1, 22.5)

# The mirror row from X_MIRROR; the cascode row centred over it. XMPD stands west of the dummies' VSS spine, XMPC
# on the PD bar west of the well.
X_CLAMP_N = 0.25
X_CLAMP_CASCODE = 9.6
X_MIRROR = 1.95
MIRROR_GAP = 0.4
CASCODE_GAP = 0.5
PMOS_GAP = 1.0
SPINE = 0.58


def extent(cell):
    return bounds(cell, METAL1)[-1][2] + 0.07


def row(top, cells, names, x, y, gap, flip=True):
    """Places the cells left to right from x, gate bars beyond the drains; returns their bars and left edges."""
    placed = []
    for name in names:
        placed.append(dict(mos(top, cells[name], x, y, flip=flip, gate="d"), x=x))
        x = snap(x + placed[-1]["width"] + gap)
    return placed


def join(top, first, last, key):
    box(top, METAL1, first[key][0], first[key][1], last[key][2], last[key][3])


def bridge(top, lower, upper):
    """Metal1 across the gap between two bars of one net, over the narrower's length."""
    box(top, METAL1, max(lower[0], upper[0]), lower[3], min(lower[2], upper[2]), upper[1])


def to_spine(top, bar, x):
    """A bar grown sideways to a spine's inner edge at x."""
    box(top, METAL1, min(bar[0], x), bar[1], max(bar[2], x), bar[3])


def main(devices_path, out_path):
    units = gdstk.read_gds(devices_path)
    cells = {cell.name: cell for cell in units.cells if cell.name in DEVICES}
    top = gdstk.Cell("gemsa_bias")

    # Mirror row: dummy, XMD, XMN, XMN, XMD, dummy. XMD's drains up to the VBN bar; XMN's drains joined, NM.
    mirror = row(top, cells, ["gemsa_bias_mirror_dummy"] + ["gemsa_bias_mirror"] * 4 + ["gemsa_bias_mirror_dummy"],
                 X_MIRROR, Y_MIRROR, MIRROR_GAP)
    dummy_left, xmd_a, xmn_a, xmn_b, xmd_b, dummy_right = mirror
    join(top, xmd_a, xmd_b, "g")
    for device in (xmd_a, xmd_b):
        bridge(top, device["d"], device["g"])
    join(top, xmn_a, xmn_b, "d")
    vbn = (xmd_a["g"][0], xmd_a["g"][1], xmd_b["g"][2], xmd_b["g"][3])

    # Cascode row: dummy, XMDC, XMC, XMC, XMDC, dummy. XMDC's sources down to the VBN bar and its drains up to its
    # gate bar, NB2; XMC's sources joined and linked down to XMN's drains, NM; XMC's drains joined, NC.
    names = ["gemsa_bias_cascode_dummy"] + ["gemsa_bias_cascode"] * 4 + ["gemsa_bias_cascode_dummy"]
    width = sum(extent(cells[name]) for name in names) + 5 * CASCODE_GAP
    x_cascode = snap((mirror[0]["x"] + mirror[-1]["x"] + mirror[-1]["width"] - width) / 2)
    cascode = row(top, cells, names, x_cascode, Y_CASCODE, CASCODE_GAP)
    cascode_left, xmdc_a, xmc_a, xmc_b, xmdc_b, cascode_right = cascode
    join(top, xmdc_a, xmdc_b, "g")
    for device in (xmdc_a, xmdc_b):
        bridge(top, vbn, device["s"])
        bridge(top, device["d"], device["g"])
    join(top, xmc_a, xmc_b, "s")
    join(top, xmc_a, xmc_b, "d")
    link(top, snap((max(xmn_a["d"][0], xmc_a["s"][0]) + min(xmn_a["d"][2], xmc_a["s"][2])) / 2), xmn_a["d"], xmc_a["s"])
    nb2, nc = cascode[1]["g"], xmc_a["d"]

    # Dummies: every bar on a Metal1 spine at each end of the rows, from the bottom tie to the middle tie, which
    # also joins the two ties in metal
    west = X_MIRROR + 0.23
    east = dummy_right["x"] + dummy_right["width"] - 0.23
    box(top, METAL1, west - SPINE, Y_BOTTOM_TIE[0], west, Y_MIDDLE_TIE[1])
    box(top, METAL1, east, Y_BOTTOM_TIE[0], east + SPINE, Y_MIDDLE_TIE[1])
    for device, x in ((dummy_left, west), (cascode_left, west), (dummy_right, east), (cascode_right, east)):
        for key in "sdg":
            to_spine(top, device[key], x)

    # Ties: one under the mirror row, one between the cascodes and the well, spine to spine
    substrate_tie(top, west - SPINE, Y_BOTTOM_TIE[0], east + SPINE, Y_BOTTOM_TIE[1], keep_out=0.1)
    substrate_tie(top, west - SPINE, Y_MIDDLE_TIE[0], east + SPINE, Y_MIDDLE_TIE[1], keep_out=0.1)
    port(top, METAL1, "VSS", west - SPINE, Y_BOTTOM_TIE[0], west - SPINE + 1.0, Y_BOTTOM_TIE[1])

    # XMPD west of the spine: source to the spine, gate up into the PD bar, drain on Metal2 to the VBN bar
    clamp = mos(top, cells["gemsa_bias_clamp_n"], X_CLAMP_N, Y_CLAMP_N, flip=False, gate="s")
    to_spine(top, clamp["s"], west - SPINE)
    x = snap(X_CLAMP_N + 0.4)
    via(top, VIA1, x, (clamp["d"][1] + clamp["d"][3]) / 2)
    y = (vbn[1] + vbn[3]) / 2
    via(top, VIA1, vbn[0] + 0.3, y)
    box(top, METAL2, x - HALF, y - HALF, x + HALF, clamp["d"][3] - 0.1)
    box(top, METAL2, x - HALF, y - HALF, vbn[0] + 0.3 + HALF, y + HALF)

    # PMOS row in the AVDD well: XMS and XMSW over the cascodes, then XMP and XMPU. Sources above, drains and gates
    # below; XMS's upper bar is IBIAS, XMSW's is VBP.
    x_series = snap(xmc_a["x"] + 2.3 - extent(cells["gemsa_bias_switch"]) - PMOS_GAP)
    series, switch, unit, clamp_p = row(top, cells, ["gemsa_bias_switch", "gemsa_bias_switch", "gemsa_bias_unit",
                                                     "gemsa_bias_clamp_p"], x_series, Y_PMOS, PMOS_GAP, flip=False)

    # PD bar from the switches' gates west to the edge, on XMPD's gate bar; PDB from XMPU's gate east
    pd = series["g"]
    box(top, METAL1, 0.0, pd[1], switch["g"][2], pd[3])
    right = east + SPINE
    box(top, METAL1, clamp_p["g"][0], clamp_p["g"][1], right, clamp_p["g"][3])
    port(top, METAL1, "PD", 0.0, pd[1], 1.0, pd[3])
    port(top, METAL1, "PDB", right - 1.0, pd[1], right, pd[3])

    # XMPC above the PD bar, its gate bar on it: source down to the middle tie, drain grown east and down on Metal2,
    # under the NB2 link, to the west end of NC
    clamp_cascode = mos(top, cells["gemsa_bias_clamp_cascode"], X_CLAMP_CASCODE, Y_PMOS, flip=True, gate="s")
    link(top, snap(clamp_cascode["s"][0] + HALF), clamp_cascode["s"], (0, Y_MIDDLE_TIE[0], 0, Y_MIDDLE_TIE[1]))
    drain = clamp_cascode["d"]
    box(top, METAL1, drain[0], drain[1], X_CLAMP_CASCODE + 1.3, drain[3])
    x_drain, y_drain = snap(X_CLAMP_CASCODE + 1.1), (drain[1] + drain[3]) / 2
    x_nc, y_nc = snap(nc[0] + 0.15), (nc[1] + nc[3]) / 2
    via(top, VIA1, x_drain, y_drain)
    via(top, VIA1, x_nc, y_nc)
    box(top, METAL2, x_drain - HALF, y_nc - HALF, x_drain + HALF, y_drain + HALF)
    box(top, METAL2, x_drain - HALF, y_nc - HALF, x_nc + HALF, y_nc + HALF)

    # NB2 and NC down from the switches' lower bars across the middle tie
    link(top, snap(series["x"] + 0.84), series["d"], nb2)
    link(top, snap(switch["x"] + 0.84), switch["d"], nc)

    # VBP: XMP's diode, XMPU's drain, and a Metal2 rail from XMSW's upper bar east to the edge
    bridge(top, unit["g"], unit["d"])
    join(top, unit, clamp_p, "d")
    y_rail = (switch["s"][1] + switch["s"][3]) / 2
    via(top, VIA1, switch["x"] + 0.84, y_rail)
    via(top, VIA1, unit["x"] + 1.34, (unit["d"][1] + unit["d"][3]) / 2)
    box(top, METAL2, unit["x"] + 1.34 - HALF, unit["d"][1] + 0.1, unit["x"] + 1.34 + HALF, y_rail + HALF)
    box(top, METAL2, switch["x"] + 0.84 - HALF, y_rail - HALF, right, y_rail + HALF)
    port(top, METAL2, "VBP", right - 1.0, y_rail - HALF, right, y_rail + HALF)

    # IBIAS from XMS's upper bar west to the edge
    via(top, VIA1, series["x"] + 0.84, y_rail)
    box(top, METAL2, 0.0, y_rail - HALF, series["x"] + 0.84 + HALF, y_rail + HALF)
    port(top, METAL2, "IBIAS", 0.0, y_rail - HALF, 1.0, y_rail + HALF)

    # VBN out east on Metal2, over the east dummy and spine
    via(top, VIA1, vbn[2] - 0.3, y)
    box(top, METAL2, vbn[2] - 0.3 - HALF, y - HALF, right, y + HALF)
    port(top, METAL2, "VBN", right - 1.0, y - HALF, right, y + HALF)

    # Well: AVDD sources up to its tie
    for device in (unit, clamp_p):
        box(top, METAL1, device["s"][0], device["s"][1], device["s"][2], Y_WELL_TIE[0] + 0.1)
    left, end = series["x"] - 0.31, clamp_p["x"] + clamp_p["width"] + 0.31
    box(top, NWELL, left - 0.1, Y_PMOS - 0.31, end + 0.1, Y_WELL_TIE[1] + 0.31)
    well_contacts(top, snap(left + 0.31), Y_WELL_TIE[0], snap(end - 0.31), Y_WELL_TIE[1])
    port(top, METAL1, "AVDD", snap(end - 1.31), Y_WELL_TIE[0], snap(end - 0.31), Y_WELL_TIE[1])

    library = gdstk.Library("gemsa_bias", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
