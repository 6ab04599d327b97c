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
     - ``echpole size`` searches Rc·gm6 of 2 to 5 beside the other choices and keeps Rc = 5/gm6,
       which puts the zero near p2 as the reference's nulling-resistor method does; its worst-corner
       margin is 68.9° (ff_cold) and with Rc = 0.5/gm6 it is 39.3° to 48.0°
       (reports/opamp_sizing.md). The model's phase margin agrees with an ngspice run of the sized
       core at tt within 1.2° (``tests/second_simulation.rs``). The fault entry is not built yet.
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
       Sizing holds both areas as lower bounds on the devices.
     - The offset step reads the mismatch cards from the kit (``kit.rs``) and is checked against
       a hand calculation (``sizing::evaluate::tests::the_offset_matches_a_hand_calculation``).
       The kept sizing predicts mean + 3σ of 4.42 mV at tt, with W·L of 60 µm² per pair device
       and 5 µm² per mirror device (reports/opamp_sizing.md). The 40-sample run waits for the dc
       bench.
   * - R4
     - high
     - CI planned for 30 minutes on 8 cores takes 85 to 113 minutes on the 2 cores of CI, over the
       60-minute limit.
     - The budget is 45 minutes with .ci/run pinned to two cores (taskset -c 0,1), measured with
       each issue that adds runs. The gm/ID tables are committed and CI reruns one deck, and a
       fault's build reruns only the view its patch touches.
     - .ci/run pins itself to cores 0 and 1 and prints its own time; each issue's closing note
       gives the time measured. ``tests/sweep_rerun.rs`` reruns the sg13_lv_pmos deck at tt.
   * - R5
     - high
     - The supply current was budgeted at 27 °C. A constant-gm core holds gm, so every mirrored
       current rises 1.4 to 1.8 times up to 125 °C, and the planned 80 µA reaches 113 to 163 µA at
       ss_hot with the rppd at res_bcs, over the 150 µA row.
     - The budget is held at ss_hot with res_bcs. The core runs at gm/ID ≥ 12, the tt total stays
       at 70 µA or less, and the sizing report gives idd at 125 °C.
     - Sizing solves the bias core from the tables at every corner and budgets the supply at
       ss_hot with res_bcs: 62.6 µA there and 40.9 µA at tt, with the core at gm/ID 14
       (reports/opamp_sizing.md). ``tests/sizing_hand.rs`` holds the tt figure to a hand sum of the
       branch currents, and ``tests/second_simulation.rs`` holds the stages' current to ngspice
       within 10 % (they agree within 0.1 %). The dc bench is not written yet.
   * - R6
     - high
     - Longer channels alone top the DC gain out at 58.3 to 59.4 dB at the worst corner, because
       the NMOS intrinsic gain grows only about as L^0.32.
     - A per-corner gain budget with 1.5 dB of margin, reached by raising gm/ID (pair near 20, M6
       near 16) as well as L, after which p2 and C1 are checked again.
     - The gain budget holds at every corner with the margin: 61.53 dB at ss_hot, reached with a
       3 µm pair and an 8 µm sink (reports/opamp_sizing.md). The model's gain agrees with ngspice
       at tt within 0.4 dB (``tests/second_simulation.rs``). The ac bench is not written yet.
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

Cases from the second review
----------------------------

A second reading of the plan raised three cases. Each is kept here with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - The wake bench takes the output's final value from the end of its run. An op-amp whose bias
       core never starts keeps VOUT near 0 V, which looks settled, so the wake row passes while
       the true wake time is far longer.
     - The bench takes the final value from the EN-high operating point at the same corner, times
       the last entry into ±1 % of it, and fails when the run ends outside the band
       (doc/benches.rst).
     - Not run yet: the wake bench and the bias core are not built. The rule stands in the reason
       of the pending row opamp:spec:wake_time*.
   * - 2
     - No limited row sees the replica buffer fail to track at VCTRL of 0.3 V or 0.9 V. The
       mismatch bench holds VCTRL, and the wake step has no limit.
     - An own check of the dummy node minus VCTRL through UP and DN pulses at 0.3 V, 0.6 V and
       0.9 V and every corner, held to 1 % of VCTRL (doc/benches.rst).
     - Not run yet: the charge pump is not built. The rule stands in the reason of the pending
       row chargepump:*.
   * - 3
     - Cc couples VDD to VOUT through M6, so the follower's PSRR at 1 MHz is about
       20·log10(fu/1 MHz): 28.9 dB for fu of 28 MHz, under the 30 dB row.
     - Sizing budgets the PSRR at every corner with 1 dB of margin, from a nodal model of the
       follower with VDD driven. The binding budgets leave no design that meets it: the kept
       sizing predicts 25.3 dB to 27.1 dB, and an ngspice run of the sized core at tt gives
       27.9 dB at a UGF of 34.8 MHz, which shows the case holds and is worse than the estimate.
       It stays open until the cascode compensation of the next release.
     - ``tests/second_simulation.rs`` (PSRR of the model against ngspice within 3 dB); the miss
       stands in the reason of the pending row unbuilt:opamp:bench:psrr.

Found while sizing
------------------

- A voltage injected in series at VINN alone read the phase margin of the sized core 11° high,
  because near the UGF the output's impedance is not small beside that of the pair's gate.
  The second simulation uses Middlebrook's double injection, which agrees with the model, and the
  ac bench must use it too.
- The current per width of a 2.5 µm finger is up to 30 % below that of a single 10 µm finger.
  The tables are therefore swept as W = 10 µm in four fingers, and every device is drawn from
  2.5 µm fingers. With that the model's stage current agrees with ngspice within 0.1 %.
- The pair's drain-gate transcapacitance puts a right-half-plane zero at gm1/Cdg1, about
  100 MHz for a 4 µm pair, which cost about 10° of phase margin. The tables carry Cdg and the
  model includes the zero.

The reviewers found these sound: the worked-example figures, the UGF of about 28 MHz at tt and
22 MHz at ss_hot, the tracking of gm6·Rc through the rppd bias, saturation of M6 and M7 at VOUT
0.6 V, the bench-to-row mapping, MIM.b for the cmim_spacing fault, cc_open for LVS, and no DC path
in power-down. No reviewer worked flicker noise, power-down leakage at 125 °C, the pair's headroom
at ss −40 °C, or the charge pump at VCTRL of 0.3 V and 0.9 V.
