"""Writes a block's device cells from the kit's PCells (KLayout, library SG13_dev) to one GDS.

The block's layout script names them in a DEVICES table, {cell name: (PCell, parameters)}, read here without
importing the script (gdstk is not in the kit's Python).
"""
import ast
import os
import shutil
import sys
import tempfile

import klayout.db as db


def devices(script):
    """The DEVICES table of a layout script."""
    with open(script) as source:
        tree = ast.parse(source.read(), script)
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == "DEVICES" for t in node.targets):
            table = ast.literal_eval(node.value)
            if not table:
                break
            return table
    sys.exit(f"Error: {script} has no DEVICES table")


def main(script, path):
    table = devices(script)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    if os.path.realpath(os.environ.get("KLAYOUT_PATH", "")) != os.path.realpath(kit):
        sys.exit(f"Error: KLAYOUT_PATH must be {kit}")
    sys.path.append(os.path.join(kit, "python"))
    sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
    # The kit's library writes each preprocessed PCell module to <tmp>/<name>_pre.py and deletes it after the
    # import; two builds at once (the sign-off's fault copies) delete each other's file. A private folder serves.
    private = tempfile.mkdtemp(prefix="gemsa-pcells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    for name, (pcell, parameters) in table.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None or variant.bbox().empty():
            sys.exit(f"Error: the kit's {pcell} PCell drew nothing for {parameters}")
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        layout.delete_cell(variant.cell_index())
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pcells.py LAYOUT_SCRIPT OUT.gds")
    main(*sys.argv[1:3])
