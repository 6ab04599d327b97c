#!/usr/bin/env python3
"""Guard rings: every NMOS gate sits in the hole of a closed ptap ring tied to VSS.

A ring is a merged ptap polygon (Activ under pSD, outside NWell) with a hole. For each NMOS gate
(GatPoly over N+ Activ outside NWell) the innermost such ring around it is taken; the Metal1
drawn over that ring's Activ must also close around the gate, and the net of that Metal1, traced
through the vias and metals above, must carry a VSS text. Where no ring closes, the ptap or
Metal1 is closed over small gaps to say where it is open.
Run as: $PYTHON_EXE rules/guard_ring.py GDS TOPCELL
"""

import sys

import klayout.db as db

from layout_input import ACTIV, GATPOLY, METAL1, NWELL, PSD, PASS, VIOLATION, open_top, run

# guard ring: the input pair's devices are enclosed by a closed ptap ring tied to VSS, with no gap in its Activ and Metal1
GROUND = "VSS"

# gaps up to twice this are bridged to find where a ring is open
GAP_SEARCH = 1.0


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def encloses(polygon, gate):
    """Whether the gate lies inside the polygon's outer edge and clear of the polygon itself,
    that is in one of its holes."""
    if not gate.bbox().inside(polygon.bbox()):
        return False
    inside = db.Region(gate) - hull(polygon)
    return inside.is_empty() and (db.Region(gate) & db.Region(polygon)).is_empty()


def gaps(region, gate, search):
    """Where `region` is open around the gate: the pieces that closing it over gaps smaller
    than 2 * search adds, if that closing makes a ring around the gate."""
    closed = region.sized(search).sized(-search).merged()
    for polygon in closed.each():
        if polygon.holes() and encloses(polygon, gate):
            added = (db.Region(polygon) - region).merged()
            return [piece.bbox() for piece in added.each()]
    return []


def describe_gaps(top, pieces):
    return "; ".join(
        f"gap of {top.um(min(box.width(), box.height())):.3f} um at {top.at(box.center())}"
        for box in pieces)


def probe(top, extraction, layer, polygon):
    """The name of the extracted net under a point inside the polygon, or None."""
    inside = polygon.decompose_trapezoids()[0].bbox().center()
    net = extraction.probe_net(layer, db.DPoint(top.um(inside.x), top.um(inside.y)))
    return net.expanded_name() if net is not None else None


def main():
    top = open_top("guard_ring.py", sys.argv[1:])

    activ = top.region(ACTIV)
    psd = top.region(PSD)
    nwell = top.region(NWELL)
    metal1 = top.region(METAL1)
    n_activ = activ - psd - nwell
    ptap = ((activ & psd) - nwell).merged()
    gates = (top.region(GATPOLY) & n_activ).merged()
    search = top.dbu(GAP_SEARCH)

    if gates.is_empty():
        print(f"guard ring {top.name}: no NMOS gate, no ring to judge")
        print(f"guard ring {top.name}: 0 violations, 0 NMOS gates")
        return PASS

    rings = [polygon for polygon in ptap.each() if polygon.holes()]
    extraction, extracted_gates, extracted_metal1 = top.nets()
    judged = {}
    violations = 0
    for gate in gates.each():
        where = top.at(gate.bbox().center())
        around = [ring for ring in rings if encloses(ring, gate)]
        if not around:
            violations += 1
            found = describe_gaps(top, gaps(ptap, gate, search))
            print(f"guard ring violation: NMOS gate at {where} has no closed ptap ring around it"
                  + (f"; its ptap Activ is open, {found}" if found else ""))
            continue

        # the innermost ring is the one drawn for this gate
        ring = min(around, key=lambda polygon: polygon.bbox().area())
        key = str(ring.bbox())
        if key not in judged:
            judged[key] = {"ring": ring, "gates": 0, "faults": set(), "nets": set()}
        entry = judged[key]
        entry["gates"] += 1
        gate_net = probe(top, extraction, extracted_gates, gate)
        if gate_net and not gate_net.startswith("$"):
            entry["nets"].add(gate_net)

        over = (metal1 & db.Region(ring)).merged()
        strap = [polygon for polygon in over.each() if polygon.holes() and encloses(polygon, gate)]
        if not strap:
            violations += 1
            found = describe_gaps(top, gaps(over, gate, search))
            print(f"guard ring violation: NMOS gate at {where} is in a ptap ring at "
                  f"{top.at(ring.bbox().center())} whose Metal1 is not closed"
                  + (f", {found}" if found else ""))
            entry["faults"].add("Metal1 open")
            continue

        net = probe(top, extraction, extracted_metal1, strap[0])
        if GROUND not in (net or "").split(","):
            violations += 1
            print(f"guard ring violation: NMOS gate at {where} is in a ptap ring at "
                  f"{top.at(ring.bbox().center())} whose Metal1 is not tied to {GROUND} "
                  f"(net {net})")
            entry["faults"].add(f"not tied to {GROUND}")

    for entry in judged.values():
        box = entry["ring"].bbox()
        state = ", ".join(sorted(entry["faults"])) or f"Activ and Metal1 closed, tied to {GROUND}"
        named = ", ".join(sorted(entry["nets"])) or "none"
        print(f"guard ring: ptap ring from {top.at(box.p1)} to {top.at(box.p2)}, {state}, "
              f"around {entry['gates']} NMOS gates (named gate nets: {named})")

    sound = sum(1 for entry in judged.values() if not entry["faults"])
    print(f"guard ring {top.name}: {violations} violations, {gates.count() - violations} of "
          f"{gates.count()} NMOS gates in closed rings tied to {GROUND}, "
          f"{sound} ring{'' if sound == 1 else 's'}")
    return VIOLATION if violations else PASS


if __name__ == "__main__":
    run("guard_ring.py", main)
