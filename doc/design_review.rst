Design review findings
======================

The first plan of the op-amp was reviewed by hand calculation and reading before any of it was
built. This table keeps each finding in the project's terms, with the case that fails, the fix,
and the test or run that now covers it. "Not run yet" means that the part does not exist yet, and
the finding stays open until it does.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The planted fault rc_rhp_zero (Rc cut to 0.5/gm6) can still pass the phase margin row when
       gm6 is sized only for p2 at 2.5 times the UGF: the nominal margin then sits at 74° to 82°,
       and the fault costs only about 13°.
     - Sizing sets gm6 from the full model (Rc zero, the Rc·C1 pole, the mirror doublet) for a
       worst-corner phase margin of 63° to 70°, and prints the margin with the fault beside the
       nominal one at every corner. A fault that sign-off still does not catch is listed as a miss;
       the design is never weakened to catch it.
     - Not run yet: sizing and the fault are not built.
   * - R2
     - medium
     - Halving M6 and M7 keeps the UGF near gm1/Cc (23 to 25 MHz, which passes) and only the phase
       margin falls, so a fault entry that names "UGF or PM" cannot work: an entry names one row.
     - The stage2_width_halved fault names spec:phase_margin alone.
     - Not run yet: the fault is not built.
   * - R3
     - high
     - The offset budget left out the kit's mismatch cards. With σ(ΔVT) of 3.9 mV·µm/√(WL)
       (sg13_lv_nmos) and 2.2 mV·µm/√(WL) (sg13_lv_pmos), a 20 µm/2 µm pair and a short mirror give
       3σ of 5.7 to 6.6 mV against the ±6 mV row.
     - Sizing gets an offset step for the pair, the mirror and the systematic part, with
       mean + 3σ ≤ 4.5 mV, which needs W·L ≥ 40 µm² per pair device and ≥ 5 µm² per mirror device.
       The placeholder cells already keep these areas (40 µm² and 8 µm²).
     - ``design::tests::placeholder_sizes_meet_the_offset_areas`` (cargo test) for the areas. The
       offset step and the 40-sample run are not run yet.
   * - R4
     - high
     - CI planned for 30 minutes on 8 cores takes 85 to 113 minutes on the 2 cores of CI, over the
       60-minute limit.
     - The budget is 45 minutes with .ci/run pinned to two cores (taskset -c 0,1), measured with
       each issue that adds runs. The gm/ID tables are committed and CI reruns one deck, and a
       fault's build reruns only the view its patch touches.
     - .ci/run pins itself to cores 0 and 1 and prints its own time; each issue's closing note
       gives the time measured.
   * - R5
     - high
     - The supply current was budgeted at 27 °C. A constant-gm core holds gm, so every mirrored
       current rises 1.4 to 1.8 times up to 125 °C, and the planned 80 µA reaches 113 to 163 µA at
       ss_hot with the rppd at res_bcs, over the 150 µA row.
     - The budget is held at ss_hot with res_bcs. The core runs at gm/ID ≥ 12, the tt total stays
       at 70 µA or less, and the sizing report gives idd at 125 °C.
     - Not run yet: sizing and the dc bench are not built.
   * - R6
     - high
     - Longer channels alone top the DC gain out at 58.3 to 59.4 dB at the worst corner, because
       the NMOS intrinsic gain grows only about as L^0.32.
     - A per-corner gain budget with 1.5 dB of margin, reached by raising gm/ID (pair near 20, M6
       near 16) as well as L, after which p2 and C1 are checked again.
     - Not run yet: sizing and the ac bench are not built.
   * - R7
     - high
     - The locked pending list copied as it stands fails CI at the first landing, because a row
       under which nothing fails is itself a failure.
     - signoff/pending is narrowed at every landing to rows with something failing under them,
       plus the unbuilt rows. The rows for the op-amp's drc, lvs, pex and lef and for its faults
       were dropped here, since the op-amp has no layout and no fault entry yet.
     - ``signoff run signoff/opamp.toml`` in CI, which fails on a row with nothing under it.
   * - R8
     - high
     - A wildcard row such as opamp:spec:* hides a regression of a row that was met.
     - The locked list names each binding row and each fault, and a met row leaves the lock.
     - The lock check of ``signoff run signoff/opamp.toml`` in CI.
   * - R9
     - medium
     - The datasheet reads the sign-off's table and values, which a clean checkout lacks, so it
       cannot be built in ``make``.
     - .ci/run writes the datasheet after ``signoff run``.
     - Not run yet: the datasheet is not built.
   * - R10
     - medium
     - The next-release rows in signoff/pending hold back the first release.
     - None. The list must hold every part not built yet, so those rows stay and no release is cut
       while they stand.
     - Not applicable.

The reviewers found these sound: the worked-example figures, the UGF of about 28 MHz at tt and
22 MHz at ss_hot, the tracking of gm6·Rc through the rppd bias, saturation of M6 and M7 at VOUT
0.6 V, the bench-to-row mapping, MIM.b for the cmim_spacing fault, cc_open for LVS, and no DC path
in power-down. No reviewer worked flicker noise, power-down leakage at 125 °C, the pair's headroom
at ss −40 °C, or the charge pump at VCTRL of 0.3 V and 0.9 V.
