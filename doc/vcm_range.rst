The op-amp over the VCTRL range
===============================

The op-amp buffers VCTRL, which the charge pump swings from 0.3 V to 0.9 V, but the locked rows
judge it as a follower at vcm = 0.6 V alone. We therefore keep the points of that range in a
study of our own, signoff/vcm_range.toml, run outside CI. Like signoff/crossings.toml it does not
include the locked limits. It holds the five corners of the specification, the cells of
signoff/opamp.toml, the ac, dc and wake benches, and the binding rows that these benches print
(dc_gain, unity_gain_frequency, phase_margin, supply_current and wake_time) at the limits of
signoff/opamp.limits.toml. Each row sets ``at = {vcm = [0.3, 0.6, 0.9]}``, so signoff runs every
bench once for each vcm at each corner. The offset row is left out, because signoff judges it only
on mismatch samples at tt and the three vcm values would triple those runs. psrr_1mhz and
input_noise_100khz are stretch rows and are left out as well.

Running the points
------------------

``signoff sim signoff/opamp.toml ac --at vcm=0.3,0.6,0.9`` does the same for one run. It prints
each run's figures on a line named after its corner and vcm (``ac tt vcm=0.9: ... dc_gain_db=59.726
...``), then one verdict per row over all the points, naming the worst (``row dc_gain, missed on
the schematic: 59.7263 dB (at least 60) at tt vcm=0.9``), and it exits non-zero when a row misses.
spec/values.csv holds every figure with its place written as ``tt vcm=0.9``. The study keeps the
same points in its configuration, so that they stay under version control with their limits.

``make vcm-range`` runs ``signoff sim signoff/vcm_range.toml ac dc wake`` on the extracted block,
which needs the GDS of ``make views``, and again with ``--schematic``. It keeps each printout and
spec/ folder in build/vcm_range/extracted and build/vcm_range/schematic, and then runs ``echpole
vcm-range`` (echpole/src/characterisation/vctrl_range.rs, which reads the buffer's study of
doc/cp_range.rst as well). That reader takes the limits from the study's rows and the figures from
both values.csv files. It writes a Markdown table of every corner, vcm and row with
the row's limit and whether it holds on each netlist to build/vcm_range/vcm_range.md, and fails
when a point is missing or its place or figure cannot be read. Every point where the extracted
block misses a row must stand in signoff/pending as ``miss:vcm_range:CORNER:VCM:ROW``, with VCM
written as 0p3, 0p6 or 0p9. The reader also fails when such a miss is not listed, or when a listed
row no longer misses. The table of the last run is kept in doc/vcm_range.md.

Results
-------

``make vcm-range`` ran on the tree of commit c303183, the floorplan that keeps n1 and the mirror
node local with the sizing held to its wiring (doc/design_review.rst), pinned to two cores. Every
row holds at every corner at vcm = 0.6 V, and the phase margin, the supply current and the wake
time hold at every point. Seven points miss on the extracted block and stand in signoff/pending;
the table of every point is doc/vcm_range.md.

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 16 17 17

   * - corner
     - vcm (V)
     - row
     - limit
     - extracted
     - schematic
   * - tt
     - 0.3
     - unity_gain_frequency
     - ≥ 20 MHz
     - 18.96 MHz
     - 20.40 MHz
   * - tt
     - 0.9
     - dc_gain
     - ≥ 60 dB
     - 58.58 dB
     - 58.55 dB
   * - ss_cold
     - 0.3
     - unity_gain_frequency
     - ≥ 20 MHz
     - 9.61 MHz
     - 10.30 MHz
   * - ss_cold
     - 0.9
     - dc_gain
     - ≥ 60 dB
     - 59.67 dB
     - 59.62 dB
   * - ss_hot
     - 0.3
     - unity_gain_frequency
     - ≥ 20 MHz
     - 16.18 MHz
     - 17.23 MHz
   * - ss_hot
     - 0.9
     - dc_gain
     - ≥ 60 dB
     - 54.47 dB
     - 54.41 dB
   * - ff_hot
     - 0.9
     - dc_gain
     - ≥ 60 dB
     - 56.39 dB
     - 56.37 dB

The wake time is longest at ss_cold and vcm = 0.3 V (625 ns after extraction against the
1000 ns row). The design of this layout misses more points than the one before it, which missed
only the UGF at ss_cold and ss_hot and 0.3 V and the gain at ss_hot and ff_hot and 0.9 V (make
vcm-range on the tree of commit e3e31f0). Both designs are sized for vcm = 0.6 V alone. We did
not print the operating points of this design; those below are of the run on e3e31f0.

To see why the points miss, we copied the dc decks that the schematic run wrote, put the kit's
.spiceinit beside them, and printed the operating point of the follower (node voltages, and gm
and gds of M2, M4, M6 and M7).

At vcm = 0.3 V the pair's gates sit at 0.3 V, so their common source falls to 21 mV at ss_cold
and 91 mV at ss_hot, against 257 mV and 328 mV at vcm = 0.6 V. The tail M5 is then in triode and
its current falls, and gm1 and the UGF fall with it. The supply current shows the same loss, from
39.4 µA to 33.4 µA at ss_cold after extraction.

At vcm = 0.9 V the output sits 0.3 V below VDD, so M6 has only 0.3 V across it, and the pair's
common source rises to 0.58 V at ss_hot while n1 stays near 0.83 V, so M2 has only 0.25 V. Both
stages lose gain against vcm = 0.6 V. At ss_hot the first stage's gm2/(gds2 + gds4) falls from
21.8 to 16.5 (−2.4 dB) and the second stage's gm6/(gds6 + gds7) from 66.7 to 52.9 (−2.0 dB). At
ff_hot the losses are 2.2 dB and 1.9 dB.

The sizing is not changed for these points. Its headroom budgets and its model evaluate the
follower at the specification's vcm of 0.6 V alone, so a sizing for the whole range would have to
evaluate every corner at 0.3 V and 0.9 V as well. The tail's VDS at 0.3 V and the stages' VDS at
0.9 V would then enter the search, whose lengths and currents set them.

The charge pump's own buffer, cp_opamp, is sized for the whole range, and doc/cp_range.rst runs
its rows over it in the same way.
