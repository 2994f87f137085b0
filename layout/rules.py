"""Measures the latch-up tie distance (LU.b) and the wide-metal spacing rules of IHP SG13G2 on a GDS."""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

TIE_REACH_UM = 20.0

# Layer, width the line must exceed, parallel run it must exceed, and the space it then needs
WIDE_SPACE = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_SPACE += [(metal, 0.39, 1.0, 0.24), (metal, 10.0, 10.0, 0.6)]
WIDE_SPACE += [("TopMetal2", 5.0, 50.0, 5.0)]

NEAREST_SEARCH_UM = 2.0


class RuleError(Exception):
    pass


def default_layer_map():
    return os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    """{name: (layer, datatype)} for the drawing purpose, from KLayout's layer properties."""
    if not os.path.isfile(path):
        raise RuleError(f"no layer map at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"unreadable layer map {path}: {error}")
    layers = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name") or "", properties.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name[:-len(".drawing")]] = (int(layer), int(datatype))
    needed = {"Activ", "pSD", "NWell", "Cont"} | {rule[0] for rule in WIDE_SPACE}
    if missing := sorted(needed - set(layers)):
        raise RuleError(f"layer map {path} lacks {', '.join(missing)}")
    return layers


def netlist_cells(path):
    """Names of the subcircuits in a SPICE netlist."""
    try:
        with open(path, errors="replace") as netlist:
            return [line.split()[1] for line in netlist if line.lower().startswith(".subckt") and len(line.split()) > 1]
    except OSError as error:
        raise RuleError(f"unreadable netlist {path}: {error}")


def read_layout(path, cell_name, candidates=()):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS {path}: {error}")
    if not cell_name and candidates:
        named = [name for name in candidates if layout.has_cell(name)]
        if not named:
            raise RuleError(f"{path} holds none of the netlist's subcircuits ({', '.join(candidates)})")
        cell_name = named[0]
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, layout.cell(tops[0])


def region(layout, cell, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius_dbu, sides=64):
    """A polygon inside the circle, with vertices on both axes so that straight distances are exact."""
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * n / sides)),
                                round(radius_dbu * math.sin(2 * math.pi * n / sides))) for n in range(sides)])


def latch_up(layout, cell, layers):
    """LU.b: every part of an N+ area outside an N-well within 20 um of a substrate tie."""
    activ, psd = region(layout, cell, layers, "Activ"), region(layout, cell, layers, "pSD")
    nwell, cont = region(layout, cell, layers, "NWell"), region(layout, cell, layers, "Cont")
    n_plus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    if n_plus.is_empty():
        return {"lub_nplus_areas": 0, "lub_violations": 0, "lub_worst_um": 0.0}

    def uncovered(reach_um):
        if ties.is_empty():
            return n_plus
        return n_plus - ties.minkowski_sum(disk(reach_um / layout.dbu))

    violations = uncovered(TIE_REACH_UM)

    # The farthest N+ point from any tie, by bisection to one database unit
    low, high = 0.0, max(cell.dbbox().width(), cell.dbbox().height()) * 2
    if uncovered(high).is_empty():
        while high - low > layout.dbu:
            middle = (low + high) / 2
            if uncovered(middle).is_empty():
                high = middle
            else:
                low = middle
    return {"lub_nplus_areas": n_plus.count(), "lub_violations": violations.count(), "lub_worst_um": high}


def wide_spacing(layout, cell, layers):
    """Spaces beside lines wider than each rule's width over a parallel run longer than its run."""
    markers, shortfall, nearest = db.Region(), 0.0, None
    for name, width, run, space in WIDE_SPACE:
        metal = region(layout, cell, layers, name)
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        run_dbu = round(run / layout.dbu) + 1
        search = round((space + NEAREST_SEARCH_UM) / layout.dbu)
        # Unshielded: the coincident edges of a line and its own wide part otherwise hide every gap between two wide
        # lines. Markers are merged, so a gap seen from both sides counts once.
        pairs = metal.separation_check(wide, search, whole_edges=False, metrics=db.Metrics.Projection,
                                       min_projection=run_dbu, shielded=False)
        for pair in pairs.each():
            found = pair.distance() * layout.dbu
            nearest = found if nearest is None else min(nearest, found)
            if found < space - 1e-9:
                markers.insert(pair.polygon(0))
                shortfall = max(shortfall, space - found)
    figures = {"wide_space_violations": markers.merged().count(), "wide_space_worst_um": round(shortfall, 6)}
    if nearest is not None:
        figures["wide_space_nearest_um"] = round(nearest, 6)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="check the GDS's cell that this SPICE netlist defines")
    parser.add_argument("--layers", default=default_layer_map(), help="KLayout layer properties (.lyp)")
    options = parser.parse_args(argv)
    try:
        layers = read_layer_map(options.layers)
        candidates = netlist_cells(options.netlist) if options.netlist else ()
        layout, cell = read_layout(options.gds, options.cell, candidates)
        figures = latch_up(layout, cell, layers) | wide_spacing(layout, cell, layers)
    except RuleError as error:
        print(f"Error: {error}")
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if figures["lub_violations"] or figures["wide_space_violations"] else 0


if __name__ == "__main__":
    sys.exit(main())
