Corner crossings
================

The locked specification judges the op-amp at five corners (tt at 27 °C, mos_ss and mos_ff at
−40 °C and 125 °C), all at VDD 1.2 V with the resistors and capacitors typical. Its ranges also
allow the supply down to 1.08 V and the rppd and cap_cmim corners of the kit, and these move the
loop in ways that the five corners do not show. The constant-gm core sets every gm through the
rppd Rb, so the spread of rppd works against that of the transistors, and Cc is a cap_cmim whose
spread moves both the UGF and the phase margin. We therefore ran the shortest bench of the block
once at the crossings of these ranges, outside CI, with our own configuration
signoff/crossings.toml. It does not include the locked limits. It holds its own corners, the cells
of signoff/opamp.toml, the ac bench and the three binding rows that the ac bench prints, at the
limits of signoff/opamp.limits.toml.

Choice of bench
---------------

We timed each bench at tt on the extracted op-amp with
``signoff sim signoff/opamp.toml BENCH --corner tt`` on the tree of commit 5d9e2f6. Every run also
extracts the op-amp again, which takes about 2.3 s of each figure below.

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - bench
     - binding rows it prints and judges
     - runs
     - time (s)
   * - ac
     - dc_gain, unity_gain_frequency, phase_margin
     - 5
     - 6.0 to 7.5
   * - dc
     - supply_current, input_offset (40 samples at tt)
     - 4
     - 14.1 to 16.8
   * - dc, ``--samples 0``
     - supply_current (vos_mv is printed but input_offset is not judged)
     - 4
     - 4.0 to 6.6
   * - wake
     - wake_time
     - 1
     - 22.0
   * - psrr
     - none (psrr_1mhz is a stretch row)
     - 1
     - 4.8
   * - noise
     - none (input_noise_100khz is a stretch row)
     - 1
     - 4.7

The dc bench judges the offset only on its mismatch samples, which signoff runs at the typical
corner alone. Without them it is shorter than ac but leaves a binding row that it prints unjudged,
so we chose ac, which judges all three of its binding rows at every corner.

Crossings
---------

Every crossing runs the follower at vcm = 0.6 V into cload = 1 pF. Settings that the table leaves
out are typical (hbt is typical throughout). The tt corner is there because signoff asks every
analog configuration for a typical corner, and it serves as the reference.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 28

   * - crossing
     - process
     - VDD (V)
     - temp (°C)
     - res
     - cap
     - why
   * - tt
     - tt
     - 1.2
     - 27
     - typ
     - typ
     - reference
   * - ss_cold_1v08
     - ss
     - 1.08
     - −40
     - typ
     - typ
     - slow and cold at the low supply
   * - ff_hot_1v08
     - ff
     - 1.08
     - 125
     - typ
     - typ
     - fast and hot at the low supply
   * - ff_cold_res_wcs
     - ff
     - 1.2
     - −40
     - wcs
     - typ
     - rppd high against fast MOS
   * - ff_hot_res_wcs
     - ff
     - 1.2
     - 125
     - wcs
     - typ
     - rppd high against fast MOS
   * - ss_cold_res_bcs
     - ss
     - 1.2
     - −40
     - bcs
     - typ
     - rppd low against slow MOS
   * - ss_hot_res_bcs
     - ss
     - 1.2
     - 125
     - bcs
     - typ
     - rppd low against slow MOS
   * - ff_hot_cap_bcs
     - ff
     - 1.2
     - 125
     - typ
     - bcs
     - Cc low at the least PM
   * - ff_hot_cap_wcs
     - ff
     - 1.2
     - 125
     - typ
     - wcs
     - Cc high at the least PM
   * - ss_hot_cap_bcs
     - ss
     - 1.2
     - 125
     - typ
     - bcs
     - Cc low at the least UGF
   * - ss_hot_cap_wcs
     - ss
     - 1.2
     - 125
     - typ
     - wcs
     - Cc high at the least UGF

In the kit, res_bcs and res_wcs set the rppd sheet resistance to 234 Ω and 286 Ω per square
(260 Ω typical), and cap_bcs and cap_wcs scale the cap_cmim area and perimeter capacitance by 0.9
and 1.1. The locked run below shows ff_hot with the least phase margin and ss_hot with the least
UGF, which is why the cap_cmim crossings sit at those two corners.

Results
-------

The run is ``signoff sim signoff/crossings.toml ac`` on the tree of commit bad8bcd, on the
extracted op-amp with its RC parasitics, and took 15.0 s for the eleven corners. The schematic
columns come from the same command with ``--schematic`` on the same tree (2.6 s). The bench also
prints its measures before scaling, gain_low (equal to dc_gain_db), crossover (ugf_mhz in Hz) and
phase_at_crossover (pm_deg − 180°), so the table gives every figure that it printed. A PM below the
60° row is marked in bold.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - crossing
     - dc_gain_db
     - ugf_mhz
     - pm_deg
     - dc_gain_db, schematic
     - ugf_mhz, schematic
     - pm_deg, schematic
   * - tt
     - 64.355
     - 29.759
     - 65.726
     - 64.358
     - 31.814
     - 72.149
   * - ss_cold_1v08
     - 64.185
     - 27.403
     - 72.287
     - 64.186
     - 28.991
     - 78.827
   * - ff_hot_1v08
     - 60.718
     - 27.047
     - 63.258
     - 60.726
     - 28.780
     - 69.141
   * - ff_cold_res_wcs
     - 66.584
     - 31.428
     - 64.175
     - 66.582
     - 33.924
     - 70.640
   * - ff_hot_res_wcs
     - 62.323
     - 26.869
     - 63.504
     - 62.328
     - 28.722
     - 69.675
   * - ss_cold_res_bcs
     - 65.727
     - 32.908
     - 69.576
     - 65.727
     - 35.104
     - 76.233
   * - ss_hot_res_bcs
     - 62.018
     - 28.949
     - 65.535
     - 62.027
     - 30.774
     - 71.660
   * - ff_hot_cap_bcs
     - 62.217
     - 29.660
     - **58.300**
     - 62.223
     - 31.836
     - 64.248
   * - ff_hot_cap_wcs
     - 62.217
     - 27.921
     - 66.888
     - 62.223
     - 29.697
     - 72.973
   * - ss_hot_cap_bcs
     - 62.134
     - 27.882
     - 61.841
     - 62.142
     - 29.816
     - 68.081
   * - ss_hot_cap_wcs
     - 62.134
     - 25.892
     - 70.826
     - 62.142
     - 27.371
     - 77.109

For reading each crossing against its own MOS corner, the locked corners at 1.2 V with the passives
typical give the following on the extracted op-amp (``signoff sim signoff/opamp.toml ac`` on the
tree of commit 5d9e2f6). Its tt figures equal those of the crossings run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - dc_gain_db
     - ugf_mhz
     - pm_deg
   * - ss_cold
     - 65.959
     - 30.563
     - 70.916
   * - ss_hot
     - 62.134
     - 26.850
     - 66.542
   * - ff_cold
     - 66.360
     - 33.525
     - 63.356
   * - ff_hot
     - 62.217
     - 28.749
     - 62.800

Verdicts
--------

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 14 30

   * - row
     - limit
     - worst, extracted
     - verdict
     - worst, schematic
   * - dc_gain
     - ≥ 60 dB
     - 60.718 dB at ff_hot_1v08
     - met
     - 60.726 dB at ff_hot_1v08
   * - unity_gain_frequency
     - ≥ 20 MHz
     - 25.892 MHz at ss_hot_cap_wcs
     - met
     - 27.371 MHz at ss_hot_cap_wcs
   * - phase_margin
     - ≥ 60°
     - 58.300° at ff_hot_cap_bcs
     - missed (1 of 11)
     - 64.248° at ff_hot_cap_bcs

The block keeps working at every crossing. Each run printed all three figures, and the loop is
negative feedback at low frequency everywhere.

The low supply costs gain. At ff_hot the DC gain falls from 62.2 dB to 60.7 dB at 1.08 V, which
leaves 0.7 dB on the row, and at ss_cold the UGF falls from 30.6 MHz to 27.4 MHz. The rppd
crossings behave as a constant-gm core should. A higher Rb at res_wcs lowers every current, so
the UGF at ff_hot falls to 26.9 MHz and the phase margin rises a little (63.5°). A lower Rb at
res_bcs raises the UGF at ss_hot to 28.9 MHz for 1° of phase margin. Every rppd crossing holds all
three rows. cap_cmim leaves the gain alone and sets the loop through Cc. At cap_wcs the UGF at
ss_hot falls to 25.9 MHz, the least of the study, with 5.9 MHz to spare.

The miss at ff_hot_cap_bcs on the first design
----------------------------------------------

With cap_cmim at bcs, Cc is 10 % smaller, so the UGF at ff_hot rises from 28.7 MHz to 29.7 MHz
toward the second pole, and the phase margin falls from 62.8° to 58.3°, 1.7° under the row. The
schematic holds 64.2° there, so the miss is the 5.9° that extraction takes (mostly through the
wiring on n1 and mir, as signoff/pending records for the locked corners) on top of the 10 % in Cc.
Sizing then aimed the worst-corner phase margin of its model, which left the layout's wiring out,
at 63° to 70° with cap_cmim typical, which left 3° above the row for both.
ss_hot_cap_bcs holds with 1.8° to spare (61.8°). ff_cold, whose phase margin with typical passives
is only 0.6° above ff_hot's, was not among the crossings, and at cap_bcs it would likely miss as
well.

The mend
--------

The miss was the design's, not the bench's, so we mended the sizing rather than the row. The
sizing's model now holds the wiring that the layout adds on n1 (41 fF) and on the mirror node
(33 fF), as the signoff run on the tree of commit d0e9758 gave it, and its worst-corner phase
margin must lie 5° above the 60° row instead of 3°, which covers the 4.5° that cap_cmim at bcs
takes at ff_hot and the model's error (sizing/margins.toml). The design kept under
it has M6 of 23 fingers at 22.3 µA for 19 fingers at 18.6 µA, M7 of 22 fingers, Rc of 11.2 kΩ
(5/gm6) and the same Cc of 0.5 pF; the rest is unchanged (reports/opamp_sizing.md).

We ran the crossings again with ``signoff sim signoff/crossings.toml ac`` on the tree of commit
0863052, on the extracted op-amp. Every row holds at every crossing, and the phase_margin row stays
in signoff/crossings.toml as a case of our own configuration.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - crossing
     - dc_gain_db
     - ugf_mhz
     - pm_deg
   * - tt
     - 64.322
     - 28.521
     - 68.510
   * - ss_cold_1v08
     - 64.149
     - 25.740
     - 74.717
   * - ff_hot_1v08
     - 60.689
     - 26.436
     - 65.240
   * - ff_cold_res_wcs
     - 66.551
     - 29.837
     - 68.091
   * - ff_hot_res_wcs
     - 62.296
     - 26.094
     - 65.969
   * - ss_cold_res_bcs
     - 65.691
     - 30.852
     - 72.706
   * - ss_hot_res_bcs
     - 61.985
     - 28.054
     - 67.563
   * - ff_hot_cap_bcs
     - 62.190
     - 29.215
     - 60.283
   * - ff_hot_cap_wcs
     - 62.190
     - 26.846
     - 69.531
   * - ss_hot_cap_bcs
     - 62.102
     - 27.257
     - 63.799
   * - ss_hot_cap_wcs
     - 62.102
     - 24.673
     - 73.165

The least figures are 60.69 dB of gain at ff_hot_1v08, 24.67 MHz of UGF at ss_hot_cap_wcs and
60.28° of phase margin at ff_hot_cap_bcs. The phase margin there holds with 0.28° to spare, so
ff_hot_cap_bcs is the crossing to watch when the design changes again.

The run after the foot switches and the floorplan of the plan
--------------------------------------------------------------

The foot switches (commit 2fa8b1e) and the floorplan with Cc beside the pair and Rc beside M6
(commit 18670ee) changed the layout, so we ran the crossings again with ``signoff sim
signoff/crossings.toml ac`` on the tree of commit 7d2fbcd, on the extracted op-amp, and with
``--schematic`` on the same tree for the last column.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - crossing
     - dc_gain_db
     - ugf_mhz
     - pm_deg
     - pm_deg, schematic
   * - tt
     - 64.287
     - 27.374
     - 68.080
     - 74.473
   * - ss_cold_1v08
     - 64.169
     - 24.222
     - 74.276
     - 80.603
   * - ff_hot_1v08
     - 60.619
     - 25.731
     - 64.701
     - 70.678
   * - ff_cold_res_wcs
     - 66.552
     - 28.445
     - 67.887
     - 74.294
   * - ff_hot_res_wcs
     - 62.228
     - 25.364
     - 65.467
     - 71.690
   * - ss_cold_res_bcs
     - 65.707
     - 29.030
     - 72.427
     - 78.855
   * - ss_hot_res_bcs
     - 61.898
     - 27.157
     - 67.030
     - 73.199
   * - ff_hot_cap_bcs
     - 62.116
     - 28.410
     - 59.812
     - 65.838
   * - ff_hot_cap_wcs
     - 62.116
     - 26.084
     - 69.019
     - 75.132
   * - ss_hot_cap_bcs
     - 62.022
     - 26.395
     - 63.295
     - 69.594
   * - ss_hot_cap_wcs
     - 62.022
     - 23.873
     - 72.600
     - 78.837

The least figures are 60.62 dB of gain at ff_hot_1v08, 23.87 MHz of UGF at ss_hot_cap_wcs
and 59.81° of phase margin at ff_hot_cap_bcs, 0.19° under the row: the crossing we watched now
misses, 0.47° below its figure on the tree of 0863052. The schematic gives 65.84° there, so
extraction takes 6.0° (n1 and mir carry 45.3 and 34.8 fF in the extracted netlist of the
signoff run on the same tree, counted per net).

We tried to mend it as before, in the sizing. With the wiring counted now (sizing/margins.toml,
45.3 and 34.8 fF) the search keeps the same design, whose model gives 65.15° at ff_hot against
64.6° after extraction (reports/opamp_sizing.md, reports/opamp_model_bench.md). Asking for 5.6°
or 6° of phase-margin margin instead of 5°, to cover the crossing, closes no design: the best
keeps 68.7° but misses the gain budget at 61.02 dB against 61.5 dB, and with Cc of 0.45 and
0.55 pF added to the search it misses it at 59.76 dB (``echpole size --margins`` with each
margins file, on the same tree). So the crossing stands as
miss:crossings:ff_hot_cap_bcs:phase_margin in signoff/pending, with its figure, and the row stays
in signoff/crossings.toml.

The run after the offset budget
-------------------------------

The budget on the random offset (doc/design_review.rst) doubled the mirror to 20 µm/0.5 µm and
gave a design with Cc of 0.6 pF and M6 of 39 fingers. We ran the crossings again with ``signoff
sim signoff/crossings.toml ac`` on the tree of commit e3e31f0, on the extracted op-amp, and with
``--schematic`` on the same tree for the last column.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - crossing
     - dc_gain_db
     - ugf_mhz
     - pm_deg
     - pm_deg, schematic
   * - tt
     - 65.331
     - 28.427
     - 69.318
     - 74.505
   * - ss_cold_1v08
     - 65.280
     - 25.133
     - 75.630
     - 80.719
   * - ff_hot_1v08
     - 61.668
     - 26.708
     - 65.688
     - 70.604
   * - ff_cold_res_wcs
     - 67.525
     - 29.689
     - 68.915
     - 74.009
   * - ff_hot_res_wcs
     - 63.148
     - 26.246
     - 66.427
     - 71.524
   * - ss_cold_res_bcs
     - 66.748
     - 29.994
     - 74.077
     - 79.228
   * - ss_hot_res_bcs
     - 63.059
     - 28.023
     - 68.553
     - 73.621
   * - ff_hot_cap_bcs
     - 63.059
     - 29.512
     - 60.741
     - 65.613
   * - ff_hot_cap_wcs
     - 63.059
     - 26.870
     - 70.206
     - 75.250
   * - ss_hot_cap_bcs
     - 63.166
     - 27.365
     - 64.606
     - 69.747
   * - ss_hot_cap_wcs
     - 63.166
     - 24.520
     - 74.040
     - 79.199

Every row holds at every crossing. The least figures are 61.67 dB of gain at ff_hot_1v08,
24.52 MHz of UGF at ss_hot_cap_wcs and 60.74° of phase margin at ff_hot_cap_bcs, 0.74° above the
row, so miss:crossings:ff_hot_cap_bcs:phase_margin is dropped from signoff/pending. The sizing's
model still holds the wiring of the layout of commit 7d2fbcd, and the floorplan is being changed
in parallel, so ff_hot_cap_bcs stays the crossing to watch.

The run after n1 and the mirror node were kept local
----------------------------------------------------

The floorplan that puts each power-down switch in its node's tile and n1 and mir next to the
upper row, with the sizing held to that layout's wiring (23.7 fF on n1, 14.4 fF on mir, 5.8 fF
from ncc to VOUT and 65.5 Ω on the foot net, sizing/margins.toml), changed both the layout and the
design. We ran the crossings again with ``signoff sim signoff/crossings.toml ac`` on the extracted
op-amp and with ``--schematic`` for the last column, on the tree of commit c303183.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - crossing
     - dc_gain_db
     - ugf_mhz
     - pm_deg
     - pm_deg, schematic
   * - tt
     - 63.386
     - 27.534
     - 70.558
     - 73.559
   * - ss_cold_1v08
     - 62.902
     - 24.422
     - 76.298
     - 79.477
   * - ff_hot_1v08
     - 60.083
     - 25.753
     - 67.336
     - 70.256
   * - ff_cold_res_wcs
     - 65.428
     - 29.640
     - 69.900
     - 72.431
   * - ff_hot_res_wcs
     - 61.814
     - 25.768
     - 68.101
     - 70.977
   * - ss_cold_res_bcs
     - 64.473
     - 28.718
     - 74.304
     - 77.383
   * - ss_hot_res_bcs
     - 61.345
     - 26.362
     - 69.464
     - 72.612
   * - ff_hot_cap_bcs
     - 61.705
     - 28.598
     - 62.138
     - 64.912
   * - ff_hot_cap_wcs
     - 61.705
     - 26.032
     - 71.624
     - 74.534
   * - ss_hot_cap_bcs
     - 61.447
     - 26.117
     - 65.775
     - 68.897
   * - ss_hot_cap_wcs
     - 61.447
     - 23.384
     - 75.265
     - 78.489

Every crossing holds. The least figures are 60.08 dB of gain at ff_hot_1v08, 23.38 MHz of UGF
at ss_hot_cap_wcs and 62.14° of phase margin at ff_hot_cap_bcs, so the miss of that crossing
is dropped from signoff/pending. Extraction now takes 2.8° there, against 6.0° on the tree of 7d2fbcd. The gain
at ff_hot_1v08 is the tightest figure left, 0.08 dB above the row.

Commands
--------

Every command ran from the root of the project, pinned to cores 2 to 7.

.. code-block:: sh

   cargo build --release
   target/release/echpole size --out build --workers 2
   target/release/echpole build --out build

   # timing, at tt (likewise dc, dc --samples 0, wake, psrr and noise)
   taskset -c 2-7 signoff sim signoff/opamp.toml ac --corner tt

   # the locked corners, for reference
   taskset -c 2-7 signoff sim signoff/opamp.toml ac

   # the crossings, extracted and then on the schematic
   signoff validate signoff/crossings.toml
   taskset -c 2-7 signoff sim signoff/crossings.toml ac
   taskset -c 2-7 signoff sim signoff/crossings.toml ac --schematic

The timing, the locked corners and the first crossings run used the views built from commit
5d9e2f6, which equalled the netlists, LEF and sizing report committed then (commit bad8bcd added
only signoff/crossings.toml). The crossings after the mend ran on the tree of commit 0863052, which
made the netlists, LEF and sizing report again. Later commits changed the netlists, the foot
switches of commit 2fa8b1e among them, so every figure above belongs to the tree named with it.
