"""Reading one top cell of a GDS into flat KLayout regions, for our own rule scripts.

Every script takes the GDS path and the top cell's name, and exits 0 when it passes, 1 on a
violation and 2 when it cannot judge the layout (a missing or garbled GDS, a missing or empty top
cell), so that a check that cannot run never passes.
"""

import os
import sys

import klayout.db as db

PASS = 0
VIOLATION = 1
CANNOT_JUDGE = 2

# GDS layer and datatype of the kit's layers, as in echpole/src/kit/tech.rs
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
POLYRES = (128, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# the metal stack from Metal1 up, each metal with the via above it
STACK = [(METAL1, (19, 0)), (METAL2, (29, 0)), (METAL3, (49, 0)), (METAL4, (66, 0)),
         (METAL5, (125, 0)), (TOPMETAL1, (133, 0)), (TOPMETAL2, None)]
# datatypes of the texts that name a metal's net: label and pin
TEXT_DATATYPES = (25, 2)


class CannotJudge(Exception):
    pass


class TopCell:
    """The flattened top cell of a GDS, with coordinates converted to and from micrometres."""

    def __init__(self, path, name):
        if not os.path.isfile(path):
            raise CannotJudge(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CannotJudge(f"{path} is not a readable GDS ({error})")
        if not self.layout.has_cell(name):
            names = ", ".join(sorted(cell.name for cell in self.layout.each_cell())) or "none"
            raise CannotJudge(f"{path} has no cell {name} (cells: {names})")
        self.cell = self.layout.cell(name)
        self.name = name
        if self.cell.bbox().empty():
            raise CannotJudge(f"cell {name} in {path} holds no shapes")

    def dbu(self, microns):
        """A length in micrometres as a whole number of database units."""
        return round(microns / self.layout.dbu)

    def um(self, value):
        return value * self.layout.dbu

    def at(self, point):
        """A point in micrometres, for messages."""
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f}) um"

    def region(self, layer):
        """The merged shapes of one layer, flattened from every level below the top cell."""
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def nets(self):
        """The cell's gates and metal stack extracted into nets named by their texts, with the
        extracted GatPoly and Metal1 layers to probe. Resistor poly under PolyRes is left out,
        so that a resistor does not join the nets at its two ends."""
        extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        gatpoly = extraction.make_layer(self.layout.layer(*GATPOLY), "gatpoly")
        polyres = extraction.make_layer(self.layout.layer(*POLYRES), "polyres")
        gates = gatpoly - polyres
        extraction.register(gates, "gates")
        contacts = extraction.make_layer(self.layout.layer(*CONT), "cont")
        extraction.connect(gates)
        extraction.connect(contacts)
        extraction.connect(gates, contacts)
        below = contacts
        metal1 = None
        for (number, datatype), via in STACK:
            metal = extraction.make_layer(self.layout.layer(number, datatype), f"metal{number}")
            extraction.connect(metal)
            extraction.connect(below, metal)
            metal1 = metal1 or metal
            for text_datatype in TEXT_DATATYPES:
                texts = extraction.make_text_layer(self.layout.layer(number, text_datatype),
                                                   f"text{number}_{text_datatype}")
                extraction.connect(metal, texts)
            if via is not None:
                below = extraction.make_layer(self.layout.layer(*via), f"via{via[0]}")
                extraction.connect(below)
                extraction.connect(metal, below)
        extraction.extract_netlist()
        return extraction, gates, metal1

    def texts(self, layer):
        """(string, point) of every text on one layer, placed in top-cell coordinates."""
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        found = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.trans.disp.to_p()))
            shapes.next()
        return found


def open_top(script, arguments):
    """The top cell named on the command line, or exit with CANNOT_JUDGE and the reason."""
    if len(arguments) != 2:
        print(f"usage: $PYTHON_EXE {script} GDS TOPCELL", file=sys.stderr)
        sys.exit(CANNOT_JUDGE)
    try:
        return TopCell(arguments[0], arguments[1])
    except CannotJudge as error:
        cannot_judge(script, error)


def cannot_judge(script, reason):
    print(f"{script}: cannot judge: {reason}")
    sys.exit(CANNOT_JUDGE)


def run(script, main):
    """Runs a script's main and exits with its status; an error inside it cannot judge."""
    try:
        status = main()
    except (KeyboardInterrupt, SystemExit):
        raise
    except Exception as error:
        print(f"{script}: cannot judge: {type(error).__name__}: {error}")
        status = CANNOT_JUDGE
    sys.exit(status)
