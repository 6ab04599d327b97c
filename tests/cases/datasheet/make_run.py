#!/usr/bin/env python3
"""Writes the benches' data files of the datasheet's test run, tests/cases/datasheet/run/build/
signoff/case/spec/BENCH/CORNER/*.data, from the closed forms that signoff/case.toml names, in the
layout of ngspice's wrdata. values.csv, table.md and report.json beside them are written by hand.
Run from the project's root: python3 tests/cases/datasheet/make_run.py [FOLDER]"""

import cmath
import math
import sys
from pathlib import Path

# (A0, p2 in Hz) of the loop gain, (tau in s) of the wake, (dB, corner in Hz) of the PSRR,
# (density in V/rtHz, corner in Hz) of the noise
CORNERS = {
    "tt": {"loop": (3000.0, 60e6), "wake": 40e-9, "psrr": (66.0, 20e3), "noise": (20e-9, 200e3)},
    "ss_hot": {"loop": (2500.0, 50e6), "wake": 60e-9, "psrr": (64.0, 25e3), "noise": (24e-9, 300e3)},
}
DOMINANT_HZ = 10e3
OFFSETS_MV = [-1.21, 0.43, 2.07, -0.35, 0.92, -1.96, 1.48, 0.14]


def write(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + "".join(f"{name:<18}" for name in names).rstrip()]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def decades(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def main(folder):
    spec = folder / "spec"
    for corner, c in CORNERS.items():
        a0, p2 = c["loop"]
        rows = []
        for f in decades(1.0, 1e9, 10):
            t = a0 / ((1 + 1j * f / DOMINANT_HZ) * (1 + 1j * f / p2))
            rows.append((f, 20 * math.log10(abs(t)), math.degrees(cmath.phase(t))))
        write(spec / "ac" / corner / "loop_gain.data", ["frequency", "loop_db", "loop_deg"], rows)

        times = sorted({k * 4e-9 for k in range(301)} | {100.5e-9, 101e-9})
        rows = []
        for t in times:
            en = 0.0 if t < 100e-9 else min(1.2, 1.2 * (t - 100e-9) / 1e-9)
            out = 0.0 if t <= 101e-9 else 0.6 * (1 - math.exp(-(t - 101e-9) / c["wake"]))
            rows.append((t, out, en))
        write(spec / "wake" / corner / "wake.data", ["time", "v(out)", "v(en)"], rows)

        level, knee = c["psrr"]
        rows = [(f, level - 10 * math.log10(1 + (f / knee) ** 2)) for f in decades(1e4, 1e8, 20)]
        write(spec / "psrr" / corner / "psrr.data", ["frequency", "rejection_db"], rows)

        density, fc = c["noise"]
        rows = [(f, density * math.sqrt(1 + fc / f)) for f in decades(1e3, 1e8, 10)]
        write(spec / "noise" / corner / "noise.data", ["frequency", "inoise_spectrum"], rows)

    for k, vos in enumerate(OFFSETS_MV, start=1):
        write(spec / "dc" / f"tt_sample_{k}" / "offset.data", ["vdd", "vos_mv"], [(1.2, vos)])


if __name__ == "__main__":
    default = Path(__file__).parent / "run" / "build" / "signoff" / "case"
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else default)
