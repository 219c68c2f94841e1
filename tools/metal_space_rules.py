"""Wide-metal spacing rules of SG13G2 on a drawn cell: M1.e, M1.f, Mn.e and Mn.f.

Each rule reads: the space of Metal(n) lines, where at least one of them is wider
than W and the two run side by side for more than L, is at least S. The values
W, L and S come from the kit's own rule table under PDK_ROOT.

The kit's KLayout deck, as the sign-off runs it, checks these rules as a
separation between the metal and its own wide part. That finds a narrow line too
close to a wide one, but nothing between two lines that are both wider than W,
so two such lines 0.23 um apart pass it (the planted case
tests/cases/sink_vss_strip_close.patch). This script stands in for those rules.
It takes the merged metal, finds every pair of facing edges closer than S over a
projected run of more than L (spaces between lines and notches alike), and keeps
a pair if either of its edges runs for more than L along the part of the metal
that is wider than W.

Exit status: 0 with no violation, 1 with any, 2 if the layout or the kit's table
cannot be read.
"""
import argparse
import json
import os
import sys

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0)}
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def rules(table):
    """(name, layer, W, L, S) in um for each rule, from the kit's table."""
    out = []
    for metal, layer in LAYERS.items():
        n = metal[-1]
        key = "M1" if n == "1" else "Mn"
        for letter in "ef":
            base = f"{key}_{letter}"
            out.append((f"M{n}.{letter}", layer, table[f"{base}_w"],
                        table[f"{base}_cr"], table[base]))
    return out


def violations(layout, cell, layer, width, run, space):
    """Edge pairs in um that break one rule on one layer."""
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    near_wide = wide.sized(1)
    run_dbu = round(run / dbu)
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Euclidian,
                              None, run_dbu + 1, None)
    found = []
    for pair in pairs.each():
        on_wide = any(db.Edges([edge]).inside_part(near_wide).length() > run_dbu
                      for edge in (pair.first, pair.second))
        if on_wide:
            found.append(pair.to_dtype(dbu))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="layout with one top cell")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        with open(os.path.join(pdk_root, RULE_TABLE)) as f:
            table = json.load(f)["drc_rules"]
        checked = rules(table)
    except (OSError, KeyError, ValueError) as err:
        print(f"metal_space_rules: cannot read the kit's rule table: {err}")
        return 2
    if not os.path.isfile(args.gds):
        print(f"metal_space_rules: no layout {args.gds}")
        return 2
    layout = db.Layout()
    try:
        layout.read(args.gds)
        cell = layout.top_cell()
    except RuntimeError as err:
        print(f"metal_space_rules: cannot read one top cell from {args.gds}: {err}")
        return 2
    if cell is None:
        print(f"metal_space_rules: no cell in {args.gds}")
        return 2

    total = 0
    for name, layer, width, run, space in checked:
        found = violations(layout, cell, layer, width, run, space)
        total += len(found)
        print(f"{name}: {len(found)} violation(s) of {space} um beside a line wider "
              f"than {width} um over a run of more than {run} um")
        for pair in found:
            gap = pair.distance()
            centre = pair.bbox().center()
            print(f"  {gap:.3f} um at ({centre.x:.3f}, {centre.y:.3f})")
    print(f"metal_space_rules: {cell.name}: {len(checked)} rules, {total} violation(s)")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
