"""GEMSA LSB switches: one row a control line (inverter, driver and switch, west to east), the plates' groups in the
order of the array's exits, and the auto-zero logic and T-switch in the top row with TOP at the north-east corner."""
import math
import sys

import gdstk

from draw import METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3
from draw import HALF, box, link, mos, port, snap, substrate_tie, via, via_stack, vias, well_tie

DEVICES = {
    "lsbsw_n05": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "lsbsw_n1": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "lsbsw_n2": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "lsbsw_p1": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "lsbsw_p2": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "lsbsw_p4": ("pmos", {"w": "4u", "l": "0.13u", "ng": "1"}),
    "lsbsw_p03_long": ("pmos", {"w": "0.3u", "l": "1u", "ng": "1"}),  # XG1BP
    # Unit switches as fingers of 1.2 um, one finger a unit
    "lsbsw_sw1": ("nmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}),
    "lsbsw_sw2": ("nmos", {"w": "2.4u", "l": "0.13u", "ng": "2"}),
    "lsbsw_sw4": ("nmos", {"w": "4.8u", "l": "0.13u", "ng": "4"}),
    "lsbsw_sw8": ("nmos", {"w": "9.6u", "l": "0.13u", "ng": "8"}),
    "lsbsw_sw16": ("nmos", {"w": "19.2u", "l": "0.13u", "ng": "16"}),
    "lsbsw_az_top": ("nmosHV", {"w": "3u", "l": "0.45u", "ng": "2"}),  # XAZ1: one 3 um finger would reach the north tie
    "lsbsw_az_out": ("nmos", {"w": "8u", "l": "0.13u", "ng": "1"}),  # XAZ2
}

WIDTHS = {"lsbsw_n05": 0.5, "lsbsw_n1": 1.0, "lsbsw_n2": 2.0, "lsbsw_p1": 1.0, "lsbsw_p2": 2.0, "lsbsw_p4": 4.0,
          "lsbsw_p03_long": 0.3}

# Driver n and p by the switch's units; each row's control line, bus, plate and units, south to north in the order
# of the array's plate exits
DRIVERS = {1: ("lsbsw_n05", "lsbsw_p1"), 2: ("lsbsw_n05", "lsbsw_p1"), 4: ("lsbsw_n05", "lsbsw_p1"),
           8: ("lsbsw_n1", "lsbsw_p2"), 16: ("lsbsw_n2", "lsbsw_p4")}
CHAINS = [("SBT", "BUSB", "BT", 1), ("SOT", "OUT", "BT", 1)]
for bit, units in enumerate((1, 2, 4, 8, 16)):
    CHAINS += [(f"{kind}{bit}", bus, f"B{bit}", units) for kind, bus in (("SA", "BUSA"), ("SB", "BUSB"), ("SO", "OUT"))]

# Rows about their gate line: n devices on one side, p devices on the other, ties beyond. Neighbouring rows are
# mirrored and share their ties.
GATE_GAP = 1.3
TIE_GAP = 1.3
SWITCH_WIDTH = 1.2

# Straps and columns, by x
X_TIE = 0.5
VSS_STRAP = (0.6, 1.4)
DVDD_STRAP = (1.9, 2.7)
X_INV = 3.6
X_DRV = X_INV + 2.2
X_SW = X_DRV + 2.2
LINES = {"BUSA": 17.6, "BUSB": 18.6, "OUT": 19.6, "PLATE": 20.6}
X_CHAIN_END = 21.4
Y_FIRST_TIE = 0.8

# Auto-zero row: the logic as inverter-like columns (n below p across one gate bar), its nets on Metal3 tracks over
# the n side, then the T-switch.
AZ_N_SIDE = 3.0
AZ_COLUMNS = [  # n device, p device, gate net, n inner, p inner, p outer
    ("lsbsw_n05", "lsbsw_p1", "AZ", "AZB", "AZB", "DVDD"),  # XIAZ
    ("lsbsw_n05", "lsbsw_p1", "AZB", "AZ1", "AZ1", "DVDD"),  # XTAZ
    ("lsbsw_n05", "lsbsw_p2", "AZB", "G1", "G1X", "DVDD"),  # XG1NA, XG1PA
    ("lsbsw_n05", "lsbsw_p2", "G3", "G1", "G1", "G1X"),  # XG1NB, XG1PB
    ("lsbsw_n1", "lsbsw_p03_long", "G1", "G1B", "G1B", "DVDD"),  # XG1BN, XG1BP
    ("lsbsw_n1", "lsbsw_p4", "G1B", "G2", "G2X", "DVDD"),  # XG2NA, XG2PA
    ("lsbsw_n1", "lsbsw_p4", "G3", "G2", "G2", "G2X"),  # XG2NB, XG2PB
    ("lsbsw_n05", "lsbsw_p1", "AZ1", "G3", "G3X", "DVDD"),  # XG3NA, XG3PA
    ("lsbsw_n05", "lsbsw_p1", "G2", "G3", "G3", "G3X"),  # XG3NB, XG3PB
]
TRACKS = {"G1": 1.5, "G3": 2.2, "G2": 2.9, "AZ1": 3.6, "AZB": 4.3}
COLUMN_GAP = 1.3
# The long-gate p device sits 0.435 um west, so that its gate contacts fall on the n device's
P03_SHIFT = -0.435


class Row:
    """A row about its gate line y: sign +1 puts the n devices below it and the p devices above, -1 the reverse."""

    def __init__(self, y_from, sign, n_side, p_side):
        self.sign = sign
        if sign > 0:
            self.vss = y_from
            self.y = y_from + GATE_GAP + n_side + TIE_GAP
            self.dvdd = self.y + GATE_GAP + p_side + TIE_GAP
            self.end = self.dvdd
        else:
            self.dvdd = y_from
            self.y = y_from + GATE_GAP + p_side + TIE_GAP
            self.vss = self.y + GATE_GAP + n_side + TIE_GAP
            self.end = self.vss

    def nmos(self, top, cell, x, width):
        y = self.y - GATE_GAP - width if self.sign > 0 else self.y + GATE_GAP
        return dict(mos(top, cell, x, y, flip=self.sign > 0, gate="d"), x=x)

    def pmos(self, top, cell, x, width):
        y = self.y + GATE_GAP if self.sign > 0 else self.y - GATE_GAP - width
        return dict(mos(top, cell, x, y, flip=self.sign < 0, gate="d"), x=x)


def tie_end(start, reach):
    """The end of a tie strip from start past reach, 0.46 um over a multiple of the contact pitch long, so that its
    end contacts keep their enclosure."""
    return round(start + 0.46 + 0.5 * math.ceil((reach - start - 0.46) / 0.5 - 1e-9), 3)


def to_tie(top, bar, y_tie):
    """A source bar carried to its tie"""
    box(top, METAL1, bar[0], min(bar[1], y_tie), bar[2], max(bar[3], y_tie))


def stack(top, x, y, upper):
    """Via1 up to Via(upper) at one point, with Metal2 pads between."""
    for level, layer in enumerate((VIA1, VIA2, VIA3)[:upper]):
        via(top, layer, x, y)
        if level < upper - 1:
            box(top, (METAL2, METAL3)[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def gate_via(top, gate_bar, x, y):
    """Via1 on a gate bar's Metal1, carried west to x."""
    box(top, METAL1, x - 0.25, gate_bar[1], gate_bar[0] + 0.2, gate_bar[3])
    via(top, VIA1, x, y)


def chain(top, cells, row, control, bus, units, lines):
    """Input inverter, driver and switch along the row. Returns the switch's bars."""
    n_drv, p_drv = DRIVERS[units]
    y = row.y
    inv_n = row.nmos(top, cells["lsbsw_n05"], X_INV, 0.5)
    inv_p = row.pmos(top, cells["lsbsw_p1"], X_INV, 1.0)
    drv_n = row.nmos(top, cells[n_drv], X_DRV, WIDTHS[n_drv])
    drv_p = row.pmos(top, cells[p_drv], X_DRV, WIDTHS[p_drv])
    switch = row.nmos(top, cells[f"lsbsw_sw{units}"], X_SW, SWITCH_WIDTH)
    for device in (inv_n, drv_n):
        to_tie(top, device["s"], row.vss)
    for device in (inv_p, drv_p):
        to_tie(top, device["s"], row.dvdd)

    # Control line in on Metal1 from the west edge
    box(top, METAL1, 0.0, inv_n["g"][1], inv_n["g"][0] + 0.2, inv_n["g"][3])
    port(top, METAL1, control, 0.0, inv_n["g"][1], 0.5, inv_n["g"][3])

    # Inverter to driver, driver to switch, each on Metal2 along the gate line
    link(top, X_INV + 0.6, inv_n["d"], inv_p["d"])
    gate_via(top, drv_n["g"], X_DRV - 0.5, y)
    box(top, METAL2, X_INV + 0.6 - HALF, y - HALF, X_DRV - 0.5 + HALF, y + HALF)
    link(top, X_DRV + 0.6, drv_n["d"], drv_p["d"])
    gate_via(top, switch["g"], X_SW - 0.5, y)
    box(top, METAL2, X_DRV + 0.6 - HALF, y - HALF, X_SW - 0.5 + HALF, y + HALF)

    # Switch: bus on the inner bar, plate on the outer bar, both out east to their Metal3 lines
    for bar, x_line in ((switch["d"], LINES[bus]), (switch["s"], LINES["PLATE"])):
        y_bar = (bar[1] + bar[3]) / 2
        box(top, METAL1, bar[2] - 0.1, bar[1], x_line + 0.25, bar[3])
        stack(top, x_line, y_bar, 2)
    lines.setdefault(bus, []).append((switch["d"][1] + switch["d"][3]) / 2)
    return switch


def az_logic(top, cells, row):
    """The auto-zero logic's columns. Returns the x span of each net's track and the east end of the logic."""
    y, columns, left = row.y, [], X_INV
    for n_cell, p_cell, gate, n_inner, p_inner, p_outer in AZ_COLUMNS:
        shift = P03_SHIFT if p_cell == "lsbsw_p03_long" else 0.0
        x = left - shift
        n = row.nmos(top, cells[n_cell], x, WIDTHS[n_cell])
        p = row.pmos(top, cells[p_cell], x + shift, WIDTHS[p_cell])
        to_tie(top, n["s"], row.vss)
        if p_outer == "DVDD":
            to_tie(top, p["s"], row.dvdd)
        columns.append(dict(x=x, n=n, p=p, gate=gate, n_inner=n_inner, p_inner=p_inner, p_outer=p_outer))
        end = left + (1.68 if p_cell == "lsbsw_p03_long" else 0.81)
        left = end + COLUMN_GAP

    # Inputs: the west edge for AZ, a hop along the gate line for G1B, a riser to the net's track for the rest
    span = {}

    def reach(net, at):
        low, high = span.get(net, (at, at))
        span[net] = (min(low, at), max(high, at))

    for k, column in enumerate(columns):
        x, gate = column["x"], column["gate"]
        if gate == "AZ":
            box(top, METAL1, 0.0, column["n"]["g"][1], column["n"]["g"][0] + 0.2, column["n"]["g"][3])
            port(top, METAL1, "AZ", 0.0, column["n"]["g"][1], 0.5, column["n"]["g"][3])
        elif gate == "G1B":
            gate_via(top, column["n"]["g"], x - 0.1, y)
            box(top, METAL2, columns[k - 1]["x"] + 0.6 - HALF, y - HALF, x - 0.1 + HALF, y + HALF)
        else:
            gate_via(top, column["n"]["g"], x - 0.1, y)
            y_track = y - row.sign * TRACKS[gate]
            box(top, METAL2, x - 0.1 - HALF, min(y, y_track) - HALF, x - 0.1 + HALF, max(y, y_track) + HALF)
            via(top, VIA2, x - 0.1, y_track)
            reach(gate, x - 0.1)

        # Outputs: the inner bars linked where both are the output, the link carried on to the net's track
        if column["n_inner"] == column["p_inner"]:
            net = column["n_inner"]
            link(top, x + 0.6, column["n"]["d"], column["p"]["d"])
            if net in TRACKS:
                y_track = y - row.sign * TRACKS[net]
                y_bar = (column["p"]["d"][1] + column["p"]["d"][3]) / 2
                box(top, METAL2, x + 0.6 - HALF, min(y_bar, y_track) - HALF, x + 0.6 + HALF, max(y_bar, y_track) + HALF)
                via(top, VIA2, x + 0.6, y_track)
                reach(net, x + 0.6)

    # NOR outputs: the two n inner bars joined on Metal1; the series node from the first p's inner bar to the second
    # p's outer bar on Metal2
    for k in (2, 5, 7):
        a, b = columns[k], columns[k + 1]
        box(top, METAL1, a["n"]["d"][0], a["n"]["d"][1], b["n"]["d"][2], a["n"]["d"][3])
        y_inner = (a["p"]["d"][1] + a["p"]["d"][3]) / 2
        y_outer = (b["p"]["s"][1] + b["p"]["s"][3]) / 2
        via(top, VIA1, a["x"] + 0.4, y_inner)
        via(top, VIA1, b["x"] + 0.4, y_outer)
        box(top, METAL2, a["x"] + 0.4 - HALF, min(y_inner, y_outer) - HALF, a["x"] + 0.4 + HALF,
            max(y_inner, y_outer) + HALF)
        box(top, METAL2, a["x"] + 0.4 - HALF, y_outer - HALF, b["x"] + 0.4 + HALF, y_outer + HALF)
    return span, end


def az_switches(top, cells, row, span, x0):
    """XAZ3, XAZ2 and XAZ1 west to east on one MID line, XAZ1's TOP bar under the north tie. Returns the east edge
    and XAZ2's OUT bar."""
    # XAZ1's gate bar on the G1 track, its TOP bar 0.25 um under the tie's Metal1
    y_az1 = row.y - row.sign * TRACKS["G1"] + 1.3
    x_clamp = x0 + 0.6
    x_out = x_clamp + 0.81 + 1.6
    x_top = x_out + 0.81 + 1.6
    clamp = dict(mos(top, cells["lsbsw_n05"], x_clamp, y_az1 - 1.6, flip=False, gate="d"), x=x_clamp)
    out = dict(mos(top, cells["lsbsw_az_out"], x_out, y_az1 - 9.1, flip=False, gate="d"), x=x_out)
    # XAZ1 flipped with its gate below the outer fingers' bar, so that TOP takes the shared middle diffusion, about half
    # the junction of the two outer ones
    sample = dict(mos(top, cells["lsbsw_az_top"], x_top, y_az1, flip=True, gate="s"), x=x_top)
    sample["s"], sample["d"] = sample["d"], sample["s"]

    # MID on Metal1 from the clamp's upper bar to XAZ1's lower bar
    box(top, METAL1, clamp["s"][0], sample["d"][1], sample["d"][2], sample["d"][3])

    # Gates from the tracks: G3 and G2 down on Metal2 west of their switch, G1 straight down onto XAZ1's gate bar
    y = row.y
    for net, device, x in (("G3", clamp, x0), ("G2", out, x_clamp + 0.81 + 0.8)):
        y_track = y - row.sign * TRACKS[net]
        y_gate = (device["g"][1] + device["g"][3]) / 2
        gate_via(top, device["g"], x, y_gate)
        via(top, VIA2, x, y_track)
        box(top, METAL2, x - HALF, min(y_gate, y_track) - HALF, x + HALF, max(y_gate, y_track) + HALF)
        span[net] = (span[net][0], x)
    x_g1 = snap((sample["g"][0] + sample["g"][2]) / 2)
    y_g1 = (sample["g"][1] + sample["g"][3]) / 2
    stack(top, x_g1, y_g1, 2)
    span["G1"] = (span["G1"][0], x_g1)
    for net, (low, high) in span.items():
        y_track = y - row.sign * TRACKS[net]
        box(top, METAL3, low - 0.25, y_track - HALF, high + 0.25, y_track + HALF)

    # VCM from the clamp's lower bar north on Metal2
    x_vcm = x_clamp + 0.6
    y_vcm = (clamp["d"][1] + clamp["d"][3]) / 2
    via(top, VIA1, x_vcm, y_vcm)
    y_edge = row.vss + 0.6
    box(top, METAL2, x_vcm - HALF, y_vcm - HALF, x_vcm + HALF, y_edge)
    port(top, METAL2, "VCM", x_vcm - HALF, y_edge - 0.6, x_vcm + HALF, y_edge)

    # TOP from XAZ1's upper bar, carried east of the device before it climbs to a TopMetal1 pad on the north edge.
    # A stack over the gate's poly had coupled 0.1 fF onto G1.
    x_stack = snap(sample["s"][2] + 1.05)
    y_stack = (sample["s"][1] + sample["s"][3]) / 2
    box(top, METAL1, sample["s"][2] - 0.1, sample["s"][1], x_stack + 0.25, sample["s"][3])
    via_stack(top, x_stack, y_stack, 0, 4, size=0.5)
    box(top, METAL5, x_stack - 0.5, y_stack - 0.5, x_stack + 0.5, y_stack + 0.5)
    box(top, TOPVIA1, x_stack - 0.21, y_stack - 0.21, x_stack + 0.21, y_stack + 0.21)
    box(top, TOPMETAL1, x_stack - 1.0, y_stack - 1.0, x_stack + 1.0, y_edge)
    port(top, TOPMETAL1, "TOP", x_stack - 1.0, y_edge - 1.0, x_stack + 1.0, y_edge)
    return x_top + sample["width"], out


def draw(top, cells):
    rows, y = [], Y_FIRST_TIE
    for k, (control, bus, plate, units) in enumerate(CHAINS):
        n_drv, p_drv = DRIVERS[units]
        rows.append(Row(y, 1 if k % 2 == 0 else -1, max(WIDTHS[n_drv], SWITCH_WIDTH), WIDTHS[p_drv]))
        y = rows[-1].end
    az = Row(y, -1, AZ_N_SIDE, 4.0)

    lines, plates = {}, {}
    for row, (control, bus, plate, units) in zip(rows, CHAINS):
        switch = chain(top, cells, row, control, bus, units, lines)
        plates.setdefault(plate, []).append((switch["s"][1] + switch["s"][3]) / 2)
    span, logic_end = az_logic(top, cells, az)
    east, out = az_switches(top, cells, az, span, logic_end + 2.0)
    width = math.ceil((east + 3.4) * 10) / 10

    # Ties: VSS below and above each pair of rows across the block, DVDD between them across the logic, one NWell
    # over each pair's p sides
    for y_tie in sorted({row.vss for row in rows + [az]}):
        end = tie_end(X_TIE, width - 0.95) if y_tie == az.vss else X_CHAIN_END
        substrate_tie(top, X_TIE, y_tie - 0.2, end, y_tie + 0.2)
        vias(top, VIA1, VSS_STRAP[0], y_tie - 0.2, VSS_STRAP[1], y_tie + 0.2)
    for k in range(0, len(rows), 2):
        row, upper = rows[k], az if k == len(rows) - 1 else rows[k + 1]
        end = tie_end(X_TIE, (logic_end if upper is az else X_DRV + 0.81) + 0.3)
        well_tie(top, X_TIE, row.dvdd - 0.2, end, row.dvdd + 0.2)
        vias(top, VIA1, DVDD_STRAP[0], row.dvdd - 0.2, DVDD_STRAP[1], row.dvdd + 0.2)
        box(top, NWELL, X_TIE - 0.31, row.y, end + 0.31, upper.y)

    # East tie beside the T-switch, down to XAZ2's gate
    x_tie = tie_end(X_TIE, width - 0.95) - 0.4
    substrate_tie(top, x_tie, snap(out["g"][1] - 0.6), x_tie + 0.4, az.vss, keep_out=0.6)

    # Bus and plate lines on Metal3; plate ports on the east edge at each group's middle
    top_y = az.vss + 0.6
    for name in ("BUSA", "BUSB"):
        x = LINES[name]
        box(top, METAL3, x - 0.25, 0.0, x + 0.25, max(lines[name]) + 0.25)
        port(top, METAL3, name, x - 0.25, 0.0, x + 0.25, 0.6)
    y_out = (out["d"][1] + out["d"][3]) / 2
    x = LINES["OUT"]
    box(top, METAL3, x - 0.25, min(lines["OUT"]) - 0.25, x + 0.25, y_out + 0.25)
    box(top, METAL3, x - 0.25, y_out - 0.25, out["x"] + 0.5, y_out + 0.25)
    stack(top, out["x"] + 0.4, y_out, 2)
    x_riser = snap(out["x"] - 1.6)
    via(top, VIA3, x_riser, y_out)
    box(top, METAL4, x_riser - 0.25, y_out - 0.25, x_riser + 0.25, top_y)
    port(top, METAL4, "OUT", x_riser - 0.25, top_y - 0.6, x_riser + 0.25, top_y)
    x = LINES["PLATE"]
    for plate, ys in plates.items():
        box(top, METAL3, x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
        middle = snap(sum(ys) / len(ys))
        box(top, METAL3, x - 0.25, middle - 0.25, width, middle + 0.25)
        port(top, METAL3, plate, width - 0.6, middle - 0.25, width, middle + 0.25)

    # Supply straps on Metal2 along the west edge
    box(top, METAL2, VSS_STRAP[0], 0.0, VSS_STRAP[1], top_y)
    box(top, METAL2, DVDD_STRAP[0], 0.0, DVDD_STRAP[1], top_y)
    port(top, METAL2, "VSS", VSS_STRAP[0], 0.0, VSS_STRAP[1], 0.6)
    port(top, METAL2, "DVDD", DVDD_STRAP[0], 0.0, DVDD_STRAP[1], 0.6)
    return width, top_y


def main(devices_path, out_path):
    units = gdstk.read_gds(devices_path)
    cells = {cell.name: cell for cell in units.cells if cell.name in DEVICES}
    top = gdstk.Cell("gemsa_lsbsw")
    draw(top, cells)
    library = gdstk.Library("gemsa_lsbsw", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
