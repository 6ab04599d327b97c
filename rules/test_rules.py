#!/usr/bin/env python3
"""Tests of the rule scripts on the small layouts described in tests/cases/rules/*.toml.

Each case is written to a GDS in a temporary folder, its script (or scripts) run on it, and the
exit status, the violation count, the figures and the phrases it names are compared with the
case. A case listed as miss:rules:CASE in signoff/pending is run as an expected failure, so it
is reported without failing the run. Run as: $PYTHON_EXE rules/test_rules.py
"""

import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest

import klayout.db as db

import layout_input

RULES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(RULES)
CASES = os.path.join(ROOT, "tests", "cases", "rules")
PENDING = os.path.join(ROOT, "signoff", "pending")

LAYERS = {
    "Activ": layout_input.ACTIV,
    "GatPoly": layout_input.GATPOLY,
    "Cont": layout_input.CONT,
    "pSD": layout_input.PSD,
    "NWell": layout_input.NWELL,
    "PolyRes": layout_input.POLYRES,
    "Metal1": layout_input.METAL1,
    "Metal1.text": (8, 25),
    "Metal1.pin": (8, 2),
    "Via1": (19, 0),
    "Metal2": layout_input.METAL2,
    "Metal2.text": (10, 25),
    "Metal3": layout_input.METAL3,
    "Metal4": layout_input.METAL4,
    "Metal5": layout_input.METAL5,
    "TopMetal2": layout_input.TOPMETAL2,
}

# a figure is held to its case within this, in micrometres
TOLERANCE = 0.001

NUMBER = re.compile(r"-?\d+(?:\.\d+)?")


def pending_misses():
    if not os.path.exists(PENDING):
        return set()
    with open(PENDING) as rows:
        return {row.split()[0][len("miss:rules:"):] for row in rows
                if row.startswith("miss:rules:")}


def write_gds(case, path):
    """Writes the case's layout, or the broken file it asks for, to path."""
    kind = case.get("gds", "layout")
    if kind == "missing":
        return
    if kind == "garbled":
        with open(path, "wb") as stream:
            stream.write(bytes(range(256)) * 8)
        return

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case.get("cell", "case"))
    for shape in case.get("box", []):
        index = layout.layer(*LAYERS[shape["layer"]])
        cell.shapes(index).insert(db.DBox(*shape["at"]))
    for polygon in case.get("polygon", []):
        index = layout.layer(*LAYERS[polygon["layer"]])
        cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in polygon["points"]]))
    for text in case.get("text", []):
        index = layout.layer(*LAYERS[text["layer"]])
        cell.shapes(index).insert(db.DText(text["string"], *text["at"]))
    layout.write(path)

    if kind == "truncated":
        with open(path, "rb") as stream:
            data = stream.read()
        with open(path, "wb") as stream:
            stream.write(data[: len(data) // 2])


def run_script(script, gds, top):
    result = subprocess.run([sys.executable, os.path.join(RULES, script), gds, top],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def check_case(test, name, case, script):
    with tempfile.TemporaryDirectory() as folder:
        gds = os.path.join(folder, f"{name}.gds")
        write_gds(case, gds)
        status, output = run_script(script, gds, case.get("top", case.get("cell", "case")))
    lines = output.strip().splitlines()
    test.assertEqual(status, case["status"], output)

    if "violations" in case:
        count = re.search(r": (\d+) violations", lines[-1])
        test.assertIsNotNone(count, output)
        test.assertEqual(int(count.group(1)), case["violations"], output)

    for phrase in case.get("says", []):
        test.assertIn(phrase, output)

    # each figure: the first number after `after` on the line that holds `line`
    for figure in case.get("figure", []):
        found = [line for line in lines if figure["line"] in line]
        test.assertTrue(found, f"no line with {figure['line']!r}:\n{output}")
        after = figure.get("after", figure["line"])
        tail = found[-1].split(after, 1)[1]
        value = float(NUMBER.search(tail).group())
        test.assertAlmostEqual(value, figure["value"], delta=figure.get("tolerance", TOLERANCE),
                               msg=f"{figure['line']} {after}:\n{output}")


class RuleCases(unittest.TestCase):
    pass


def add_cases():
    misses = pending_misses()
    for file in sorted(os.listdir(CASES)):
        if not file.endswith(".toml"):
            continue
        name = file[: -len(".toml")]
        with open(os.path.join(CASES, file), "rb") as stream:
            case = tomllib.load(stream)
        scripts = case["script"] if isinstance(case["script"], list) else [case["script"]]
        for script in scripts:
            def test(self, name=name, case=case, script=script):
                check_case(self, name, case, script)
            if name in misses:
                test = unittest.expectedFailure(test)
            setattr(RuleCases, f"test_{name}__{script[:-3]}", test)


add_cases()


if __name__ == "__main__":
    program = unittest.main(exit=False, verbosity=1)
    result = program.result
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    for test, _ in result.expectedFailures:
        print(f"miss (listed in signoff/pending): {test.id()}")
    passed = result.testsRun - failed - len(result.expectedFailures) - len(result.skipped)
    print(f"rules: {passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
