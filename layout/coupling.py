"""Sums one net's coupling capacitance to every other net in an extracted SPICE netlist, leaving out the quiet nets
(supplies and analog nodes), and prints the largest and the total in fF."""
import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix and unit, in farads."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def cards(path):
    """The netlist's lines with continuations joined and comments dropped."""
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"unreadable netlist {path}: {error}")
    joined = []
    for line in lines:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path} opens with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def couplings(path, net):
    """{other net: capacitance in farads} between net and every other net, and whether net was seen at all."""
    net, found, seen, subcircuit = net.lower(), {}, False, False
    for card in cards(path):
        fields = card.split()
        head = fields[0].lower()
        if head == ".subckt":
            subcircuit = True
            seen = seen or net in (field.lower() for field in fields[2:])
            continue
        if head.startswith("."):
            continue
        if head.startswith("c"):
            if len(fields) < 4:
                raise NetlistError(f"capacitor with too few fields: '{card}'")
            a, b = fields[1].lower(), fields[2].lower()
            farads = value(fields[3])
            if net in (a, b):
                seen = True
                other = b if a == net else a
                if other != net:
                    found[other] = found.get(other, 0.0) + farads
        elif net in (field.lower() for field in fields[1:]):
            seen = True
    if not subcircuit:
        raise NetlistError(f"{path} holds no subcircuit")
    if not seen:
        raise NetlistError(f"no net {net} in {path}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--net", default="TOP", help="the net whose coupling is measured")
    parser.add_argument("--quiet", nargs="*", default=[], help="nets left out: supplies and analog nodes")
    options = parser.parse_args(argv)
    try:
        found = couplings(options.netlist, options.net)
    except NetlistError as error:
        print(f"Error: {error}")
        return 2
    quiet = {name.lower() for name in options.quiet}
    lines = {other: farads * 1e15 for other, farads in found.items() if other not in quiet}
    worst = max(lines, key=lines.get) if lines else None
    name = options.net.lower()
    print(f"{name}_coupling_max_ff = {lines[worst] if worst else 0.0:.5f}")
    print(f"{name}_coupling_sum_ff = {sum(lines.values()):.5f}")
    print(f"worst line: {worst or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
