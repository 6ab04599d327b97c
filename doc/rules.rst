Own rule checks
===============

Beside the kit's DRC deck, which sign-off runs, we measure two of its rules and the input pair's
guard ring with KLayout Python scripts of our own under rules/. The kit's deck only says whether
a rule holds. Our scripts print the figure that each shape keeps, so that a designer sees how far
a layout is from each limit and where. Each script reads one GDS and its top cell, flattened, and
prints a line per violation and a last line with the count and the worst figure.

=====================  ==================================================================
exit status            meaning
=====================  ==================================================================
0                      every shape keeps the rule
1                      at least one violation, each on its own line
2                      cannot judge: a missing or garbled GDS, a missing or empty top
                       cell, or a figure that the script could not resolve
=====================  ==================================================================

A script with nothing to measure, such as LU.b on opamp_cc, which has no Activ, says so and
exits 0. ``make check`` runs every script on every layout that ``make`` draws into build/gds/
and fails after the last one when any script exited non-zero. CI runs it after ``make``. One
script or one cell can be picked, for example
``make check CHECK_RULES=guard_ring CHECK_CELLS=opamp_pair``, or a script can be run by hand:

.. code-block:: sh

   $PYTHON_EXE rules/lu_b.py build/gds/opamp.gds opamp
   $PYTHON_EXE rules/wide_metal.py build/gds/opamp.gds opamp
   $PYTHON_EXE rules/guard_ring.py build/gds/opamp.gds opamp

Each rule's value is given once at the top of its script, with the rule's words from the kit's
rule table.

LU.b (rules/lu_b.py)
--------------------

Every portion of N+ Activ outside an n-well must lie within 20 µm of a substrate tie. N+ Activ
is Activ not under pSD and outside NWell, and a tie is Activ under pSD outside NWell. The gate
area under GatPoly counts as N+ Activ. LU.b speaks of any portion of N+Activ, and the kit's deck
derives it the same way, from Activ and pSD alone, so our figure is the one its rule judges.
Across the width of a gate that overstates the distance by at most half a gate length.

The script finds the point of each piece of N+ Activ that lies farthest from every tie edge, by
branch and bound over rectangles. The Euclidean distance to one edge is convex, so on a rectangle
it is largest at a corner, and the corners bound every point inside. Rectangles that cannot beat
the best point found so far are dropped and the others are halved, across whichever side bounds
the halves more tightly, until no rectangle can beat the best point by more than 0.5 nm. Each
piece past 20 µm is a violation, printed with its farthest point, and the last line gives the
largest distance in the cell and where it lies. N+ Activ that is not Manhattan cannot be judged.

Wide-metal spacing (rules/wide_metal.py)
----------------------------------------

=========  ===========  =====================  =====================  ==========
rule       layers       line wider than        parallel run above     min space
=========  ===========  =====================  =====================  ==========
M1.e       Metal1       0.3 µm                 1 µm                   0.22 µm
M1.f       Metal1       10 µm                  10 µm                  0.6 µm
Mn.e       Metal2–5     0.39 µm                1 µm                   0.24 µm
Mn.f       Metal2–5     10 µm                  10 µm                  0.6 µm
TM2.bR     TopMetal2    5 µm                   50 µm                  5 µm
=========  ===========  =====================  =====================  ==========

The wide part of a layer is what survives shrinking it by half the rule's width and growing it
back, so a line of exactly the width is not wide. The outline edges of the wide part are paired
with every facing edge of the layer, of another shape or of a notch in the same shape, up to ten
times the rule's space away. The pairs are measured in the projection metric, so that each pair
carries the space between its two edges and the length over which they run side by side, and a
pair whose run exceeds the rule's is governed by it. The script prints the smallest governed
space of each rule on each layer, or says that the layer has no such line or no governed pair,
and the last line names the rule with the least margin. A pair is not hidden by a shape lying
between its two edges (there is no shielding), but its space is then larger than that shape's
own, so it never shows a space smaller than a real one.

Guard ring (rules/guard_ring.py)
--------------------------------

The input pair's devices must be enclosed by a closed ptap ring tied to VSS, with no gap in its
Activ or its Metal1. In a flat layout we judge every NMOS gate (GatPoly over N+ Activ outside
NWell), which holds the pair in opamp_pair and in the whole op-amp. Every NMOS of our cells sits
in such a ring, so judging them all flags nothing on our layouts that the pair's rule would pass,
and it needs no extraction to find the pair. To show where the pair is, each ring's line names the labelled
nets of the gates it holds. In the op-amp the pair's ring is the one with VINN and VINP.

A ring is a merged ptap polygon (Activ under pSD, outside NWell) with a hole. For each gate the
innermost ring around it is taken. The Metal1 drawn over that ring's Activ must also form a
polygon with a hole around the gate, and its net must carry a VSS text. The net is traced from
the ring's Metal1 through the vias and metals above, because the rings of the upper row reach
the VSS rail through Metal2 and Metal3 and not on Metal1 alone. A gap of one database unit
(1 nm) in the Activ, the pSD or the Metal1 opens the ring. The script then closes the ptap or
the Metal1 over gaps of up to 2 µm to report where the gap lies and how wide it is. Where the
Activ of an inner ring is open inside a closed outer ring, the gate is judged by the outer ring,
while a gap in the Metal1 of a closed inner ring is caught.

Tests
-----

``make test`` runs rules/test_rules.py after the cargo tests. Each case in tests/cases/rules/ is
a small TOML file with the shapes of a layout in micrometres, the exit status, the violation
count, the phrases that must be printed and the figures, with the hand calculation in the
file's first line. The runner writes the case to a GDS in a temporary folder, runs the script and holds each
figure to the case within 1 nm. The cases stand just inside and just past every limit: 19.9 µm
and 20.1 µm for LU.b, straight and on a diagonal, and each space, width and run of M1.e, M1.f,
Mn.e, Mn.f and TM2.bR on both sides. Where a script picks the worst figure, two unequal values
are given in both orders. The guard ring is tested closed, with a 1 nm gap in its Activ, its
pSD and its Metal1, labelled VDD, tied through Metal2, nested, and with a gate outside it. A
missing, garbled or truncated GDS, a missing top cell and an empty one must make all three
scripts exit 2. A case listed as ``miss:rules:CASE`` in signoff/pending runs as an expected
failure, so it is reported as a miss without failing ``make test``.

Figures on our layouts
----------------------

From ``make check`` on the tree of commit c303183. Coordinates are in micrometres in each
cell's own frame.

LU.b, the largest distance from N+ Activ to a substrate tie (limit 20 µm):

============  ===================================================================
cell          largest distance
============  ===================================================================
opamp_pair    8.280 µm at (17.650, 0.000), the upper row's lower edge, below the ring's top side
opamp_bias    6.150 µm at (8.300, −5.450)
opamp         8.280 µm at (18.750, 13.940), in the pair
opamp_mirror  no N+ Activ outside the n-well
opamp_rc      no N+ Activ (the ptap ring is the resistors' body)
opamp_cc      no Activ
============  ===================================================================

Wide-metal spacing, the smallest governed space of each rule. No layout has a line wider than
10 µm beside a neighbour over a 10 µm run, and none has TopMetal2, so M1.f, Mn.f and TM2.bR
govern no pair.

============  =================================================================================
cell          smallest governed space
============  =================================================================================
opamp_pair    M1.e 0.340 µm (run 3.425 µm), M2.e 0.800 µm (run 27.340 µm)
opamp_bias    no line governed (the script: "no line of any layer is governed by these rules")
opamp_cc      M5.e 0.600 µm (run 1.460 µm), from the bottom plate to the top terminal's pad
opamp         M1.e 0.340 µm, M2.e 0.705 µm (run 7.340 µm), M3.e 0.240 µm (run 1.110 µm, at
              (75.515, 21.570), on the limit), M5.e 0.600 µm
opamp_mirror  M1.e 1.190 µm (run 1.080 µm)
opamp_rc      no line governed (as opamp_mirror)
============  =================================================================================

Guard ring:

============  ==========================================================================
cell          rings
============  ==========================================================================
opamp_pair    1 ring around 20 NMOS gates (M1, M2 and the four dummies; G1, G2, VSS)
opamp_bias    1 ring around 17 NMOS gates
opamp         4 rings around 75 NMOS gates: the pair (VINN, VINP), M5 with two thirds of
              M7 and the foot switch, the last third of M7, and the bias cell
opamp_mirror  no NMOS
opamp_rc      no NMOS
opamp_cc      no NMOS
============  ==========================================================================

All three scripts pass on every layout, and ``make check`` takes about 3 s.

The planted fault guard_ring_missing (tests/faults/guard_ring_missing.patch) leaves the pair's
ring undrawn. Sign-off runs the guard-ring script on opamp_pair and the op-amp of the patched
copy, which reports every gate of the pair with "has no closed ptap ring around it".
