# Echpole

Echpole sizes the two-stage Miller op-amp that buffers the charge pump of a PLL on IHP SG13G2, and writes every view of it from one typed description in Rust. The devices are the kit's 1.2 V sg13_lv_nmos and sg13_lv_pmos. Echpole draws its own layouts (no kit PCell or macro is copied), writes the SPICE subcircuit that LVS compares them with, and the block is judged after extraction over corners and mismatch.

The op-amp's datasheet, [doc/opamp_datasheet.md](doc/opamp_datasheet.md), gives every row of the specification at every corner after extraction, with its plots, from the last sign-off run.

In the typed description a channel length and a channel width are different types, device kinds carry their kit model names, and the pins of each cell are an enum. Layout coordinates are integers in 1 nm database units, and every rule the generators draw to is a constant named after its rule in the kit's layout rules (for example Gat.a, Cnt.b, M1.b).

## Building

```sh
make          # sizing, then Echpole's views into build/
make test     # the cargo tests, the compile-fail tests among them
make tables   # the gm/ID tables and the flicker table swept again from the kit
make flicker  # the flicker table alone
```

`make` needs cargo, ngspice and the kit under `$PDK_ROOT` (default /opt/pdk). It first runs `echpole size`, which reads the locked limits (signoff/opamp.limits.toml), our design margins (sizing/margins.toml), the committed gm/ID tables (tables/) and the kit's mismatch, rppd and cap_cmim cards, and writes build/sizing/opamp.toml and build/reports/opamp_sizing.md. `echpole build` then draws the cells from that description into build/gds/CELL.gds and writes build/netlist/CELL.spice. The report and the SPICE views are also committed, under reports/ and netlist/, as generated files, and sign-off holds each committed copy to the one just built.

`make` also needs OpenVAF (`openvaf`). `echpole build` writes the Verilog-A model of the op-amp, va/opamp.va, and its card at every corner, va/opamp_cards.spice, both committed as generated files, and `make` compiles the model into build/va/opamp.osdi; a missing openvaf or a compile error stops the build with a message that names it (doc/verilog_a.rst).

`make test` also reruns one sweep deck against the committed table, runs the sized two-stage core in ngspice at tt to compare its gain, UGF, phase margin, PSRR and current with the sizing's model, and runs the benches on the whole op-amp's schematic at every corner beside the model, holding tt to it. It then runs the op-amp's xschem testbench at tt beside the ac and dc benches, for which it needs xschem (see Symbol and testbench).

## Sizing

Sizing reads every figure of the specification from the limits file that `echpole size --limits` is given, and sizing/margins.toml holds only margins over those limits, shares of them and the search's ranges. The UGF aims are the one that the PSRR row asks for, 1 MHz times 10^((30 dB + 1 dB)/20), and 1.5 and 1.3 times the UGF limit; Cc is a share of CL; the second stage's current is the least that reaches the phase-margin row with our margin; the supply current at tt is held to 0.47 of the row's limit, the offset's mean + 3σ to 1.5 mV inside its row, and 3σ of its random part alone to 4.0 mV, which the search reaches through the least W·L of the pair and the mirror (doc/design_review.rst). The model holds what the layout adds, as `echpole wiring` counts it in the extracted netlist of the signoff run on the tree of commit c303183: 23.7 fF of wiring on n1 and 14.4 fF on the mirror node, 5.8 fF from Cc's ncc end to VOUT beside Cc, and 65.5 Ω on the foot net between MF and the sources of M5 and M7 (sizing/margins.toml, doc/design_review.rst). Sizing with these figures keeps the design that was drawn, so the layout and its sizing agree. The 5° of margin on the phase-margin row covers the cap_cmim corner at bcs (doc/crossings.rst) and the model's error. A specification that no design of the family can reach within the supply-current row is refused before the search, naming the budget, and nothing is written. The family of specifications that the sizing serves (CL from 0.5 pF to 2 pF with the UGF limit times CL at most 20 MHz·pF) has cases of its own in tests/cases/specs/, which `tests/sizing_family.rs` sizes. `echpole size` took 12.5 s to 24.3 s on each of them and 20.3 s on the locked specification, on two cores (tree of commit aed9aea), and those that do not close stand in signoff/pending as miss:family rows.

Sizing evaluates every design at every corner of the specification. It solves the constant-gm bias core from the tables at each corner, takes each mirrored current at the core's gate voltage, and reads every device's gm, gds and capacitances at its own current density and bias. A nodal small-signal model of the two stages, with Rc's own capacitance and the drain-gate transcapacitances, gives the gain, UGF, phase margin and PSRR; the kit's mismatch cards give the offset. For each Rc of 3/gm6, 4/gm6 and 5/gm6 the search keeps the design that closes every binding budget (the locked rows with our margins), meets the stretch budgets where it can, and then draws the least supply current; a stretch row that stays missed buys no current. Rc is then chosen by the design's own PM and UGF margins. The report says which budgets close and by how much, and gives the UGF and phase margin with each planted sizing fault (rc_rhp_zero, stage2_width_halved) at every corner.

The noise estimate adds the flicker noise of the pair and the mirror to their thermal noise. tables/flicker.tsv holds the kit's gate-referred flicker coefficient K = S_vg·f·W·L of both device kinds at every corner, from an ngspice noise analysis of the same 10 µm device of four fingers at every swept length, over steps of VGS at VDS 0.45 V (`make flicker`). The sizing reads K at each device's length and gm/ID at each corner, and the report and build/sizing/opamp_corners.csv give per corner the thermal density, the flicker part S(f)·f and the total at 100 kHz, which a model of the op-amp can take as its noise parameters. At 100 kHz the estimate lies 4.8 % to 5.6 % below the noise bench of the extracted block (reports/opamp_sizing.md beside reports/opamp_extraction.md), and the gap is the thermal part: its flicker part matches the flicker noise that ngspice gives the pair and the mirror at tt and ss_hot (doc/design_review.rst).

After a sign-off run, `echpole compare` sets the sizing's predictions beside the benches of the extracted block at every corner and writes reports/opamp_model_bench.md. .ci/run makes it again and fails when it differs from the committed copy, or when a corner that misses by more than 10 % in UGF, 5° in PM or 2 dB in gain is not listed as `miss:model_bench:CORNER:FIGURE` in signoff/pending.

`make test` sets the sizing's predictions without the layout's wiring beside the same benches on the schematic at every corner (tests/model_against_benches.rs) and writes reports/opamp_model_schematic.md; the test fails when the report differs from the committed copy, when tt misses its bounds, or when another corner that misses is not listed as `miss:model_schematic:CORNER:FIGURE`. None misses now.

`make psrr-attempts` and `make noise-attempts` run three searches each beyond our ranges for the PSRR and the noise stretch rows and their schematic benches (doc/design_review.rst). `make compensation-sweep` runs the ac bench over Rc·gm6 from 0.5 to 6 and Cc from 0.5 to 1.5 times its sized value beside the model (doc/compensation_sweep.md, with its plot), and signoff/crossings.toml holds the ac bench at the crossings of the supply, rppd and cap_cmim ranges with the MOS corners (doc/crossings.rst); its last run, on the tree of commit e3e31f0, holds every row, with 0.74° of phase margin to spare at ff_hot with cap_cmim at cap_bcs. `make offset-300` runs the dc bench on 300 mismatch samples at tt, extracted and on the schematic (doc/design_review.rst), and `make vcm-range` runs the binding rows of the ac, dc and wake benches at vcm of 0.3, 0.6 and 0.9 V, the charge pump's VCTRL range, from signoff/vcm_range.toml and sets them into a table with `echpole vcm-range` (doc/vcm_range.rst, doc/vcm_range.md); the points that miss stand in signoff/pending. `make cp-range` does the same for the replica buffer cp_opamp, with the buffer rows of the cploop and cpdc benches and the tracking of DUM at vctrl of 0.3, 0.6 and 0.9 V from signoff/cp_range.toml, set into a table by `echpole cp-range` (doc/cp_range.rst). These are studies, run outside CI.

## A new specification

A PLL designer with another load or bandwidth writes a limits file like signoff/opamp.limits.toml (the rows keep their names and benches) and runs

```sh
make design LIMITS=path/to/NAME.limits.toml
```

It sizes the op-amp for that file, builds every view into build/NAME/ (netlists, GDS, LEF, the Verilog-A model and its cards), fills signoff/design.toml.in in as build/NAME/signoff.toml and runs `signoff run` on it (its run folder is build/signoff/NAME), runs the model bench at every corner, and writes build/NAME/reports/opamp_model_bench.md and the datasheet build/NAME/NAME_datasheet.md with its plots. The last line is the sign-off's verdict as `signoff run` gives it, and make exits with its status. signoff/pending belongs to the locked design, so a new specification adds nothing to it; its misses stand in its datasheet. Every generated file names the limits file and the CL and UGF limit it was sized for.

Before the search, `echpole size` refuses, with a message that names the figure and writes nothing: a load cload that is not positive, loads that differ between corners, a load outside 0.5 pF to 2 pF, CL times the UGF limit above the family's 20 MHz·pF, and an output folder that cannot be written (echpole/tests/new_specification.rs).

The worked case is CL 1.5 pF with a 13 MHz UGF limit (tests/cases/specs/cl_1p5pf_13mhz.toml, 19.5 MHz·pF). `make design LIMITS=tests/cases/specs/cl_1p5pf_13mhz.toml WORKERS=4` on the tree of commit 473c03d, pinned to four cores, ended SIGNOFF PASS in 159 s in all: the sign-off's DRC took 5 s, LVS 1 s, PEX 2 s and the benches 49 s, and the rest went to the sizing, the views, the model bench at five corners and the reports. After extraction it gives 63.74 dB of gain at ff_hot, 16.84 MHz of UGF at ss_hot, 71.75° of phase margin at ff_cold, 36.4 µA at ff_hot and an offset of −3.53 mV to 3.42 mV over 40 samples, in 9581 µm²; the PSRR (22.7 dB) and noise (54.8 nV/√Hz) stretch rows miss, as for the locked design.

## Benches

The sign-off benches are plain ngspice decks in benches/, each run by `signoff` at every corner with the cell under test instantiated by name. The op-amp runs as a unity-gain follower at vcm into cload.

| bench | set-up | prints |
| --- | --- | --- |
| ac | follower loop broken at VINN by Middlebrook's double injection | dc_gain_db, ugf_mhz, pm_deg |
| dc | operating point with EN high, then with EN low | idd_ua, vos_mv (VOUT − VINP), ipd_na |
| wake | EN rises at 100 ns with VOUT at 0 V; final value from the EN-high operating point | t_settle_ns, only when VOUT ends within 1 % |
| psrr | follower with an AC signal on VDD | psrr_1mhz_db |
| noise | follower, input-referred noise | vn_100khz_nv, vn_10mhz_nv |
| model | the Verilog-A model with the corner's card and the extracted op-amp, each its own follower broken by its own double injection in the same AC runs; then the model's dc and wake set-ups (a command bench, benches/model.sh runs benches/model.sp) | gain_err_db, ugf_ratio, pm_err_deg, and each side's figures |

`signoff sim signoff/opamp.toml BENCH --schematic` runs one bench while designing. Sign-off runs the model bench at tt for the model's rows; `make model-corners` runs it at every corner after a sign-off run, and `echpole compare` adds the model beside the sizing and the extracted op-amp at every corner to reports/opamp_model_bench.md.

## Symbol and testbench

![The op-amp's xschem symbol](xschem/opamp.svg)

`echpole build` also writes the op-amp's xschem symbol, xschem/opamp.sym, and a testbench schematic, xschem/opamp_tb.sch, both committed as generated files and held by sign-off to the ones just built. The symbol is a subcircuit symbol in the manner of the kit's own. Its pins are those of the SPICE subcircuit in the same order (VINP, VINN, VOUT, EN, VDD, VSS), with the inputs and EN on the left, VOUT on the right and the supplies at the top and bottom, and its format names the subcircuit `opamp`. The testbench places it as a follower at vcm into cload with EN at VDD, as the ac bench does, and breaks the loop at VINN by the same double injection. It includes the kit's corner libraries in a code block, as the kit's testbenches do, and the netlists of the op-amp and its cells from netlist/. xschem/xschemrc is the kit's xschem set-up with the folder of the symbol added, so that `xschem --rcfile xschem/xschemrc xschem/opamp_tb.sch` opens the testbench with PDK_ROOT and PDK set.

`make test` netlists the testbench with xschem in batch mode, runs the netlist in ngspice at tt and holds its DC loop gain and its offset within 0.1 dB and 0.1 mV of the nominal figures that `signoff sim signoff/opamp.toml ac dc --corner tt --samples 0 --schematic` leaves in the run logs of the ac and dc benches (`make xschem-test`, `echpole testbench`). The planted fault symbol_inputs_swapped puts VINP and VINN in each other's place on the symbol, so the follower latches with VOUT near 0 V and the step fails. `make xschem-svg` draws the picture above from the symbol.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC deck, LVS (Magic and netgen), extraction and the specification's benches:

```sh
signoff run signoff/opamp.toml
signoff run signoff/chargepump.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. `.ci/run` installs what it uses, runs `make test`, builds every view, signs the op-amp and then cp_opamp off, sets the sizing, the model and the schematic beside the extracted block and writes the datasheet. On a clean clone with an empty HOME, pinned to two cores, it took 398 s before the Verilog-A model (commit 1d4091a, SIGNOFF OPEN while the model's rows stood pending), 568 s with the model bench, its planted fault and the model at every corner (commit cf1834c, SIGNOFF PASS), 840 s after the random-offset budget and the floorplan that keeps n1 and the mirror node local, whose larger search and family tests take longer (commit c303183, SIGNOFF PASS), 1308 s with the replica buffer cp_opamp sized, drawn and signed off in signoff/chargepump.toml after the op-amp (commit a9715d2, SIGNOFF PASS for both), and 1833 s in the CI that landed commit d76d23e, with cp_core and the cp bench, against a budget of 45 minutes. The specification is the locked signoff/opamp.limits.toml and signoff/chargepump.limits.toml.

After a sign-off run, `echpole datasheet signoff/opamp.toml` writes doc/opamp_datasheet.md from the run's report.json, spec/table.md and spec/values.csv and the data files that the benches write into their run folders (doc/benches.rst), with its plots as SVG in doc/datasheet/. It holds the pins, the corners, every row at every corner with its limit and least margin, the offset's mean, σ and worst sample over the mismatch samples, the area, and the loop gain and phase, the wake transient, the offset's histogram, the PSRR and the noise. A figure that the run did not leave is printed as pending where signoff/pending lists its key, and otherwise the command fails and writes nothing. .ci/run writes it again after sign-off and fails when a figure or a plot differs from the committed copy, the lines that name the run's commit and date aside.

Beside the kit's deck, our own scripts measure LU.b, the wide-metal spacing rules and the pair's guard ring on every layout and print the distance or space that each shape keeps. `make check` runs them (doc/rules.rst).

## Cells

| cell | contents | pins |
| --- | --- | --- |
| opamp_pair | M1, M2 as a common-centroid array (ABBA over BAAB), a dummy finger at each row end, closed ptap ring | D1, D2, G1, G2, S, VSS |
| opamp_mirror | M3, M4 interdigitated in one n-well, a dummy finger at each end, the power-down switch MP2 of the mirror gate beside them, closed ntap ring, and a ptap ring around the well as the substrate tie | D3, D4, EN, VDD, VSS |
| opamp_rc | Rc as a chain of equal rppd segments joined head to head on Metal1, inside a closed ptap ring that is also the body of every segment | A, B, VSS |
| opamp_cc | Cc as two equal cap_cmim units on one Metal5 bottom plate, their top plates joined on TopMetal1, both terminals brought down to Metal3 | TOP, BOTTOM |
| opamp_bias | the constant-gm core (Mb1 to Mb4 and its rppd Rb) on its two foot switches, the start-up branch, the EN inverter and the power-down switches of pbias and nbias | EN, NBIAS, VDD, VSS |
| opamp | the whole op-amp: the cells above, the tail M5, the second stage M6 and M7 and n1's power-down switch MP3, laid out in two rows around one routing channel, with its LEF abstract in lef/opamp.lef | VINP, VINN, VOUT, EN, VDD, VSS |
| cp_core | the charge pump's core: the cascoded DN sink and UP source mirrored 1:1 from IREF, their low-voltage cascode bias, the switch pairs and the inverters that drive them, in an NMOS row and a PMOS row around one routing channel | IREF, UP, DN, VCTRL, DUM, VDD, VSS |

EN is active high. While it is low, the power-down switches pull pbias, the mirror gate and n1 to VDD and nbias to VSS (each switch sits beside the node it pulls: MP2 in the mirror cell, MP3 beside M6, the others in the bias cell), and foot switches on EN open the branches at their feet: one under Mb1, one under Rb (equal devices, whose drops cancel around the core's loop) and one under M5 and M7 (as wide per current as the core's, so that the mirrors keep their ratios). No branch conducts and VOUT is high impedance. An lv NMOS with its gate at its source still leaks about 20 nA per µm at ff_hot; an open foot lets the device above it rise off VSS, so that its gate lies below its source. The start-up branch injects current from pbias into nbias while the core sits at zero current and turns off once nbias rises.

Rc and Rb are drawn as chains of straight rppd segments of 1 µm width and at most 10 µm length, side by side under one SalBlock and joined on Metal1, so that neither needs a bent resistor. Every segment carries its own two end resistances (35 Ω·µm per end in the kit's rppd subcircuit), so a chain is sized from the resistance per segment: Rc of 11.2 kΩ is five segments of 8.445 µm. The Cont rows sit exactly 0.2 µm from the SalBlock (Rppd.c), so the drawn body length is the netlist's l. Cc is split into two equal square cap_cmim units 0.6 µm apart (MIM.b), each sized with its own perimeter term. `echpole passives` runs the sign-off's extracted opamp_rc and opamp_cc in ngspice and holds them within 5 % of the hand figures from the kit's sheet resistance and area and perimeter capacitance; the result is reports/opamp_passives.md.

The charge pump's replica buffer, cp_opamp, holds the pump's dummy node DUM at VCTRL as a unity-gain follower, and is drawn by the same generators from a sizing of its own. `make` sizes it with `echpole size --limits signoff/chargepump.limits.toml --margins sizing/cp_opamp.toml`: the buffer rows of the charge pump's specification stand in for the op-amp's rows at their VCTRL of 0.6 V, and the load is DUM's, measured in ngspice before the search: benches/cpload.sp runs on the schematics of cp_core and cp_dum_cap at every corner and reads DUM's admittance at 20 MHz in each state of the pump, because the cascodes' drains hang on DUM through the switches that are on. With the 55 fF that extraction adds, the sizing takes 621 fF with UP and DN low and 465 fF with DN alone high, both at ff_hot, the heaviest corner. Three budgets are the buffer's own. M7 must carry at least 1.5 times the 20 µA pump current at every corner, because the class-A output sinks the whole UP current while DN alone is on. In that state M6 carries M7's current less the UP current that cp_core gives at the corner (26.4 µA at ff_hot), so the phase-margin budget is judged with the output balanced and with it sinking, and the second-stage ratio must reach it in both. Across VCTRL from 0.3 V to 0.9 V the follower must hold DUM within 1 % of VCTRL with the pump balanced, sinking or sourcing. At 0.3 V the tail leaves the gm/ID tables, so that budget comes from ngspice runs of the sized follower at each corner and both ends (doc/design_review.rst, R16). The model holds cp_opamp's own layout wiring (sizing/cp_opamp.toml). Cc is 0.621 pF, as large as CL; its report is reports/cp_opamp_sizing.md.

Each of cp_opamp's cells takes the op-amp's cell name with cp_ in front (cp_opamp_pair to cp_opamp_bias, and cp_opamp itself), so that its netlists and GDS never collide with the op-amp's. It has one more cell, cp_dum_cap, the cap_cmim on DUM, drawn as Cc is, with TOP on DUM and BOTTOM on VSS. A sized description names the replica by two top-level keys, `cell = "cp_opamp"` and `dum_cap_f` (the DUM cap in farads), and `echpole build --sized FILE` then writes the replica's netlists, GDS and LEF abstract. The Verilog-A model, the xschem views and the datasheet stay the op-amp's alone. tests/cases/replica/cp_opamp.toml, a hand-made copy of the op-amp's sizing with those two keys, lets the views' tests run without a sizing.

`signoff run signoff/chargepump.toml` signs cp_opamp and cp_core off: DRC, LVS and extraction of their eight cells (cp_core with capacitance only, since Magic's resistance extraction of its fingers ran past 11 minutes) and the rows on the extracted netlists, with the benches cploop (the loop gain broken at VINN by double injection in each of the four states of UP and DN, whose least gain, UGF and phase margin it prints, then the pump's UP and DN pulses), cpdc (the supply current, the offset over 40 mismatch samples and DUM held at DC) and cpwake (EN rising with DUM at 0 V). The pump's currents come from its core, cp_core, sized in sizing/cp_core.toml, with a 20 µA source on IREF and a supply of its own, so that the supply current stays the buffer's. The cp bench takes the mismatch of the UP and DN currents with VCTRL held, then the step of VCTRL on a 10 pF loop capacitor at the first UP and DN pulses 1 µs after EN rises. `tests/cp_mismatch.sh` holds that mismatch within 2 % at tt and VCTRL = 0.9 V, the check that the planted fault up_cascode_missing (a core without the UP cascode) fails, and `echpole cp-mismatch` sets the mismatch's move from 0.6 V to 0.9 V at tt beside the hand calculation from the sources' output conductances (reports/cp_mismatch.md, doc/chargepump.rst); CI fails when they differ by more than a factor of 2. `make cp-headroom` records the switches' drops and the sources' and cascodes' saturation and gm/ID at every corner and VCTRL point on the schematic (doc/cp_headroom.md). Our own rows sit beside the locked ones: DUM within 1 % of VCTRL at DC, which holds, and the same distance through the pulses as a stretch row, which misses (unmet:chargepump:dum_tracking_pulse in signoff/pending).

## The charge pump's core

cp_core holds the pump's sources and switches. MN1 is the NMOS reference that IREF flows into, MN2 the DN sink and MN4 the copy that feeds the PMOS reference MP1, whose mirror MP2 is the UP source; each of them has its cascode. MNB and MPB are the diodes of the low-voltage cascode bias, fed by MP5 and MN5. UP high steers the UP current through MUP into VCTRL, and DN high steers the DN current through MDN out of VCTRL; otherwise MUPB and MDNB steer them to DUM. Four inverters drive the four switch gates from UP and DN. MP2's drain is the net p2: SPICE folds case, so a net pu beside PU, the source's output, would be the same net and short MP2C.

The sizes come from a description of one `[device.NAME]` table per device, as in the op-amp's sized description (model, finger width, length, fingers and the design current at tt), and the generator draws whatever sizes it is given. A missing or unknown device, a device of the wrong kind and a value that cannot be drawn are refused with the device's name. tests/cases/cp_core/cp_core.toml is a hand-made description with plausible sizes for the tests. The sized description is sizing/cp_core.toml, drawn with

```sh
echpole build --out build --core sizing/cp_core.toml
```

which writes build/netlist/cp_core.spice, whose second line names the description, and build/gds/cp_core.gds (`--only cp_core` may stand beside `--core`); `make` runs it. The sources and cascodes are drawn in fingers of 10 µm, so that the extracted cell holds a few hundred devices and its benches stay within CI's time. The circuit, its sizes and its headroom are described in doc/chargepump.rst.

The NMOS devices lie in one row inside a ptap ring and the PMOS devices in one row in an n-well inside an ntap ring, with the routing channel between them, as in the bias cell, and the two rows end at the same x on the right. MN4, MN1 and MN2 sit side by side with their cascodes beside them in the same order, and so do MP1 and MP2 with theirs. The switch pairs sit at the right end of their rows with the inverters beside them, so that VCTRL, DUM, UP and DN leave the channel at the right edge on Metal2 after a short run, and IREF leaves at the left. Because the small devices of both rows face each other across the channel, each of their bars holds room for twice its own risers. With the hand-made sizes the cell measures 244 µm by 27 µm.

## Layout of the op-amp

The whole op-amp is drawn flat into build/gds/opamp.gds from the cells above and three groups of loose devices, each in its own ring: M5 and two thirds of M7 in a ptap ring, M6 with MP3 in an n-well inside an ntap ring, and the last third of M7 in a ptap ring. M7 is drawn as three parallel devices of six fingers, so that the rows stay near the same length; LVS merges them. The lower row holds the pair, Cc and the NMOS group; the upper row holds the mirror centred above the pair, Rc, the M6 group, the bias cell and the rest of M7. Cc sits beside the pair and never over it, and Rc sits beside M6, the second stage. Rc's ptap ring is tied to the VSS track in the channel, as the other substrate ties of the upper row are.

The floorplan keeps n1 and the mirror node short. The mirror's drains, Rc's end on n1 and M6's gate lie side by side in the upper row, M6's gate bar sits at its left end, and the power-down switches of both nodes sit in their own tiles, so neither node runs to the bias cell. In the pair each drain's bus spans only that drain's own diffusions, and a Metal3 riser over the middle of the array joins the two rows. So n1 and mir each cross the channel once, straight from the pair to a track next to the upper row, and the pair's riser of each is aimed below the mirror's.

Every signal leaves its tile on a Metal2 bar and runs up or down a vertical Metal3 riser to its own horizontal Metal2 track in the channel between the rows. No two risers share an x, and each riser keeps Mn.e from the Metal3 of its own tile. The high-impedance nodes n1 and mir take the two tracks next to the upper row, each between empty tracks, with EN, a static line, beyond them, because every femtofarad on them lowers the Rc·C1 pole and the mirror pole. VSS runs as a Metal1 rail along the bottom and VDD along the top; each ring feeds its rail by Metal1 stubs, or, for the mirror's n-well ring inside its substrate tie, by a Metal2 strap. The pins VINP, VINN and EN leave the channel at the left edge and VOUT at the right, on Metal2; VDD and VSS are the rails.

The largest branch currents are the second stage's (27.2 µA at tt) and the tail's (10.9 µA at tt, and 15.4 µA at ff_hot in the corners table), both from reports/opamp_sizing.md. They run on Metal1 straps of 0.26 µm per finger, Metal2 bars and tracks of 0.29 µm, Metal3 risers of 0.29 µm and 1 µm rails and stubs. We held these widths to an assumed DC limit of 0.5 mA per µm of width at 125 °C, which is 145 µA on the narrowest wire that carries the whole second-stage current (the VOUT track, 0.29 µm). That is 5.3 times the second stage's current at tt, and 2.1 times the highest supply current of the sizing (70.1 µA at ss_hot with the rppd at res_bcs), of which the second stage's current is a part. The kit's own figure is in its process specification (libs.doc/doc/SG13G2_os_process_spec.pdf), which has no text layer that the tools on this machine can read, so that limit is an assumption to be confirmed there.

`echpole postlayout` sets every row after extraction beside the schematic at every corner (reports/opamp_extraction.md). Extraction costs 2.6° to 3.2° of phase margin and 7.8 % to 10.2 % of UGF; tt, ss_cold and ss_hot are past our 3° bound by up to 0.2°, and ff_cold past the 10 % bound by 0.2 %, so they stand as miss:extraction rows in signoff/pending, while every row itself holds (67.1° of phase margin at ff_hot). n1 carries 23.7 fF of wiring against our 15 fF bound, and mir 14.4 fF; n1 stands as unmet:layout:n1_wiring. The sizing's model holds the layout's wiring and reads the extracted UGF 6.9 % to 8.3 % high, and 11.2 % high at ff_hot, which stands as miss:model_bench:ff_hot:ugf (reports/opamp_model_bench.md).

## Crates

GDS is written with gds21 0.2.0, the GDSII crate of the layout21 project and the newest release on crates.io, and LEF with lef21 0.2.0 of the same project. lef21 0.2.0 ends the MACRO line with a semicolon, which LEF does not allow; views/lef.rs takes it off, until a release carries the upstream fix. It reads and writes whole libraries as plain Rust structs, which is all we need for flat cells of rectangles and labels. The version is pinned exactly in echpole/Cargo.toml, and Echpole writes fixed dates into every GDS, so a rebuilt GDS equals the previous one byte for byte. The command line uses clap, TOML files are read with serde and toml, and trybuild runs the compile-fail tests. The plots of the datasheet and of the compensation sweep are drawn as SVG with plotters, its default features off, so that no font or bitmap crate is built.

## Layout of the repository

| path | contents |
| --- | --- |
| echpole/src | the typed description (units, devices, cells), and a folder per stage: kit (cards, layers and rules, gm/ID tables and their sweeps), sizing (the model and the search), layout (geometry, MOS rows, rings, passives, routing and the cells) and views (SPICE, GDS, LEF, Verilog-A and xschem writers) |
| netlist | generated SPICE subcircuits (the LVS schematics) |
| tables | generated gm/ID tables, one per device kind and corner |
| sizing | our design margins and search ranges |
| reports | the generated sizing report, the model against the benches, the op-amp after extraction, and Rc and Cc after extraction |
| lef | the generated LEF abstract of the op-amp |
| va | the generated Verilog-A model and its card at every corner |
| xschem | the generated xschem symbol, testbench and picture of the symbol, and the xschem set-up that finds them |
| benches | the sign-off benches |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests/cases | test inputs that we write |
| tests/faults | the planted faults, patches that sign-off applies to a copy |
| doc | the design review table, the rules of the benches, and the datasheet with its plots in doc/datasheet |
