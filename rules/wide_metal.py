#!/usr/bin/env python3
"""Wide-metal spacing: the space that each line wider than a rule's width keeps to its neighbours.

The wide part of a layer is what survives shrinking it by half the width and growing it back.
Its outline edges are paired with every facing edge of the layer (another shape, or a notch of
the same one) within ten times the rule's space, in the projection metric, so that each pair
carries the space between the two edges and the length over which they run side by side. Pairs
with a run above the rule's are governed by it. Run as: $PYTHON_EXE rules/wide_metal.py GDS TOPCELL
"""

import sys

import klayout.db as db

from layout_input import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, PASS, VIOLATION,
                          open_top, run)

# M1.e: Min. space of Metal1 lines if at least one line is wider than 0.3 um and the parallel run is more than 1.0 um
M1_E = 0.22
M1_E_WIDTH = 0.3
M1_E_RUN = 1.0

# M1.f: Min. space of Metal1 lines if at least one line is wider than 10.0 um and the parallel run is more than 10.0 um
M1_F = 0.6
M1_F_WIDTH = 10.0
M1_F_RUN = 10.0

# Mn.e: Min. space of Metal(n) lines if at least one line is wider than 0.39 um and the parallel run is more than 1.0 um
MN_E = 0.24
MN_E_WIDTH = 0.39
MN_E_RUN = 1.0

# Mn.f: Min. space of Metal(n) lines if at least one line is wider than 10.0 um and the parallel run is more than 10.0 um
MN_F = 0.6
MN_F_WIDTH = 10.0
MN_F_RUN = 10.0

# TM2.bR: Min. space of TopMetal2 lines if at least one line is wider than 5.0 um and the parallel run is more than 50.0 um
TM2_BR = 5.0
TM2_BR_WIDTH = 5.0
TM2_BR_RUN = 50.0

# how far, in multiples of a rule's space, a wide line's neighbours are looked for
SEARCH = 10

METAL_N = [("M2", "Metal2", METAL2), ("M3", "Metal3", METAL3), ("M4", "Metal4", METAL4),
           ("M5", "Metal5", METAL5)]


class Rule:
    def __init__(self, name, layer_name, layer, space, width, run_length):
        self.name = name
        self.layer_name = layer_name
        self.layer = layer
        self.space = space
        self.width = width
        self.run = run_length
        self.smallest = None


def governed_pairs(top, metal, rule):
    """(space, run, where) of every wide line's edge facing a metal edge within the search."""
    half = top.dbu(rule.width) // 2
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return None
    outline = wide.edges() & metal.edges()
    found = outline.separation_check(
        metal.edges(), top.dbu(rule.space * SEARCH), metrics=db.Edges.Projection,
        min_projection=top.dbu(rule.run) + 1)

    # a pair of two wide lines is found from each side
    pairs = {}
    for pair in found.each():
        key = tuple(sorted(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                           for edge in (pair.first, pair.second)))
        run_length = min(pair.first.length(), pair.second.length())
        pairs[key] = (top.um(pair.distance()), top.um(run_length), pair.bbox().center())
    return sorted(pairs.values(), key=lambda pair: (pair[0], pair[2].x, pair[2].y))


def check(top, rule):
    """Prints the rule's smallest space and every violation; returns the count of violations."""
    metal = top.region(rule.layer)
    label = f"{rule.name} {rule.layer_name}"
    if metal.is_empty():
        print(f"{label}: no {rule.layer_name} in {top.name}")
        return 0
    pairs = governed_pairs(top, metal, rule)
    if pairs is None:
        print(f"{label}: no line wider than {rule.width:g} um")
        return 0
    if not pairs:
        print(f"{label}: no line wider than {rule.width:g} um has a neighbour within "
              f"{rule.space * SEARCH:g} um over a run above {rule.run:g} um")
        return 0

    violations = 0
    for space, run_length, where in pairs:
        if space < rule.space - 1e-9:
            violations += 1
            print(f"{rule.name} violation: {rule.layer_name} space {space:.3f} um beside a line "
                  f"wider than {rule.width:g} um over a run of {run_length:.3f} um at {top.at(where)} "
                  f"(min {rule.space:g} um)")
    space, run_length, where = pairs[0]
    rule.smallest = space
    print(f"{label}: smallest space {space:.3f} um beside a line wider than {rule.width:g} um "
          f"over a run of {run_length:.3f} um at {top.at(where)} (min {rule.space:g} um)")
    return violations


def main():
    top = open_top("wide_metal.py", sys.argv[1:])

    rules = []

    # M1.e
    rules.append(Rule("M1.e", "Metal1", METAL1, M1_E, M1_E_WIDTH, M1_E_RUN))

    # M1.f
    rules.append(Rule("M1.f", "Metal1", METAL1, M1_F, M1_F_WIDTH, M1_F_RUN))

    # Mn.e
    for short, name, layer in METAL_N:
        rules.append(Rule(f"{short}.e", name, layer, MN_E, MN_E_WIDTH, MN_E_RUN))

    # Mn.f
    for short, name, layer in METAL_N:
        rules.append(Rule(f"{short}.f", name, layer, MN_F, MN_F_WIDTH, MN_F_RUN))

    # TM2.bR
    rules.append(Rule("TM2.bR", "TopMetal2", TOPMETAL2, TM2_BR, TM2_BR_WIDTH, TM2_BR_RUN))

    violations = sum(check(top, rule) for rule in rules)

    measured = [rule for rule in rules if rule.smallest is not None]
    if measured:
        worst = min(measured, key=lambda rule: rule.smallest - rule.space)
        figure = (f"least margin {worst.name} {worst.layer_name} {worst.smallest:.3f} um "
                  f"(min {worst.space:g} um)")
    else:
        figure = "no line of any layer is governed by these rules"
    print(f"wide metal {top.name}: {violations} violations, {figure}")
    return VIOLATION if violations else PASS


if __name__ == "__main__":
    run("wide_metal.py", main)
