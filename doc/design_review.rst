Design review findings
======================

The first plan of the op-amp was reviewed by hand calculation and reading before any of it was
built, and a second review read the changed plan after sizing had landed. These tables keep each
finding in the project's terms, with the case that fails, the fix, and the test or run that now
covers it. "Not run yet" means that the part does not exist yet, and the finding stays open until
it does. "signoff run" is ``signoff run signoff/opamp.toml`` on the tree that holds this file,
which judges the extracted op-amp. Figures marked "(commit f43084e)" were made by the same command
on that earlier tree, whose rows were judged on the schematic of the design kept then, before the
layout, the rppd chains and the sizing for the family; the figures of the design kept now are in
reports/.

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
       worst-corner phase margin at least 5° above the row (63° to 70° when the review was read),
       and prints the margin with the fault beside the nominal one at every corner. A fault that sign-off still does not catch is listed as a miss;
       the design is never weakened to catch it.
     - ``echpole size`` models the Rc zero, Rc's own capacitance, the Rc·C1 pole, the mirror
       doublet and the drain-gate transcapacitances of the pair, M4 and M6, and prints the UGF and
       phase margin under the fault beside the nominal at every corner (reports/opamp_sizing.md).
       The fault entry rc_rhp_zero (tests/faults/rc_rhp_zero.patch) is caught in the signoff run:
       the phase margin of the extracted block falls to 41.5° to 50.3°.
   * - R2
     - medium
     - Halving M6 and M7 keeps the UGF near gm1/Cc (23 to 25 MHz, which passes) and only the phase
       margin falls, so a fault entry that names "UGF or PM" cannot work: an entry names one row.
     - The stage2_width_halved fault names spec:phase_margin alone.
     - The fault entry stage2_width_halved names spec:phase_margin and is caught in the signoff
       run on the extracted block: 51.9° to 60.7°, below 60° at four of the five corners.
   * - R3
     - high
     - The offset budget left out the kit's mismatch cards. With σ(ΔVT) of 3.9 mV·µm/√(WL)
       (sg13_lv_nmos) and 2.2 mV·µm/√(WL) (sg13_lv_pmos), a 20 µm/2 µm pair and a short mirror give
       3σ of 5.7 to 6.6 mV against the ±6 mV row.
     - Sizing gets an offset step for the pair, the mirror and the systematic part, with
       mean + 3σ ≤ 4.5 mV, which needs W·L ≥ 40 µm² per pair device and ≥ 5 µm² per mirror device.
       Sizing holds both areas as lower bounds on the devices.
     - The offset step reads the mismatch cards from the kit (``kit/cards.rs``) and is checked against
       a hand calculation (``sizing::evaluate::tests::the_offset_matches_a_hand_calculation``).
       The sizing kept then predicted σ = 1.46 mV and mean + 3σ of 4.46 mV at tt with W·L of
       40 µm² per pair device and 5 µm² per mirror device (commit f43084e). The dc bench's 40
       fixed-seed samples give σ = 1.48 mV and a mean of −0.04 mV, so ±4.5 mV at 3σ
       (commit f43084e).
   * - R4
     - high
     - CI planned for 30 minutes on 8 cores takes 85 to 113 minutes on the 2 cores of CI, over the
       60-minute limit.
     - The budget is 45 minutes with .ci/run pinned to two cores (taskset -c 0,1), measured with
       each issue that adds runs. The gm/ID tables are committed and CI reruns one deck, and a
       fault's build reruns only the view its patch touches.
     - .ci/run pins itself to cores 0 and 1 and prints its own time; each issue's closing note
       gives the time measured. ``tests/sweep_rerun.rs`` reruns the sg13_lv_pmos deck at tt. The
       fault builds run ``make cell CELL=NAME``, which rebuilds the echpole binary and the one
       cell that the patch touches.
   * - R5
     - high
     - The supply current was budgeted at 27 °C. A constant-gm core holds gm, so every mirrored
       current rises 1.4 to 1.8 times up to 125 °C, and the planned 80 µA reaches 113 to 163 µA at
       ss_hot with the rppd at res_bcs, over the 150 µA row.
     - The budget is held at ss_hot with res_bcs. The core runs at gm/ID ≥ 12, the tt total stays
       at 70 µA or less, and the sizing report gives idd at 125 °C.
     - Sizing solves the bias core from the tables at every corner and budgets the supply at
       ss_hot with res_bcs: 53.5 µA there and 36.3 µA at tt, with the core at gm/ID 14
       (commit f43084e). The dc bench on the schematic of the whole op-amp gave 29.7 µA to
       47.4 µA over the corners, within 0.3 µA of the model at each (reports/opamp_model_bench.md
       as committed at f43084e). For the design kept now the sizing gives 70.1 µA at ss_hot with
       res_bcs and 47.8 µA at tt (reports/opamp_sizing.md), and the dc bench on the extracted
       block gives 38.0 µA to 60.8 µA, 1.0 µA to 2.1 µA below the model (``make offset-300``
       on the tree of commit aed9aea). ``tests/model_against_benches.rs`` holds the model and the
       schematic's dc bench within 10 % at tt.
   * - R6
     - high
     - Longer channels alone top the DC gain out at 58.3 to 59.4 dB at the worst corner, because
       the NMOS intrinsic gain grows only about as L^0.32.
     - A per-corner gain budget with 1.5 dB of margin, reached by raising gm/ID (pair near 20, M6
       near 16) as well as L, after which p2 and C1 are checked again.
     - The gain budget holds at every corner with the margin: 61.89 dB at ss_hot
       (commit f43084e). The ac bench on the whole op-amp gave 62.1 dB to 66.4 dB over the
       corners, within 0.3 dB of the model (commit f43084e).
   * - R7
     - high
     - The locked pending list copied as it stands fails CI at the first landing, because a row
       under which nothing fails is itself a failure.
     - signoff/pending is narrowed at every landing to rows with something failing under them,
       plus the unbuilt rows. The rows for the op-amp's drc, lvs, pex and lef are dropped while the
       op-amp has no layout, and those of its faults while each is either caught or not built.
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

Second review of the plan (R11 to R13)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R11
     - high
     - stage2_width_halved escapes at Rc = 5/gm6: halving M6 and M7 leaves Rc at 2.5/gm6 and
       halves C1, so the reviewer's core kept 62.8° to 63.2° and 20.2 to 23.8 MHz.
     - Sizing predicts and prints the UGF and phase margin under both planted faults at every
       corner, and picks Rc inside 3/gm6 to 5/gm6 by the design's own PM and UGF margins. A fault
       that the design does not fail stands under opamp:faults:NAME with its figures.
     - The fault columns of reports/opamp_sizing.md (``tests/sizing_faults.rs`` holds them to
       models built by hand). Rc is chosen among 3/gm6 to 5/gm6 by the design's own PM and UGF
       margins (reports/opamp_sizing.md gives each candidate's). The fault entry is caught in the
       signoff run at 51.9° to 60.7° (below 60° at four corners), so no opamp:faults row is
       needed.
   * - R12
     - high
     - The PSRR aim conflicts with the phase margin: 31 dB at 1 MHz needs gm1/(2π·Cc) of
       35.5 MHz at every corner, and at Cc of 0.3 to 0.4 pF the mirror pole and the Rc·C1 pole
       cost more phase than gm6 gives back; shorter PMOS devices cost the gain. The sizing's
       PSRR model read about 2 dB below ngspice.
     - The PSRR aim is a stretch aim that never overrides a binding aim. The model's PSRR was
       corrected, and three searches beyond our ranges were run for the row; its best figure
       stands as unmet:opamp:psrr_1mhz.
     - The psrr bench at every corner (commit f43084e): 27.9 dB to 29.1 dB. The model's PSRR had
       tied M2's drain conductance to ground; with the pair's common tail it agreed with the
       bench within 0.1 dB at every corner (commit f43084e) and with the core at tt within 1 dB
       (``tests/second_simulation.rs``). The three attempts are below.
   * - R13
     - high
     - ``unmet:`` and ``miss:`` rows failed the lock unless the locked list held them, and an escaped
       fault's miss: row would not cover its signoff key.
     - The locked list holds ``unmet:*`` and ``miss:*``, which the project narrows to named rows, and an
       escaped fault stands under opamp:faults:NAME.
     - ``signoff lock`` passes with signoff/pending holding unmet:opamp:psrr_1mhz and
       unmet:opamp:input_noise_100khz (unmet:opamp:powerdown_current left the list once the foot
       switches met the row), the miss:extraction rows of the layout, the miss:model_bench row
       and the miss:family rows of the family's sizing cases, each with its figures.
       ``echpole compare`` (run by .ci/run after sign-off) fails when a model-against-bench miss
       is not listed as miss:model_bench:CORNER:FIGURE or a listed one no longer misses. The one
       listed now is miss:model_bench:ff_hot:ugf, where the model's UGF is 10.6 % above the
       extracted block's (reports/opamp_model_bench.md).

Third review of the plan (R14 to R17)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R14
     - breaks a check
     - The symbol's check compared the xschem testbench's nominal offset with sign-off's mean ±
       3σ of 40 samples, whose mean scatters by about 0.2 mV from set to set, so a 0.1 mV bound
       failed a correct design.
     - The check holds the testbench to the nominal figures of ``signoff sim signoff/opamp.toml
       ac dc --corner tt --samples 0 --schematic``, and the step sets PDK=ihp-sg13g2 itself.
     - ``make xschem-test`` (run by ``make test``): the testbench gives 63.3893 dB and
       0.165259 mV, equal to signoff sim's, and the planted fault symbol_inputs_swapped (the
       symbol's VINP and VINN swapped) fails it with the follower latched at −599 mV.
   * - R15
     - breaks CI
     - A Monte Carlo row leaves no per-sample figure, a pending row no figure at all, the charge
       pump has no ac, psrr or noise bench and the model rows exist only at tt, so the datasheet
       as planned had no input for its histogram and worst sample and failed.
     - The dc bench writes each sample's offset into its run folder, the datasheet takes its
       rows, corners and points from the configuration it is given, and a missing figure under a
       pending row is printed as pending with its key.
     - ``echpole datasheet signoff/opamp.toml`` in .ci/run after sign-off, held to the committed
       doc/opamp_datasheet.md, and echpole/tests/datasheet.rs (the histogram's count and σ, the
       Bode curve's UGF, a figure pending where signoff/pending lists it and failing where it
       does not).
   * - R16
     - weak
     - cp_opamp's input-range budget lies outside the gm/ID tables: at VCTRL 0.3 V the tail sits
       at 12 mV of VDS at ss −40 °C.
     - The budget takes the tail current, gm1 and the loop figures at 0.3 V and 0.9 V from an
       ngspice operating point and loop-gain run of the sized follower at each corner.
     - Covered by the sizing of cp_opamp (``make sizing``, the run of ``echpole size --limits
       signoff/chargepump.limits.toml --margins sizing/cp_opamp.toml`` on the tree of commit
       4ee2c34, echpole/src/sizing/replica.rs). It runs the sized follower in ngspice at every
       corner at 0.3 V, 0.6 V and 0.9 V (build/sizing/cp_opamp_range/CORNER_VCTRL/follower.sp):
       the operating point with the tail's VDS and current, gm1 and M7's current, the loop gain
       broken by double injection, and DUM − VCTRL with the buffer sinking and sourcing the pump
       current. The input-range budgets (DUM held within 1 % of VCTRL, M7 at 1.5 times the pump
       current, the phase-margin row) take the worse end, and all close: at ss_cold and 0.3 V the
       tail has 18.7 mV and 2.40 uA, DUM stays within 0.36 % and the PM is 79.4° (reports/
       cp_opamp_sizing.md, "Input range"). At 0.6 V the same runs lie within 1.1 dB, 1.4 MHz and
       1° of the sizing's nodal model. The extracted buffer over the range is in
       doc/cp_range.rst (make cp-range), where the UGF misses its stretch row at 0.3 V at ss_cold
       and ss_hot and the gain at 0.9 V at ss_hot and ff_hot.
   * - R17
     - weak
     - A 20 mV switch drop cannot hold at the far end of VCTRL, where a switch has about 0.3 V of
       gate drive.
     - The 20 mV budget holds for the UP switch at 0.9 V and the DN switch at 0.3 V, and at the
       other end the common node is budgeted as VCTRL plus the switch's VGS with body effect.
     - Covered by ``make cp-headroom``, ``signoff sim signoff/cp_headroom.toml headroom
       --schematic`` on the tree of commit 45db8f8, which reads the devices' own
       operating points at every corner and VCTRL of 0.3, 0.6 and 0.9 V (doc/chargepump.rst,
       doc/cp_headroom.md). The UP switch drops 5.1 to 9.1 mV at 0.9 V and the DN switch 4.2 to
       6.6 mV at 0.3 V. At the other end the switch drops 163 to 349 mV (UP at 0.3 V) and 181 to
       334 mV (DN at 0.9 V), its common node one VGS from its gate, and the cascode there keeps
       319 to 480 mV above its saturation voltage. At the tight end the DN cascode leaves
       saturation by up to 27 mV and the UP source by 2.8 mV at ss_hot and ff_hot, where two
       saturation voltages exceed the 0.28 V left; these stand in signoff/pending
       (unmet:chargepump:core_headroom).

Found after sign-off (R18)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R18
     - breaks a row
     - With DN alone high, M6 carries M7's current less the UP current: cp_opamp's phase margin
       fell to 53.1° at ff_hot.
     - Sizing judges the margin sinking, with DUM's measured load.
     - cploop's four states: 65.1° at ff_hot.

Attempts at the PSRR row
------------------------

The PSRR of the follower at 1 MHz follows 20·log10(gm1/(2π·1 MHz·Cc)), so the row needs a larger
gm1 for the same Cc or a smaller Cc for the same gm1. The kept design meets every binding budget,
and its worst PSRR is 27.2 dB at ss_cold after extraction and 27.8 dB at ss_cold on the schematic
(reports/opamp_extraction.md). ``make psrr-attempts`` runs three searches beyond our ranges, each
sized by ``echpole size`` with its own margins file under build/attempts/NAME and run on the
schematic ac, psrr and dc benches with ``signoff sim``. The table below comes from that target on
the tree of commit 16e24d7, with the margins of that time, before the sizing for the family
(commit 203cbee). Each attempt reaches the row, and each gives up the DC gain budget (60 dB and our
1.5 dB), so none is kept.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 18 18

   * - attempt
     - search
     - PSRR, worst corner (model / bench)
     - DC gain, worst corner (model / bench)
     - PM and supply at the worst corner (bench)
   * - cc_small
     - Cc of 0.3 to 0.4 pF with the UGF aimed at 35.5 or 40 MHz. The design kept has Cc 0.4 pF
       and M6 at 0.35 µm.
     - 31.5 / 31.6 dB
     - 59.7 / 60.5 dB at ss_hot, short of the budget by 1.8 dB in the model
     - 65.1°, 59.4 µA
   * - pair_strong
     - the UGF aimed at 40 to 50 MHz for Cc of 0.4 to 0.6 pF, so gm1 is about twice the kept
       design's. The design kept has 10 µA in each pair device.
     - 32.2 / 32.3 dB
     - 58.7 / 59.2 dB at ss_hot, below the row
     - 63.9°, 68.1 µA
   * - pmos_short
     - the mirror and M6 at 0.25 or 0.35 µm, with the UGF aimed at 35.5 to 45 MHz
     - 32.2 / 32.3 dB
     - 58.8 / 58.7 dB, below the row
     - 67.5°, 64.7 µA

``make psrr-attempts`` run again on the tree of commit a505507, after the sizing for the family and
the foot switches, gives other designs, because the search now takes its aims from the limits:

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 18 18

   * - attempt
     - design kept by the search
     - PSRR, worst corner (bench)
     - DC gain, worst corner (model / bench)
     - PM and supply at the worst corner (bench)
   * - cc_small
     - Cc 0.35 pF, a 20 µm/3 µm pair at 4.90 µA each; no choice closes every binding budget, and the
       sizing prints "phase margin does not close: 43.11 deg at ff_hot, limit 65.00 deg"
     - 31.4 dB at ss_hot
     - 62.0 dB at ff_hot on the bench
     - 48.2° at ff_hot, below the row; 83.9 µA
   * - pair_strong
     - Cc 0.6 pF, a 20 µm/2 µm pair at 7.43 µA each; the sizing prints "DC gain does not close:
       60.14 dB at ss_hot, limit 61.50 dB"
     - 30.6 dB at ss_hot
     - 60.14 / 60.04 dB at ss_hot, 1.46 dB inside our 1.5 dB margin
     - 71.6° at ff_hot, 81.5 µA
   * - pmos_short
     - Cc 0.6 pF, a 40 µm/2 µm pair at 7.71 µA each, PMOS devices at 0.25 or 0.35 µm; the sizing
       prints "DC gain does not close: 57.78 dB at ff_hot, limit 61.50 dB"
     - 32.1 dB at ss_cold
     - 57.8 / 58.6 dB at ff_hot, below the row
     - 72.7° at ff_hot, 83.3 µA

pair_strong meets every row of the specification on the schematic, PSRR included, but keeps only
0.04 dB of the gain row where our budget asks for 1.5 dB, so it is not kept; the other two miss a
binding row. Each design was built and run on the schematic's ac, psrr and dc benches only; none
was laid out, extracted or run through the planted faults. So the Miller variant stays below the
PSRR row within our budgets. The cascode-compensated variant of the next release takes Cc's path
from VDD away.

Cases from a reading of the benches' plan
-----------------------------------------

A reading of the plan's benches raised three cases. Each is kept here with what covers it.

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
       the last entry into ±1 % of it, and prints no figure when the run ends outside the band
       (doc/benches.rst).
     - ``tests/start_up.rs``: the op-amp's schematic wakes within the row at tt, and with its
       start-up injector MS3 removed it stays off and the bench prints nothing. The wake bench on
       the schematic at tt gave 246 ns on the tree of commit 16e24d7 and gives 256 ns now
       (reports/opamp_extraction.md). ``tests/benches.rs`` holds the rule on cells of ideal
       elements. The wake bench gives 270 ns to 415 ns over the corners on the extracted block
       (signoff run, reports/opamp_extraction.md).
   * - 2
     - No limited row sees the replica buffer fail to track at VCTRL of 0.3 V or 0.9 V. The
       mismatch bench holds VCTRL, and the wake step has no limit.
     - An own check of the dummy node minus VCTRL through UP and DN pulses at 0.3 V, 0.6 V and
       0.9 V and every corner, held to 1 % of VCTRL (doc/benches.rst).
     - Not run yet: the charge pump is not built. The rule stands in the reason of the pending
       row ``chargepump:*``.
   * - 3
     - Cc couples VDD to VOUT through M6, so the follower's PSRR at 1 MHz is about
       20·log10(gm1/(2π·1 MHz·Cc)), under the 30 dB row.
     - The PSRR row is a stretch row that the binding budgets leave unmet. It stays open until
       the cascode compensation of the next release.
     - The psrr bench (signoff run) and the attempts above; unmet:opamp:psrr_1mhz.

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

Found while building the op-amp
-------------------------------

- The start-up branch's sense device MS2 must hold the start-up node low against the pull-up at
  every corner. A first probe with MS2 of 2.5 µm left the node at 0.46 V at ff_cold, and the
  pull-up of 0.5 µm/10 µm drew 1.2 µA to 2.2 µA. MS2 is 5 µm and the pull-up 0.5 µm/40 µm,
  about 0.4 µA at tt.
- The model's phase margin read 1.3° to 4.2° high against the first benches of the whole op-amp.
  The causes were Rc's own capacitance (about 7 fF at each end of the rppd), M6's and M4's
  drain-gate transcapacitances, and the core currents' blending across the source-bulk voltage.
  With these in the model it read 0.2° to 0.8° low and the UGF 2 % to 4 % high against the
  schematic benches of the signoff run on the tree of commit 16e24d7, before the layout
  (reports/opamp_model_bench.md as committed then). The report now sets the model, which also
  holds the layout's wiring, beside the benches of the extracted block. There the model reads the
  phase margin 1.0° to 1.9° high and the UGF 7.9 % to 10.6 % high, and the UGF at ff_hot stands
  as miss:model_bench:ff_hot:ugf (reports/opamp_model_bench.md).
- The power-down current was 722 nA at ff_hot and 118 nA at ss_hot after extraction, over the
  100 nA stretch row (reports/opamp_extraction.md as committed at f08ec05). At ff_hot an lv NMOS has a
  threshold of about 0.11 V, and with its gate at its source it still leaks 20 to 40 nA per µm.
  With EN low, the core's Mb2 (20 µm) leaked 474 nA from the switch that holds pbias at VDD, the
  tail M5 158 nA through M2 from the switch on n1, and M6 73 nA into VOUT, which M7 held near VSS
  (ngspice on copies of the schematic's dc bench, with a zero-volt source beside each pull-up).
  Tried on such copies, at ff_hot: an NMOS in series above Mb2 and another above M5 gave 215 nA,
  because a narrow switch over a wide device stacks little; a PMOS switch above Mb2 gave 129 nA
  but starved the core at ss_cold (34.3 to 28.1 µA of supply); one switch under Mb1 and Rb
  together let Rb's branch leak through Mb1 backwards (114 nA). The kept design puts foot
  switches on EN under Mb1, under Rb and under M5 and M7 together, so that every branch's
  foot opens and the device above rises off VSS with its gate below its source. The two core
  switches are equal and carry the same current, so their drops cancel around the core's loop;
  the one under M5 and M7 is as many core switches in parallel as M5 and M7 carry Mb1's current
  (design.rs, ``the_foot_switch_carries_m5_and_m7_at_the_core_switch_current_density``), so the
  mirrors stand on the same source voltage. The schematic then gives 48.1 nA at ff_hot and
  0.07 to 3.6 nA at the other corners, with the supply current, gain, UGF, PM and wake within
  0.3 % to 2 % of the design without the switches (signoff sim on the schematic); the figures
  after extraction are in reports/opamp_extraction.md.
- The input noise at 100 kHz is 38 to 61 nV/√Hz, over the 40 nV/√Hz stretch row at four corners.
  The thermal floor at 10 MHz is 22.6 to 33.6 nV/√Hz after extraction, 26 % to 31 % above the
  hand estimate of the pair and mirror (reports/opamp_model_bench.md), and at 100 kHz the flicker noise of the
  0.5 µm mirror, not of the pair, makes up two thirds of the noise power (see 'Attempts at the
  noise row').

Found while drawing the passives and the bias cell
--------------------------------------------------

- A straight Rc of 52 µm and Rb of 59 µm would each be the longest shape of the block. Both are
  drawn as chains of straight segments of at most 10 µm, so no bent resistor is needed, whose
  length the kit's LVS reads up to one width per bend higher. Every segment carries its own two
  end resistances, so the chain is sized from the resistance per segment, and Rc's capacitance in
  the model follows the chain: ``sizing::rppd::tests::rc_of_26_kohm_carries_8_ff_at_each_end``
  holds it to ngspice on the kit's subcircuit (15.57 fF for an eleven-segment chain).
- Magic's extraction of opamp_rc gives each resistor body a node of its own that only wiring
  capacitors reach. ngspice solves the operating point with them
  (``echpole passives``, reports/opamp_passives.md).
- While any cell of the library has no layout, the sign-off's DRC of the clean copy already fails,
  and the faults check then counts no new DRC item of a planted copy as a catch. A first
  cmim_spacing run was therefore not counted although the patched opamp_cc showed MIM.b; with
  every cell drawn it is judged as planned.

Found while laying out the whole op-amp
---------------------------------------

- The first floorplan ran every net through one channel in the order of the cells' pins, with
  the bias cell at the far right. n1 then carried 75 fF and mir 67 fF of wiring, n1 and mir ran
  side by side over about 180 µm, and the extracted phase margin fell to 57.0° at ff_hot, below
  the row (a signoff run of that floorplan, which was not kept). Removing the wiring capacitance of n1 alone from the
  extracted netlist gave back 6.2°, of mir alone 5.6°, and of every other net less than 1.1°
  each (ngspice at ff_hot on copies of the extracted netlist). The next floorplan put the bias
  cell, the mirror and M6 at the left beside the pair and Rc, ran n1 and mir between empty
  tracks, kept the pair's risers for n1 and mir at the right end of their buses, and spaced the
  pair's buses 1.2 µm apart. n1 then carried 41 fF and mir 33 fF, and the phase margin after
  extraction was 62.8° to 70.9°, 6.0° to 6.8° below the schematic (signoff run on the tree of
  commit d0e9758). The sizing now holds that wiring in its model (sizing/margins.toml). The design
  kept since gave 65.1° to 74.3° after extraction on the tree of commit 0863052, and with the foot
  switches 64.5° to 73.9° (signoff run on the tree of commit 2fa8b1e, reports/opamp_extraction.md
  as committed there).
- That floorplan had Rc beside the pair and Cc beside M6, the reverse of the plan, which puts Cc
  beside the pair and Rc beside the second stage. The floorplan now follows the plan: the lower
  row holds the pair, Cc and the NMOS group, and the upper row the bias cell, the mirror, M6, Rc
  and the last third of M7 (``floorplan::tests::cc_sits_beside_the_pair_and_rc_beside_the_second_stage``).
  The extracted phase margin is 64.6° to 74.0°, 6.1° to 6.6° below the schematic, 0.1° above the
  floorplan before; the UGF is 0.5 % to 0.7 % lower at every corner and the block 12957 µm²
  against 12172 µm² (signoff run on the tree of commit 18670ee, reports/opamp_extraction.md). n1
  and mir carry 45.3 and 34.8 fF of wiring, and ncc couples 8.1 fF to VOUT beside Cc (capacitors
  of the extracted netlist counted per net). The order bias, mirror, Rc, M6 in the upper row
  gave 64.4° at ff_hot, and an empty track between ncc and VOUT gave 64.3° with the UGF 0.1 MHz
  higher at three corners (signoff runs of those layouts, not kept). The phase margin holds the
  60° row at every corner but falls 0.4° short of the sizing's 65° aim at ff_hot
  (reports/opamp_model_bench.md), and the moves past 5° and 10 % stand as miss:extraction rows.
- The next floorplan moved each power-down switch of the first stage beside the node it pulls
  (MP2 into the mirror cell, MP3 into the M6 group), centred the mirror above the pair and put
  Rc and then M6, with its gate bar at its left end, right of the mirror, so that the bias cell
  carries neither n1 nor mir. The pair's drain buses now span only their own diffusions and join
  the rows over the middle of the array. ``echpole wiring`` counts 26.2 fF on n1 and 11.7 fF on
  mir, against 45.3 and 34.8 fF before, and the block is 12813 µm² (DRC, LVS and PEX of signoff
  on the trees of commits 4d21d0e and c939f32). Most of n1's wiring lies inside devices and
  cells: Magic on the M6 group cut out of the layout gives M6's own gate 10.8 fF, 8.2 fF of it to
  its well and sources (its poly strap and the Metal1 straps beside its fingers) and 2.1 fF to
  its drains, and inside their cells the pair's D2 carries 6.4 fF, the mirror's D4 2.1 fF, MP3
  0.8 fF and Rc's end 0.5 fF (runs not kept). These 20.6 fF put 15 fF on n1 out of the
  floorplan's reach, while mir holds it. The ac bench on that extraction gives 67.9° to 77.5°,
  2.7° to 3.1° below the schematic, against 6.1° to 6.6° before, and a UGF 6.7 % to 8.1 % below
  it (``signoff sim signoff/opamp.toml ac`` with and without ``--schematic``, every corner).
- The sizing then held that layout's wiring, and the design it kept changed (a 3 µm pair, a 1 µm
  mirror and M6 of 14 fingers instead of 39), so we sized, drew and counted again until the
  wiring stood still: one more round gave the same design. ``echpole wiring`` counts 23.7 fF on
  n1 and 14.4 fF on mir, 5.8 fF from ncc to VOUT and 65.5 Ω on the foot net (signoff run on the
  tree of commit c303183). n1's wiring is 8.7 fF to VSS, 6.8 fF to VDD (M6's gate strap), 2.0 fF
  to mir, 1.7 fF to VOUT, 1.6 fF to tail, 1.3 fF to EN and 1.2 fF to VINP, and the pair's D2
  carries 7.1 fF of it inside opamp_pair. So mir meets our 15 fF bound and n1 does not. A third
  attempt drew M6's gate contacts and Metal1 pad only over the 2 µm of its strap beside the gate
  bar, which left 22.9 fF (DRC, LVS and PEX of signoff and ``echpole wiring`` on that layout, not
  kept), 0.8 fF for a poly strap that would then carry the gate's charge along 20 µm. So n1
  stands as unmet:layout:n1_wiring. Extraction costs 2.6° to 3.2° of phase margin (3.0° at tt,
  3.1° at ss_cold and 3.2° at ss_hot stand as miss:extraction rows against the 3° bound) and
  7.8 % to 10.2 % of UGF (ff_cold is past 10 %), reports/opamp_extraction.md.
- The model read the extracted UGF 10 % to 11 % high at three corners. Two effects of the layout
  were missing from it. The foot net runs from MF to the third of M7 in the upper row, and its
  wiring resistance raises the sources of M5 and M7 by a few mV: shorting the foot net's
  resistors in the extracted netlist at tt raised the supply current from 39.43 µA to 40.17 µA,
  against 40.3 µA on the schematic (ngspice on a copy of the dc deck of the signoff run on the
  tree of commit c939f32). And ncc couples to VOUT beside Cc. ``echpole wiring`` now solves the
  foot net's resistor network for the mean drop at M5's and M7's sized currents
  (``wiring::tests::the_foot_resistance_matches_a_hand_solution_in_either_order``) and counts the
  capacitance between ncc and VOUT, and the model holds both (sizing/margins.toml). It now reads
  the extracted UGF 6.9 % to 8.3 % high, and 11.2 % at ff_hot, which stays a miss:model_bench row
  (reports/opamp_model_bench.md).
- A riser's free stretch along its bar was first allowed to run past the bar's end when an
  obstacle lay beyond it, so the riser of EN landed beside its bar and LVS found EN open. The
  stretch now ends at the bar (``route::tests::a_bar_is_clipped_to_the_longest_part_clear_of_metal3``).
- With Rc cut to 0.5/gm6 (the fault rc_rhp_zero) the chain has one segment, so both pins of
  opamp_rc lie at the same x, and the channel could not give them two risers. The pins are now
  1.6 µm wide, room for two risers.
- lef21 0.2.0 writes ``MACRO name ;``, which LEF does not allow and lef21 itself refuses on
  reading. views/lef.rs takes the semicolon off, and a test reads the written LEF back with lef21.

The reviewers found these sound: the worked-example figures, the UGF of about 28 MHz at tt and
22 MHz at ss_hot, the tracking of gm6·Rc through the rppd bias, saturation of M6 and M7 at VOUT
0.6 V, the bench-to-row mapping, MIM.b for the cmim_spacing fault, cc_open for LVS, and no DC path
in power-down. No reviewer worked flicker noise, power-down leakage at 125 °C, the pair's headroom
at ss −40 °C, or the charge pump at VCTRL of 0.3 V and 0.9 V.

Attempts at the noise row
-------------------------

The kept design's input noise at 100 kHz is 38.1 to 61.1 nV/√Hz on the schematic, over the
40 nV/√Hz stretch row at every corner but ff_cold. To see which devices set it, we copied the tt
and ss_hot decks that ``signoff sim signoff/opamp.toml noise --schematic`` writes, put the kit's
.spiceinit beside them, and ran them in ngspice with a summary of every noise generator
(``noise v(out) VINP dec 1 100k 10meg 1``). The follower's gain at 100 kHz is 1.000 to 1.001, so
each generator's density at the output is also its part of the input noise. The shares are of the
noise power at 100 kHz. "Thermal" holds every white source of every device, almost all of it
channel noise and induced gate noise, and "other" the flicker noise of M5, M6, M7, the bias cell
and Rc.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - source
     - tt, 47.4 nV/√Hz in all
     - ss_hot, 61.1 nV/√Hz in all
   * - mirror flicker (M3, M4)
     - 67.0 %, 38.8 nV/√Hz
     - 69.5 %, 50.9 nV/√Hz
   * - pair flicker (M1, M2)
     - 3.9 %, 9.4 nV/√Hz
     - 3.9 %, 12.1 nV/√Hz
   * - thermal
     - 29.0 %, 25.5 nV/√Hz
     - 26.5 %, 31.5 nV/√Hz
   * - of the thermal, the mirror's and the pair's
     - 17.8 % and 11.2 %
     - 16.5 % and 10.0 %
   * - other
     - below 0.1 %, 0.7 nV/√Hz
     - below 0.1 %, 1.0 nV/√Hz

So the mirror sets the noise, and the pair's flicker noise is a small part of it. The mirror is
held at its least area (10 µm/0.5 µm, 5 µm² from the offset budget) and runs at a gm/ID of 19.8
at tt, near the pair's 23.5. Its gate noise therefore reaches the input with gm3/gm1 of about
0.84, and its flicker noise is that of a 5 µm² PMOS. Referred to the input, the mirror's flicker
noise falls with its area and with gm3/gm1 but hardly with the current, while both thermal terms
fall as gm1 rises. A larger pair would cut only the 4 % of pair flicker, so none of the attempts
enlarges it.

The sizing now estimates this flicker noise from the kit's coefficients (tables/flicker.tsv, and
the flicker column of reports/opamp_sizing.md). Its flicker part at 100 kHz, 39.8 nV/√Hz at tt
and 52.2 nV/√Hz at ss_hot, matches the mirror and pair flicker of the table above taken together
(39.9 and 52.3 nV/√Hz), so what the estimate lacks against the bench lies in its thermal part.

``make noise-attempts`` runs three searches beyond our ranges, each sized by ``echpole size`` with
its own margins file under build/attempts/NAME and run on the schematic ac, noise and dc benches
with ``signoff sim``. The bench figures below come from that run on the tree that holds this
file, and the model's from each attempt's reports/opamp_sizing.md. The kept design's row comes
from the same benches on netlist/. Each design is built, but its layout was neither checked nor
extracted, and its wake and psrr benches and its planted faults were not run.

.. list-table::
   :header-rows: 1
   :widths: 12 20 12 16 20 20

   * - attempt
     - search
     - noise at 100 kHz, worst corner (bench)
     - DC gain, worst corner (model / bench)
     - UGF, PM and supply at the worst corner, offset 3σ at tt (bench)
     - what it gives up
   * - kept design
     - mirror of 10 µm/0.5 µm, Cc 0.5 pF, 3.71 µA in each pair device
     - 61.1 nV/√Hz at ss_hot
     - 61.83 dB at ff_hot / 62.03 dB at ss_hot
     - 27.4 MHz, 70.7°, 52.6 µA, 4.51 mV
     - the noise row at four corners
   * - mirror_1um
     - the mirror at 1 µm with at least 20 µm², four times our least area. The design kept has
       a 20 µm/1 µm mirror, Cc 0.6 pF and 4.87 µA in each pair device, and 2 of 486 choices close
       every binding budget.
     - 40.7 nV/√Hz at ss_hot, 0.7 over the row there and below it at the other corners
     - 62.46 dB at ff_hot / 62.74 dB at ss_hot
     - 27.0 MHz, 68.3°, 64.8 µA, 2.79 mV
     - 9.6 µA more at tt (49.8 µA), and the model's PM margin falls to 0.10°
   * - mirror_2um
     - the mirror at 2 µm with at least 40 µm². No design closes every binding budget, and the
       sizing prints "DC gain does not close: 60.09 dB at ss_hot, limit 61.50 dB" and "486
       choices, 0 close every binding budget". The design it keeps has a 20 µm/2 µm mirror, Cc
       0.6 pF, and M6 at 0.35 µm and a gm/ID of 17.3.
     - 33.5 nV/√Hz at ss_hot
     - 60.09 dB at ss_hot / 60.36 dB at ss_hot, below the budget
     - 25.9 MHz, 70.0°, 52.7 µA, 2.24 mV
     - the DC gain budget (60 dB and our 1.5 dB)
   * - mirror_1um_cc
     - the mirror of mirror_1um with Cc of 0.8 or 1.0 pF, so that gm1 rises for the same UGF, and
       a gain margin of 1.7 dB in the model. The design kept has Cc 0.8 pF and 5.94 µA in each
       pair device, and 15 of 324 choices close every binding budget.
     - 39.5 nV/√Hz at ss_hot
     - 62.31 dB at ss_hot / 62.24 dB at ss_hot
     - 28.4 MHz, 78.0°, 68.2 µA, 2.81 mV
     - 11.9 µA more at tt (52.2 µA), the catch of stage2_width_halved, which the model
       predicts to escape at every corner, 0.7 dB of the PSRR stretch row in the model (26.94 dB
       against 27.62 dB), the input headroom at ss_hot (108 mV against 140 mV in the model), and
       a block 240.0 µm wide against 198.6 µm

The first run of mirror_1um_cc asked for our 1.5 dB with Cc of 0.7 to 1.0 pF. It kept Cc 0.8 pF
and 7.84 µA in each pair device, gave 38.5 nV/√Hz at ss_hot, and had 61.50 dB in the model but
61.45 dB on the bench, under the budget. The same design gave 61.53 dB on the tree before the foot
switches (commit f08ec05), and the kept design lost the same 0.08 dB to them (62.11 dB to
62.03 dB). The model leaves out the foot switch under M5 and M7. Asking the model for
1.7 dB with Cc of 0.7 to 1.0 pF kept Cc 0.7 pF and gave 40.7 nV/√Hz at ss_hot (``echpole size``
and the same benches with that margins file). The search has no noise budget and keeps the least
supply current, so the range of Cc has to hold gm1 up.

mirror_1um_cc reaches the row at every corner (25.0 to 39.5 nV/√Hz) and keeps every binding row
on the schematic with our margins: DC gain 62.24 dB against 61.5 dB, UGF 28.4 MHz, PM 78.0°,
supply 68.2 µA and an offset of 2.81 mV at 3σ. Its sizing closes every binding budget. So the
Miller variant can meet the noise row, and the design should move to such a sizing once its
layout passes sign-off on the extracted block. Two things stand against taking this one as it
is. Its noise at ss_hot is only 0.5 nV/√Hz inside the row, and its phase margin is large enough
that halving M6 and M7 no longer fails the phase-margin row in the model. A noise budget in the
sizing would let the search weigh both. The same ngspice breakdown at ss_hot gives 44.0 % mirror
flicker (26.2 nV/√Hz), 45.8 % thermal (26.7 nV/√Hz) and 10.2 % pair flicker (12.6 nV/√Hz) for
mirror_1um_cc, against a mirror flicker of 26.1 nV/√Hz and a thermal part of 28.7 nV/√Hz for
mirror_1um, and 20.9 % mirror flicker (15.3 nV/√Hz) and 65.1 % thermal (27.1 nV/√Hz) for
mirror_2um.

The offset budget on 300 samples
--------------------------------

The input_offset row judges mean ± 3σ of the dc bench over 40 fixed-seed mismatch samples at tt.
A σ estimated from 40 samples scatters by about ±22 % at two standard errors, so a design whose
true 3σ lies near 4.5 mV, as the one kept before did (σ of 1.47 mV in the sizing), can read past
6 mV on a new layout. Its 40 samples read −5.53 mV after extraction. The sizing therefore holds a
second offset budget beside mean + 3σ ≤ 4.5 mV: 3σ of the random part alone at tt must stay at or
below 4.0 mV (random_offset_max_mv in sizing/margins.toml). It is binding, and the search reaches
it through the least W·L of a pair device and of a mirror device, which are now search lists
(pair_area_um2 of 40 and 80 µm², mirror_area_um2 of 5 and 10 µm²). A pair device is built from
2.5 µm fingers in groups of eight and a mirror device in groups of four, so at the longer lengths
of the search both areas of a list round to the same fingers. The search drops such a repeat of
an earlier choice and tries 1944 choices instead of 3888.

With the areas held at 40 and 5 µm², the new budget leaves no design that closes the gain budget
(60.56 dB against 61.5 dB at ss_hot). With the lists, 4 of 1944 choices close every binding
budget. The pair stays at 20 µm/2 µm (40 µm²) and the mirror doubles to 20 µm/0.5 µm (10 µm² in
eight fingers). The sizing gives σ = 1.318 mV (pair VT 0.872 mV, mirror VT 0.984 mV), so 3σ is
3.95 mV and |mean| + 3σ is 4.07 mV. The wider mirror runs at a gm/ID of 22.0 instead of 19.8 and
loads the mirror node more. The design kept has Cc of 0.6 pF, 5.45 µA in each pair device and M6
of 39 fingers, so the supply current at tt rises from 40.3 µA to 47.8 µA in the model
(reports/opamp_sizing.md).

``make offset-300`` runs the dc bench on 300 samples at tt on the extracted block and on the
schematic and keeps each output in build/offset_300/. The earlier figures are those of the same
two commands on the design kept before this budget. The row's own 40 samples come from
``signoff sim signoff/opamp.toml dc``, with and without ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 14 14 14

   * - design
     - run
     - mean (mV)
     - σ (mV)
     - 3σ (mV)
     - sizing's σ (mV)
   * - before the budget
     - 300 samples, extracted
     - −0.02
     - 1.54
     - 4.62
     - 1.466
   * - before the budget
     - 300 samples, schematic
     -
     - 1.53
     - 4.59
     - 1.466
   * - kept now
     - 300 samples, extracted
     - 0.015
     - 1.197
     - 3.590
     - 1.318
   * - kept now
     - 300 samples, schematic
     - −0.149
     - 1.376
     - 4.127
     - 1.318
   * - kept now
     - 40 samples, extracted
     - −0.043
     - 1.297
     - 3.891
     - 1.318
   * - kept now
     - 40 samples, schematic
     - −0.217
     - 1.285
     - 3.856
     - 1.318

The row's figure, mean ± 3σ at its larger end, is now −3.93 mV after extraction and −4.07 mV on
the schematic, against −5.53 mV after extraction before.

We asked whether the budget needs an allowance for the sizing's σ reading low, and it holds none.
On the schematic the sizing lies 4.2 % under the 300-sample σ for both designs (1.466 against
1.53 mV, 1.318 against 1.376 mV). The schematic keeps its instances and its seeds, so both runs
draw the same normalised samples, which is why the two ratios agree to 0.1 %; they are one chance
draw, not two. A σ from 300 samples scatters by about ±8 % at two standard errors, and the
extracted block, whose fingers are separate instances and draw other samples, gave σ 5 % above
the sizing before and 9 % below it now. Taken as a bias, the 4 % still leaves a design at the
budget inside the row, since 4.0 mV × 1.04 × 1.22 is 5.08 mV, and the mean's own scatter at two
standard errors (0.44 mV) and the systematic part (below 0.2 mV) bring it to about 5.7 mV.

``make offset-300`` ran on the tree of commit aed9aea, pinned to two cores, and took 283 s for
both netlists. The 40-sample runs were made on the tree of commit e3e31f0, whose netlists and
layout are those of aed9aea.

The final layout of this budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The floorplan that keeps n1 and the mirror node local, and the sizing held to its wiring, changed
the design once more: the pair is now 20 µm by 3 µm (60 µm²) and the mirror 10 µm by 1 µm
(10 µm²), and the sizing gives σ = 1.03 mV at tt (reports/opamp_sizing.md). We ran ``make
offset-300`` again on the tree of commit c303183, pinned to cores 0 and 1.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16

   * - run
     - mean (mV)
     - σ (mV)
     - 3σ (mV)
   * - 300 samples, extracted
     - 0.134
     - 0.995
     - 2.985
   * - 300 samples, schematic
     - 0.133
     - 1.080
     - 3.240
   * - 40 samples, extracted (signoff run)
     - 0.55
     - 1.10
     - 3.30

Both 300-sample runs hold 3σ under 4.0 mV, and the row's own 40 samples give mean ± 3σ of
−2.75 mV to 3.85 mV after extraction (reports/opamp_extraction.md), 2.15 mV inside the row.
