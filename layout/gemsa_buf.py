"""GEMSA buffer: five transistor rows and an rppd bank under the output capacitor, Cc beside them."""
import math
import sys

import gdstk

from draw import METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL, THICK_OXIDE, TOPMETAL1
from draw import TOPVIA1, VIA1, VIA2, VIA3, VIA4, HALF, bounds, box, link, mos, port, rect, snap, substrate_tie, via, via_stack
from draw import well_contacts

DEVICES = {
    "buf_pair": ("pmosHV", {"w": "100u", "l": "0.5u", "ng": "10"}),
    "buf_pair_dummy": ("pmosHV", {"w": "20u", "l": "0.5u", "ng": "2"}),
    "buf_switch_tail": ("pmosHV", {"w": "80u", "l": "0.45u", "ng": "8"}),
    "buf_switch_mirror": ("pmosHV", {"w": "20u", "l": "0.45u", "ng": "2"}),
    "buf_switch_load": ("pmosHV", {"w": "40u", "l": "0.45u", "ng": "4"}),
    "buf_sink": ("nmos", {"w": "4u", "l": "4u", "ng": "2"}),
    "buf_sink_unit": ("nmos", {"w": "2u", "l": "4u", "ng": "1"}),
    "buf_cascode": ("nmos", {"w": "12u", "l": "1u", "ng": "1"}),
    "buf_cascode_bias": ("nmos", {"w": "0.8u", "l": "6u", "ng": "1"}),
    "buf_tail": ("pmos", {"w": "90u", "l": "2u", "ng": "9"}),
    "buf_unit": ("pmos", {"w": "10u", "l": "2u", "ng": "1"}),
    "buf_mirror": ("pmos", {"w": "4u", "l": "2u", "ng": "1"}),
    "buf_load_a": ("pmos", {"w": "70u", "l": "2u", "ng": "7"}),
    "buf_load_b": ("pmos", {"w": "80u", "l": "2u", "ng": "8"}),
    "buf_driver": ("nmosHV", {"w": "110u", "l": "1u", "ng": "11"}),
    "buf_clamp_gate": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "buf_clamp_out": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "buf_clamp_node": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "buf_degeneration": ("rppd", {"w": "2u", "l": "96.8u", "b": "0"}),
    "buf_degeneration_unit": ("rppd", {"w": "0.5u", "l": "97.5u", "b": "2"}),
    "buf_mirror_degeneration": ("rppd", {"w": "0.5u", "l": "58u", "b": "0"}),
    "buf_load_degeneration": ("rppd", {"w": "1u", "l": "64.4u", "b": "0"}),
    "buf_load_unit_degeneration": ("rppd", {"w": "0.5u", "l": "97u", "b": "4"}),
    "buf_zero": ("rppd", {"w": "1u", "l": "30u", "b": "0"}),
    # Cc and the output capacitor in two halves each, since one MIM may hold at most 5625 um2 (MIM.g). The filter
    # capacitors stand in a strip above the output capacitor, XCSU reshaped to fit it. LVS compares MIM area.
    "buf_compensation": ("cmim", {"w": "105.2u", "l": "53.4u"}),
    "buf_output": ("cmim", {"w": "130.3u", "l": "38.46u"}),
    "buf_sink_filter": ("cmim", {"w": "61.77u", "l": "20.98u"}),
    "buf_load_filter": ("cmim", {"w": "13u", "l": "13u"}),
}

PITCH = 0.7


class Channel:
    """Metal3 tracks between two rows, one a net, each as long as the drops and risers that reach it."""

    def __init__(self, y, nets):
        self.y = {}
        for net in nets:
            if net:
                self.y[net] = y
            y += PITCH
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self, cell):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            box(cell, METAL3, low - 0.25, y - HALF, high + 0.25, y + HALF)


def drop(cell, channel, net, bar, x=None):
    """A Metal2 line from a device's Metal1 bar to the net's track."""
    x = snap((bar[0] + bar[2]) / 2 if x is None else x)
    y_bar, y_track = (bar[1] + bar[3]) / 2, channel.y[net]
    via(cell, VIA1, x, y_bar)
    via(cell, VIA2, x, y_track)
    box(cell, METAL2, x - HALF, min(y_bar, y_track) - HALF, x + HALF, max(y_bar, y_track) + HALF)
    channel.reach(net, x)


def riser(cell, net, x, *channels, up_to=None):
    """A Metal4 line joining the net's tracks in several channels, or one track to a point above."""
    ys = [channel.y[net] for channel in channels] + ([up_to] if up_to else [])
    for channel in channels:
        via(cell, VIA3, x, channel.y[net])
        channel.reach(net, x)
    box(cell, METAL4, x - HALF, min(ys) - HALF, x + HALF, max(ys) + HALF)


def resistor(top, cell, x, y):
    """Places an rppd cell with its body's lower left corner at (x, y), its heads grown 0.6 um outward on Metal1.
    Returns the (x, y) of a via point on the lower and the upper head."""
    top.add(gdstk.Reference(cell, (x, y)))
    lower, upper = sorted(bounds(cell, METAL1), key=lambda head: head[1])
    box(top, METAL1, x + lower[0], y + lower[1] - 0.6, x + lower[2], y + lower[3])
    box(top, METAL1, x + upper[0], y + upper[1], x + upper[2], y + upper[3] + 0.6)
    return ((snap(x + (lower[0] + lower[2]) / 2), snap(y + lower[1] - 0.15)),
            (snap(x + (upper[0] + upper[2]) / 2), snap(y + upper[3] + 0.15)))


# Bank on the left, rows on the right with a channel of Metal3 tracks below each, Metal4 risers between channels.
# The output capacitor's halves cover both, the filter capacitors a strip above them, and Cc stands beside. The
# bias and tail nodes' power-down clamps sit in a row east of the switches.
X_BANK, Y_BANK = 1.0, 8.6
X_T = 34.5
Y_ROW = {1: 9.0, 2: 27.2, 3: 35.8, 4: 48.4, 5: 67.5}
WIDTH_REGION = 131.5
AVDD_PLATE = 7.0
HEIGHT = 109.2
X_CC = WIDTH_REGION + 4.2  # Cc's top plate 1.64 um (TM1.b) clear of the OUT strap west of it
Y_STRIP = 59.5


def channels():
    return [Channel(0.7, ["INP", "INN", "PD", "TM", "SL", "SLN", "SC", "SU", "S1", "S2", "TAIL"]),
            Channel(20.3, ["F1", "F2", "TD", "AVDD", "S1", "S2", "SU", "VSN"]),
            Channel(30.4, ["F1", "F2", None, None, "VSN", "VBL", "SC"]),
            Channel(40.8, ["S1", "S2", "SLN", "VSN", "VCN", "N1", "G2", "TD", "VBP"]),
            Channel(60.6, ["AVDD", "TM", "SM1", "SM2", "SLR", "SLU", "N1", "PD"]),
            Channel(79.5, ["OUT", "VBL"])]


def row(top, cells, y, items, flip, gate, x=X_T):
    """Places (name, cell, gap before) left to right from x; returns each one's bars and left edge."""
    placed = {}
    for name, cell, gap in items:
        x += gap
        placed[name] = dict(mos(top, cells[cell], x, y, flip, gate), x=x)
        x += placed[name]["width"]
    return placed


def join(top, first, last, key):
    """Metal1 across the same bar of neighbouring devices."""
    box(top, METAL1, first[key][0], first[key][1], last[key][2], last[key][3])


def dummy(top, device):
    """Ties a dummy's gate bar to its source bar at the left end and to its drain bar at the right end."""
    link(top, device["g"][0] + 0.3, device["g"], device["s"])
    link(top, device["g"][2] - 0.3, device["g"], device["d"])


def pair_row(top, cells, ch):
    """Input pair in common centroid (dummy, A, B, tie, B, A, dummy) in its own well on TAIL, then the thick-oxide
    power-down switches in an AVDD well."""
    y = Y_ROW[1]
    pair = row(top, cells, y, [("dummy_left", "buf_pair_dummy", 1.0), ("a1", "buf_pair", 0.8), ("b1", "buf_pair", 0.8),
                               ("b2", "buf_pair", 1.5), ("a2", "buf_pair", 0.8), ("dummy_right", "buf_pair_dummy", 0.8)],
               flip=True, gate="s")
    ties = [X_T, pair["b1"]["x"] + 9.6, pair["dummy_right"]["x"] + 2.56]
    right = ties[2] + 0.5
    rect(top, NWELL, X_T - 0.62, y - 0.62, right + 0.62, y + 10.62)
    rect(top, THICK_OXIDE, X_T - 0.62, y - 0.62, right + 0.62, y + 10.62)
    for x in ties:
        well_contacts(top, x, y, x + 0.5, y + 10.0)
    tail = (X_T, y - 0.8, right, y - 0.3)
    box(top, METAL1, *tail)
    box(top, METAL1, ties[1], y - 0.8, ties[1] + 0.5, y)
    for x, dummy_name in ((X_T, "dummy_left"), (ties[2], "dummy_right")):
        device = pair[dummy_name]
        box(top, METAL1, x, y - 1.5, x + 0.5, y + 10.8)
        for key in "gd":
            box(top, METAL1, min(x, device[key][0]), device[key][1], max(x + 0.5, device[key][2]), device[key][3])
    join(top, pair["b1"], pair["b2"], "g")
    join(top, pair["b1"], pair["b2"], "d")
    for name, net in (("a1", "F1"), ("b1", "F2"), ("b2", "F2"), ("a2", "F1")):
        drop(top, ch[1], net, pair[name]["d"], pair[name]["x"] + (2.0 if net == "F1" else 6.0))
    drop(top, ch[0], "INP", pair["a1"]["g"], pair["a1"]["x"] + 4.5)
    drop(top, ch[0], "INP", pair["a2"]["g"], pair["a2"]["x"] + 4.5)
    drop(top, ch[0], "INN", pair["b1"]["g"], pair["b1"]["x"] + 4.5)

    # Power-down switches, XSWT's drain on the TAIL bar
    x = right + 0.62 + 1.8 + 0.62
    switches = {}
    for name, cell in (("tail", "buf_switch_tail"), ("mirror", "buf_switch_mirror"), ("load", "buf_switch_load")):
        switches[name] = dict(mos(top, cells[cell], x, y, flip=False, gate="d"), x=x)
        x += switches[name]["width"] + 0.8
    tie = x - 0.3
    rect(top, NWELL, switches["tail"]["x"] - 0.62, y - 0.62, tie + 0.5 + 0.62, y + 10.62)
    rect(top, THICK_OXIDE, switches["tail"]["x"] - 0.62, y - 0.62, tie + 0.5 + 0.62, y + 10.62)
    well_contacts(top, tie, y, tie + 0.5, y + 10.0)
    box(top, METAL1, tie, y, tie + 0.5, y + 10.8)
    box(top, METAL1, right, tail[1], switches["tail"]["d"][2], tail[3])
    join(top, switches["tail"], switches["load"], "g")
    box(top, METAL1, switches["mirror"]["s"][0], y + 10.3, tie + 0.5, y + 10.8)
    drop(top, ch[0], "PD", switches["tail"]["g"], switches["tail"]["x"] + 3.0)
    drop(top, ch[1], "TD", switches["tail"]["s"], switches["tail"]["x"] + 3.4)
    drop(top, ch[0], "TM", switches["mirror"]["d"], switches["mirror"]["x"] + 0.6)
    drop(top, ch[0], "SL", switches["load"]["d"], switches["load"]["x"] + 1.7)
    drop(top, ch[1], "AVDD", switches["load"]["s"], switches["load"]["x"] + 2.5)
    drop(top, ch[0], "TAIL", switches["tail"]["d"], switches["tail"]["x"] + 6.2)
    return pair, switches


def sink_rows(top, cells, ch):
    """Folding sinks in two rows, A (XS1) and B (XS2) in two-finger groups around the unit (XSU below, XLN above),
    mirrored between the rows so that both share one centroid; the cascodes and their bias diode after the upper
    row. Drains face the channel between the rows, where a substrate tie runs."""
    lower = [("dummy_left", "buf_sink_unit", 0.0), ("a1", "buf_sink", 0.8), ("b1", "buf_sink", 0.8),
             ("a2", "buf_sink", 0.8), ("unit", "buf_sink_unit", 0.8), ("b2", "buf_sink", 0.8), ("a3", "buf_sink", 0.8),
             ("b3", "buf_sink", 0.8), ("dummy_right", "buf_sink_unit", 0.8)]
    upper = [(name.translate(str.maketrans("ab", "ba")) if name[0] in "ab" else name, cell, gap)
             for name, cell, gap in lower]
    upper += [("cascode1", "buf_cascode", 1.0), ("cascode2", "buf_cascode", 0.8), ("bias", "buf_cascode_bias", 0.8)]
    low = row(top, cells, Y_ROW[2], lower, flip=True, gate="s")
    high = row(top, cells, Y_ROW[3], upper[:9], flip=False, gate="s")
    high.update(row(top, cells, Y_ROW[3], upper[9:], True, "d", high["dummy_right"]["x"] + 4.68))

    # Substrate tie between the rows. Its length is 0.46 um over a multiple of the contact pitch, so that the end
    # contacts keep their enclosure in draw.substrate_tie.
    y_tie = (ch[2].y["F2"] + ch[2].y["VSN"]) / 2
    length = 0.46 + 0.5 * math.ceil((high["bias"]["x"] + 6.68 - X_T - 0.46) / 0.5)
    substrate_tie(top, X_T, y_tie - 0.2, X_T + length, y_tie + 0.2)
    via_stack(top, X_T + 1.0, y_tie, 0, 4)
    for placed in (low, high):
        for name in ("dummy_left", "dummy_right"):
            device = placed[name]
            box(top, METAL1, device["d"][0], min(device["d"][1], y_tie), device["d"][2], max(device["d"][3], y_tie))
            dummy(top, device)

    for placed, sources, drains in ((low, ch[1], ch[2]), (high, ch[3], ch[2])):
        join(top, placed["a1" if placed is low else "b1"], placed["b3" if placed is low else "a3"], "g")
        for name in ("a1", "b1", "a2", "b2", "a3", "b3"):
            device, net = placed[name], name[0].translate(str.maketrans("ab", "12"))
            drop(top, sources, "S" + net, device["s"], device["x"] + 1.5)
            drop(top, drains, "F" + net, device["d"], device["x"] + (3.6 if placed is low else 5.4))
        drop(top, sources, "VSN", placed["unit"]["g"], placed["unit"]["x"] - 0.4)
    drop(top, ch[1], "SU", low["unit"]["s"], low["unit"]["x"] + 0.5)
    drop(top, ch[2], "VSN", low["unit"]["d"], low["unit"]["x"] + 3.6)
    drop(top, ch[3], "SLN", high["unit"]["s"], high["unit"]["x"] + 0.5)
    drop(top, ch[2], "VBL", high["unit"]["d"], high["unit"]["x"] + 4.2)

    # Cascodes in one 12 um finger each, as in the schematic. Four 3 um fingers cost 2 dB of open-loop gain.
    join(top, high["cascode1"], high["cascode2"], "g")
    for name, source, drain in (("cascode1", "F1", "N1"), ("cascode2", "F2", "G2")):
        device = high[name]
        drop(top, ch[2], source, device["s"], device["x"] + 0.8)
        drop(top, ch[3], drain, device["d"], device["x"] + 0.4)
    drop(top, ch[3], "VCN", high["cascode2"]["g"], high["cascode2"]["x"] - 0.4)
    bias = high["bias"]
    link(top, bias["x"] + 6.1, bias["d"], bias["g"])
    drop(top, ch[3], "VCN", bias["g"], bias["x"] + 3.0)
    drop(top, ch[2], "SC", bias["s"], bias["x"] + 0.5)
    return low, high


def bias_rows(top, cells, ch):
    """The VBP family (XT in two halves around XSBP and XCBP) and the mirror XT1 and XT2 in the lower row, the load
    family (XL in two halves around XLU) in the upper row, one AVDD well over both with its tie between them."""
    y4, y5 = Y_ROW[4], Y_ROW[5]
    low = row(top, cells, y4, [("dummy_left", "buf_unit", 0.0), ("tail_a", "buf_tail", 0.8), ("sinks", "buf_unit", 0.8),
                                ("cascodes", "buf_unit", 0.8), ("tail_b", "buf_tail", 0.8),
                                ("dummy_right", "buf_unit", 0.8)], flip=False, gate="d")
    low.update(row(top, cells, y4, [("mirror_dummy_left", "buf_mirror", 1.2), ("mirror1", "buf_mirror", 0.8),
                                    ("mirror2", "buf_mirror", 0.8), ("mirror_dummy_right", "buf_mirror", 0.8)],
                   False, "d", low["dummy_right"]["x"] + 2.68))
    high = row(top, cells, y5, [("dummy_left", "buf_unit", 0.0), ("load_a", "buf_load_a", 0.8), ("unit", "buf_unit", 0.8),
                                 ("load_b", "buf_load_b", 0.8), ("dummy_right", "buf_unit", 0.8)], flip=True, gate="d")
    right_low = low["mirror_dummy_right"]["x"] + 2.68
    right_high = high["dummy_right"]["x"] + 2.68
    rect(top, NWELL, X_T - 0.62, y4 - 0.62, right_low + 0.62, Y_STRIP + 0.5 + 0.62)
    rect(top, NWELL, X_T - 0.62, Y_STRIP, right_high + 0.62, y5 + 10.62)
    well_contacts(top, X_T, Y_STRIP, right_low, Y_STRIP + 0.5)
    strip = (X_T, Y_STRIP, right_low, Y_STRIP + 0.5)

    # AVDD sources onto the tie
    for name in ("dummy_left", "tail_a", "sinks", "tail_b", "dummy_right", "mirror_dummy_left", "mirror_dummy_right"):
        bar = low[name]["s"]
        box(top, METAL1, bar[0], bar[3] - 0.1, bar[2], Y_STRIP + 0.1)
    for name in ("dummy_left", "dummy_right"):
        bar = high[name]["s"]
        box(top, METAL1, bar[0], Y_STRIP + 0.4, bar[2], bar[1] + 0.1)
        dummy(top, high[name])
    for name in ("dummy_left", "dummy_right", "mirror_dummy_left", "mirror_dummy_right"):
        dummy(top, low[name])
    drop(top, ch[4], "AVDD", strip, low["dummy_right"]["x"] + 3.28)

    # The strip up to the AVDD plate every few um: the VBP units copy the bias's XMP at gm/ID 20, so each mV
    # of AVDD wiring drop costs 2 % of their current
    for name in ("tail_a", "tail_b"):
        for offset in (3.0, 9.0, 15.0):
            via_stack(top, low[name]["x"] + offset, Y_STRIP + 0.25, 0, 2)
    for name in ("dummy_left", "sinks", "dummy_right"):
        via_stack(top, low[name]["x"] + 1.2, Y_STRIP + 0.25, 0, 2)

    # Lower row
    join(top, low["tail_a"], low["tail_b"], "g")
    join(top, low["mirror1"], low["mirror2"], "g")
    link(top, low["mirror2"]["x"] + 2.1, low["mirror2"]["d"], low["mirror2"]["g"])
    for channel, net, name, bar, offset in ((3, "VBP", "tail_a", "g", None), (3, "TD", "tail_a", "d", 12.0),
                                             (3, "TD", "tail_b", "d", 12.0), (3, "VSN", "sinks", "d", 2.2),
                                             (3, "VCN", "cascodes", "d", 2.2), (4, "TM", "cascodes", "s", 0.47),
                                             (3, "G2", "mirror1", "g", 0.6), (3, "N1", "mirror1", "d", 2.2),
                                             (4, "SM1", "mirror1", "s", 0.47), (4, "SM2", "mirror2", "s", 0.47)):
        x = low["sinks"]["x"] - 0.4 if offset is None else low[name]["x"] + offset
        drop(top, ch[channel], net, low[name][bar], x)

    # Upper row
    join(top, high["load_a"], high["load_b"], "g")
    link(top, high["unit"]["x"] + 2.1, high["unit"]["d"], high["unit"]["g"])
    for channel, net, name, bar, offset in ((5, "VBL", "unit", "g", 1.0), (4, "SLU", "unit", "s", 0.47),
                                             (4, "SLR", "load_a", "s", 7.2), (5, "OUT", "load_a", "d", 9.6),
                                             (4, "SLR", "load_b", "s", 7.2), (5, "OUT", "load_b", "d", 9.6)):
        drop(top, ch[channel], net, high[name][bar], high[name]["x"] + offset)
    return low, high, right_high


def second_stage(top, cells, ch, x):
    """XN with the two clamps beside the load row, between substrate ties, outside the AVDD well."""
    y = Y_ROW[5]
    ties = [x + 0.8, 0.0]
    driver_x = ties[0] + 0.5 + 0.64
    driver = dict(mos(top, cells["buf_driver"], driver_x, y, flip=True, gate="s"), x=driver_x)
    out_x = driver_x + driver["width"] + 0.8
    out = dict(mos(top, cells["buf_clamp_out"], out_x, y, flip=True, gate="s"), x=out_x)
    gate_x = out_x + 0.81 + 0.65
    gate = dict(mos(top, cells["buf_clamp_gate"], gate_x, y, flip=False, gate="d"), x=gate_x)
    ties[1] = gate_x + 0.81 + 0.63
    for tie in ties:
        substrate_tie(top, tie, y - 0.8, tie + 0.5, y + 10.0)
        via_stack(top, tie + 0.25, y + 9.0, 0, 4)
    box(top, METAL1, ties[0], driver["s"][1], out["s"][2], driver["s"][3])
    box(top, METAL1, gate["s"][0], gate["s"][1], ties[1] + 0.5, gate["s"][3])
    join(top, out, gate, "g")
    drop(top, ch[4], "N1", driver["g"], driver_x + 8.0)
    drop(top, ch[4], "N1", gate["d"], gate_x + 0.35)
    drop(top, ch[4], "PD", out["g"], gate_x - 0.33)
    drop(top, ch[5], "OUT", driver["d"], driver_x + 8.0)
    drop(top, ch[5], "OUT", out["d"], out_x + 0.4)
    return ties[1] + 0.5


def clamps(top, cells, ch):
    """The power-down clamps of the bias and tail nodes in one row east of the switches, gates on PD, sources on a
    substrate tie above them, each drain on its net's track."""
    # 2 um clear of the switch well
    x, y = 102.5, 12.0
    placed = []
    for net, channel in (("TM", 0), ("TAIL", 0), ("TD", 1), ("VSN", 1), ("VBL", 2), ("VCN", 3)):
        device = mos(top, cells["buf_clamp_node"], x, y, flip=False, gate="d")
        drop(top, ch[channel], net, device["d"], x + 0.4)
        placed.append(device)
        x += 4.0
    join(top, placed[0], placed[-1], "g")
    join(top, placed[0], placed[-1], "s")
    drop(top, ch[0], "PD", placed[0]["g"], 104.7)

    # Tie length 0.46 um over a multiple of the contact pitch, as between the sink rows
    substrate_tie(top, 102.3, y + 1.3, 102.3 + 0.46 + 0.5 * 43, y + 1.7)
    for at in (104.7, 116.9):
        via_stack(top, at, y + 1.5, 0, 4)


BANK = [("buf_degeneration", "VSS", "VSS"), ("buf_degeneration", "S1", "VSS"), ("buf_degeneration_unit", "SC", "VSS"),
        ("buf_degeneration_unit", "SU", "VSS"), ("buf_degeneration_unit", "SLN", "VSS"), ("buf_degeneration", "S2", "VSS"),
        ("buf_degeneration", "VSS", "VSS"), ("buf_mirror_degeneration", "TM", "SM1"),
        ("buf_mirror_degeneration", "TM", "SM2"), ("buf_load_unit_degeneration", "TM", "SLU"),
        ("buf_load_degeneration", "SL", "SLR")]


def bank(top, cells, ch):
    """The rppd resistors side by side, lower heads on their nets' tracks below, the degeneration group (XRS1, the
    three unit copies, XRS2, a dummy at each end) on one VSS bar above."""
    x, vss = X_BANK, []
    for cell, lower_net, upper_net in BANK:
        lower, upper = resistor(top, cells[cell], x, Y_BANK)
        if lower_net == "VSS":
            link(top, lower[0], (0, lower[1], 0, lower[1]), (0, upper[1], 0, upper[1]))
        else:
            drop(top, ch[0], lower_net, (lower[0], lower[1], lower[0], lower[1]))
        if upper_net == "VSS":
            vss.append(upper[0])
        else:
            drop(top, ch[4], upper_net, (upper[0], upper[1], upper[0], upper[1]))
        x += bounds(cells[cell], METAL1)[-1][2] + 0.02 + 0.9
    y_bar = Y_BANK + 99.47
    for at in vss:
        box(top, METAL1, at - 0.23, Y_BANK + 96.9, at + 0.23, y_bar + 0.5)
    box(top, METAL1, vss[0] - 0.2, y_bar, vss[-1] + 0.2, y_bar + 0.5)
    for at in (vss[1], vss[-2]):
        via_stack(top, at, y_bar + 0.25, 0, 4)


def risers(top, ch):
    for net, x, chosen in (("S1", 29.6, (0, 1, 3)), ("S2", 30.3, (0, 1, 3)), ("SC", 31.0, (0, 2)), ("SLN", 31.7, (0, 3)),
                           ("TM", 32.4, (0, 4)), ("PD", 33.1, (0, 4)), ("F1", X_T + 10.0, (1, 2)),
                           ("F2", X_T + 11.0, (1, 2)), ("VSN", X_T + 37.4, (1, 2, 3)), ("VBL", X_T + 40.5, (2, 5)),
                           ("TD", X_T + 54.5, (1, 3)), ("N1", X_T + 71.0, (3, 4))):
        riser(top, net, x, *(ch[n] for n in chosen))

    # AVDD for the switch row, 1.5 um wide with three vias at each end
    x = X_T + 62.5
    for offset in (-0.5, 0.0, 0.5):
        riser(top, "AVDD", x + offset, ch[1], ch[4])
    box(top, METAL4, x - 0.75, ch[1].y["AVDD"] - HALF, x + 0.75, ch[4].y["AVDD"] + HALF)


# A top plate reaches the metal below through TopVia1 onto a Metal5 island beside its MIM.
Y_CO = 0.6
CO_LENGTH = 38.46
CC_LENGTH = 53.4
Y_FILTER = 87.62


def island(top, x, y):
    """A Metal5 island with a TopVia1 above and a Via4 below."""
    box(top, METAL5, x - 0.7, y - 0.6, x + 0.7, y + 2.0)
    box(top, TOPVIA1, x - 0.21, y + 1.09, x + 0.21, y + 1.51)
    via(top, VIA4, x, y)
    box(top, METAL4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def capacitors(top, cells, ch):
    output, compensation = cells["buf_output"], cells["buf_compensation"]
    for y in (Y_CO, Y_CO + CO_LENGTH + 1.2):
        top.add(gdstk.Reference(output, (0.6, y)))
    for x in (20.0, WIDTH_REGION - 40.0):
        box(top, TOPMETAL1, x, Y_CO + CO_LENGTH - 0.86, x + 3.0, Y_CO + CO_LENGTH + 1.2 + 0.86)
    # VSS on Metal5 from the upper half's bottom plate up to XCSU's, which stands in the strip above
    box(top, METAL5, 0.0, Y_CO + 2 * CO_LENGTH + 1.2 + 0.6, WIDTH_REGION, Y_FILTER - 0.6)

    # Filter capacitors, XCSU's bottom plate on the VSS plate
    sink_filter, load_filter = cells["buf_sink_filter"], cells["buf_load_filter"]
    top.add(gdstk.Reference(sink_filter, (3.6, Y_FILTER)))
    top.add(gdstk.Reference(load_filter, (87.6, Y_FILTER + 0.7)))
    island(top, 1.6, 97.0)
    box(top, TOPMETAL1, 0.97, 97.4, 4.5, 99.2)
    riser(top, "SU", 1.6, ch[0], ch[1], up_to=97.0)
    island(top, 102.7, 97.0)
    box(top, TOPMETAL1, 99.5, 97.4, 103.33, 99.2)
    riser(top, "TM", 102.7, ch[4], up_to=97.0)
    riser(top, "SLU", 90.0, ch[4], up_to=90.0)
    via(top, VIA4, 90.0, 90.0)
    box(top, METAL4, 89.7, 89.7, 90.3, 90.3)

    # Cc, its bottom plate grown left to a landing for the output capacitor's top plate
    for y in (Y_CO, Y_CO + CC_LENGTH + 1.2):
        top.add(gdstk.Reference(compensation, (X_CC, y)))
    box(top, TOPMETAL1, X_CC + 40.0, Y_CO + CC_LENGTH - 0.86, X_CC + 43.0, Y_CO + CC_LENGTH + 1.2 + 0.86)
    box(top, METAL5, X_CC - 2.8, 78.9, X_CC - 0.6, 84.8)
    box(top, TOPMETAL1, WIDTH_REGION - 2.0, 81.5, WIDTH_REGION + 2.72, 84.5)
    # down onto the output capacitor's upper half, west of Rz's NZ strap
    box(top, TOPMETAL1, WIDTH_REGION - 2.0, Y_CO + 2 * CO_LENGTH + 1.2 - 3.0, WIDTH_REGION - 0.3, 84.5)
    for y in (82.2, 83.4):
        box(top, TOPVIA1, WIDTH_REGION + 1.79, y - 0.21, WIDTH_REGION + 2.21, y + 0.21)
    ch[5].reach("OUT", WIDTH_REGION + 2.3)
    via_stack(top, WIDTH_REGION + 2.3, ch[5].y["OUT"], 2, 4)

    # Rz between the capacitors, NZ on an island under Cc's top plate
    lower, upper = resistor(top, cells["buf_zero"], WIDTH_REGION + 1.5, ch[3].y["N1"] + 0.58)
    ch[3].reach("N1", lower[0])
    via_stack(top, lower[0], ch[3].y["N1"], 0, 2)
    via_stack(top, upper[0], upper[1], 0, 3)
    island(top, upper[0], upper[1])
    box(top, TOPMETAL1, WIDTH_REGION + 1.37, upper[1] + 0.35, X_CC + 1.0, upper[1] + 2.15)


def ports(top, cells, ch):
    for net, x in (("INP", X_T + 6.0), ("INN", X_T + 7.0), ("PD", X_T + 60.0)):
        y = ch[0].y[net]
        via(top, VIA3, x, y)
        ch[0].reach(net, x)
        box(top, METAL4, x - HALF, 0.0, x + HALF, y + HALF)
        port(top, METAL4, net, x - HALF, 0.0, x + HALF, 0.6)
    for net, x in (("VBN", X_T + 70.0), ("PDB", X_T + 72.0)):
        port(top, METAL4, net, x - HALF, 0.0, x + HALF, 0.6)
    for net, channel in (("AVDD", ch[4]), ("VBP", ch[3])):
        channel.reach(net, 0.25)
        port(top, METAL3, net, 0.0, channel.y[net] - HALF, 1.0, channel.y[net] + HALF)

    # AVDD plate under its track, from the port over the bank and the rows, under 10 um wide for the 0.24 um space
    y = ch[4].y["AVDD"]
    box(top, METAL3, 0.0, y - AVDD_PLATE, ch[4].span["AVDD"][1] + 0.25, y + HALF)
    port(top, METAL5, "VSS", 0.0, 20.0, 0.6, 22.0)
    right = X_CC + bounds(cells["buf_compensation"], MIM)[0][2] + 0.6
    port(top, METAL5, "OUT", right - 0.6, 30.0, right, 32.0)


def draw(top, cells):
    ch = channels()
    pair_row(top, cells, ch)
    sink_rows(top, cells, ch)
    low, high, right = bias_rows(top, cells, ch)
    second_stage(top, cells, ch, right + 0.62)
    clamps(top, cells, ch)
    bank(top, cells, ch)
    risers(top, ch)
    capacitors(top, cells, ch)
    ports(top, cells, ch)
    for channel in ch:
        channel.draw(top)


def main(devices_path, out_path):
    units = gdstk.read_gds(devices_path)
    cells = {cell.name: cell for cell in units.cells if cell.name in DEVICES}
    top = gdstk.Cell("gemsa_buf")
    draw(top, cells)
    library = gdstk.Library("gemsa_buf", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
