# Echpole: sizing and views into build/, tables, and the tests of the code and scripts.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CARGO ?= cargo
ECHPOLE := target/release/echpole
WORKERS ?= 2
PYTHON_EXE ?= /opt/eda/bin/python3
OPENVAF ?= openvaf

.PHONY: all views model model-corners design model-fault sizing tables flicker test check echpole cell cells psrr-attempts noise-attempts compensation-sweep offset-300 vcm-range cp-range xschem-test xschem-svg clean

all: views

echpole:
	$(CARGO) build --release --locked

# the charge pump's replica buffer cp_opamp, sized from the charge pump's locked limits
CP_LIMITS := signoff/chargepump.limits.toml
CP_MARGINS := sizing/cp_opamp.toml

# sizing from the locked limits, our margins and the committed gm/ID tables: the op-amp, then
# cp_opamp, whose sizing also runs its follower over VCTRL in ngspice (build/sizing/cp_opamp_range)
sizing: echpole
	$(ECHPOLE) size --out build --workers $(WORKERS)
	$(ECHPOLE) size --limits $(CP_LIMITS) --margins $(CP_MARGINS) --out build --workers $(WORKERS)

views: sizing
	$(ECHPOLE) build --out build --sized build/sizing/opamp.toml
	$(ECHPOLE) build --limits $(CP_LIMITS) --out build --sized build/sizing/cp_opamp.toml
	$(ECHPOLE) build --out build --core sizing/cp_core.toml
	$(MAKE) model

# the Verilog-A model that `echpole build` wrote, compiled for ngspice
model:
	@command -v $(OPENVAF) >/dev/null 2>&1 || \
	  { echo "make: $(OPENVAF) (OpenVAF) is not on this machine; it compiles build/va/opamp.va" >&2; exit 1; }
	@$(OPENVAF) build/va/opamp.va -o build/va/opamp.osdi || \
	  { echo "make: $(OPENVAF) could not compile build/va/opamp.va" >&2; exit 1; }

# The model bench at every corner of the specification on the last sign-off's extracted block,
# each corner's log kept as $(MODEL_RUNS)/CORNER.log for `echpole compare`
CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
CONFIG ?= signoff/opamp.toml
MODEL_RUNS ?= build/signoff/model
MODEL_SIM ?= build/signoff/opamp.sim.model
model-corners:
	mkdir -p $(MODEL_RUNS)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner > $(MODEL_RUNS)/$$corner.txt 2>&1 || \
	    { cat $(MODEL_RUNS)/$$corner.txt; echo "make: the model bench failed at $$corner" >&2; exit 1; }; \
	  cp $(MODEL_SIM)/spec/model/$$corner/command.log $(MODEL_RUNS)/$$corner.log || exit 1; \
	done

# A new specification end to end: make design LIMITS=path/to/NAME.limits.toml sizes it, builds
# every view, signs it off with signoff/design.toml.in filled in as build/NAME/signoff.toml (its
# run in build/signoff/NAME), and writes the sizing and the model beside the extracted benches and
# the datasheet, all under build/NAME. The last line
# is the sign-off's verdict, and make fails with its exit status after the reports are written.
DESIGN_NAME = $(patsubst %.toml,%,$(patsubst %.limits.toml,%,$(notdir $(LIMITS))))
DESIGN_DIR = build/$(DESIGN_NAME)
design: echpole
	@case "$(LIMITS)" in *.toml) ;; *) echo "make: give LIMITS=path/to/NAME.limits.toml" >&2; exit 1;; esac
	$(ECHPOLE) size --limits $(LIMITS) --out $(DESIGN_DIR) --workers $(WORKERS)
	$(ECHPOLE) build --limits $(LIMITS) --out $(DESIGN_DIR) --sized $(DESIGN_DIR)/sizing/opamp.toml
	@$(OPENVAF) $(DESIGN_DIR)/va/opamp.va -o $(DESIGN_DIR)/va/opamp.osdi || \
	  { echo "make: $(OPENVAF) could not compile $(DESIGN_DIR)/va/opamp.va" >&2; exit 1; }
	sed -e 's|@NAME@|$(DESIGN_NAME)|g' -e 's|@LIMITS@|$(LIMITS)|g' signoff/design.toml.in \
	  > $(DESIGN_DIR)/signoff.toml
	signoff run $(DESIGN_DIR)/signoff.toml > $(DESIGN_DIR)/signoff.txt 2>&1; \
	  echo $$? > $(DESIGN_DIR)/signoff.status; tail -n 1 $(DESIGN_DIR)/signoff.txt
	$(MAKE) model-corners CONFIG=$(DESIGN_DIR)/signoff.toml MODEL_RUNS=$(DESIGN_DIR)/model \
	  MODEL_SIM=build/signoff/$(DESIGN_NAME).sim.model
	$(ECHPOLE) compare --predictions $(DESIGN_DIR)/sizing/opamp_corners.csv \
	  --signoff build/signoff/$(DESIGN_NAME) --model-runs $(DESIGN_DIR)/model --unlisted \
	  --out $(DESIGN_DIR)/reports/opamp_model_bench.md
	$(ECHPOLE) datasheet $(DESIGN_DIR)/signoff.toml --out $(DESIGN_DIR)
	@tail -n 1 $(DESIGN_DIR)/signoff.txt; exit $$(cat $(DESIGN_DIR)/signoff.status)

# The planted fault of the model, written again from the committed cards after a sizing change:
# the tt card with gm1 doubled, as a patch
model-fault:
	rm -rf build/model_fault && mkdir -p build/model_fault/a/va build/model_fault/b/va
	cp va/opamp_cards.spice build/model_fault/a/va/
	awk '/^\.model /{card=$$2} card=="opamp_va_tt" && /^\+ gm1=/{split($$2,v,"="); printf "+ gm1=%.6e\n", 2*v[2]; next} {print}' \
	  va/opamp_cards.spice > build/model_fault/b/va/opamp_cards.spice
	{ printf '%s\n' \
	    'Deliberate test bug for the fault model_gm1_doubled: the tt card of the Verilog-A model carries' \
	    "twice the sized gm1, so the model's UGF is about twice the op-amp's. Applied by sign-off to a" \
	    'copy of the project with patch -p1; the product never carries it. Written by make model-fault.' ''; \
	  cd build/model_fault && diff -u --label a/va/opamp_cards.spice --label b/va/opamp_cards.spice \
	    a/va/opamp_cards.spice b/va/opamp_cards.spice; test $$? = 1; } > tests/faults/model_gm1_doubled.patch

# one cell's netlist and layout, the netlist also into the schematic that sign-off reads, for a
# fault whose patch touches only that cell: make cell CELL=opamp_rc
cell: echpole
	$(ECHPOLE) build --out build --sized build/sizing/opamp.toml --only $(CELL)
	cp build/netlist/$(CELL).spice netlist/$(CELL).spice

# several cells in order, for a fault whose patch touches a cell that the op-amp's layout holds:
# make cells CELLS="opamp_rc opamp"
cells: echpole
	for cell in $(CELLS); do \
	  $(ECHPOLE) build --out build --sized build/sizing/opamp.toml --only $$cell && \
	  cp build/netlist/$$cell.spice netlist/$$cell.spice || exit 1; \
	done

# sizes, builds and runs the schematic benches $(2) for each attempt in $(1), from the margins
# file in build/attempts/NAME; size.txt keeps what the sizing printed, a budget that does not
# close included, and a bench that misses a row exits non-zero, which is recorded beside its
# figures and does not stop the others
define run-attempts
for attempt in $(1); do \
  folder=build/attempts/$$attempt; \
  $(ECHPOLE) size --margins $$folder/margins.toml --out $$folder --workers $(WORKERS) \
    > $$folder/size.txt 2>&1; status=$$?; cat $$folder/size.txt; test $$status = 0 && \
  $(ECHPOLE) build --out $$folder --sized $$folder/sizing/opamp.toml && \
  for bench in $(2); do \
    signoff sim signoff/opamp.toml $$bench --schematic -D netlist=$$folder/netlist \
      > $$folder/$$bench.txt; \
    echo "signoff sim exit status $$?" >> $$folder/$$bench.txt; \
  done || exit 1; \
done
endef

# Three searches beyond our ranges for the PSRR stretch row, each sized, built and run on the
# schematic ac, psrr and dc benches into build/attempts/NAME: a smaller Cc, a stronger pair for
# the same Cc, and shorter PMOS devices for the mirror and M6.
ATTEMPTS := cc_small pair_strong pmos_short
psrr-attempts: echpole
	mkdir -p $(ATTEMPTS:%=build/attempts/%)
	sed -e 's/^cc_over_cl = .*/cc_over_cl = [0.3, 0.35, 0.4]/' \
	    -e 's/^ugf_over_limit = .*/ugf_over_limit = [2.0]/' \
	    sizing/margins.toml > build/attempts/cc_small/margins.toml
	sed -e 's/^ugf_over_limit = .*/ugf_over_limit = [2.0, 2.25, 2.5]/' \
	    sizing/margins.toml > build/attempts/pair_strong/margins.toml
	sed -e 's/^mirror_length_um = .*/mirror_length_um = [0.25, 0.35]/' \
	    -e 's/^stage2_length_um = .*/stage2_length_um = [0.25, 0.35]/' \
	    -e 's/^ugf_over_limit = .*/ugf_over_limit = [2.0, 2.25]/' \
	    sizing/margins.toml > build/attempts/pmos_short/margins.toml
	$(call run-attempts,$(ATTEMPTS),ac psrr dc)

# A study outside CI for the noise stretch row. The mirror's flicker noise dominates at 100 kHz,
# so three searches beyond our ranges aim at it, each sized, built and run on the schematic ac,
# noise and dc benches into build/attempts/NAME: a 1 um mirror of four times the least area, a
# 2 um mirror of eight times that area, and the 1 um mirror with a larger Cc, so that gm1 rises
# for the same UGF. The last asks the model for 0.2 dB more gain, which the foot switch under M5
# and M7 takes from the bench and the model leaves out.
NOISE_ATTEMPTS := mirror_1um mirror_2um mirror_1um_cc
noise-attempts: echpole
	mkdir -p $(NOISE_ATTEMPTS:%=build/attempts/%)
	sed -e 's/^mirror_area_um2 = .*/mirror_area_um2 = [20.0]/' \
	    -e 's/^mirror_length_um = .*/mirror_length_um = [1.0]/' \
	    sizing/margins.toml > build/attempts/mirror_1um/margins.toml
	sed -e 's/^mirror_area_um2 = .*/mirror_area_um2 = [40.0]/' \
	    -e 's/^mirror_length_um = .*/mirror_length_um = [2.0]/' \
	    sizing/margins.toml > build/attempts/mirror_2um/margins.toml
	sed -e 's/^mirror_area_um2 = .*/mirror_area_um2 = [20.0]/' \
	    -e 's/^mirror_length_um = .*/mirror_length_um = [1.0]/' \
	    -e 's/^cc_over_cl = .*/cc_over_cl = [0.8, 1.0]/' \
	    -e 's/^gain_margin_db = .*/gain_margin_db = 1.7/' \
	    sizing/margins.toml > build/attempts/mirror_1um_cc/margins.toml
	$(call run-attempts,$(NOISE_ATTEMPTS),ac noise dc)

# A study outside CI: the ac bench on the schematic over Rc·gm6 and Cc around the sized values,
# at tt and at the corner of the least phase margin, beside the model, into
# doc/compensation_sweep.md and .csv, and the plot of the .csv, doc/compensation_sweep.svg.
compensation-sweep: echpole
	$(ECHPOLE) compensation --out doc --work build/compensation --workers $(WORKERS)

# runs `signoff sim $(1)` on the extracted block, which needs the GDS of make views, and with
# --schematic, and keeps each kind's printout and the spec/ folder that it left in $(3) in
# $(2)/KIND; a row that misses is recorded beside the figures and does not stop the other run
define sim-both
rm -rf $(2); mkdir -p $(2); \
for kind in extracted schematic; do \
  flag=; test $$kind = schematic && flag=--schematic; \
  signoff sim $(1) $$flag > $(2)/$$kind.txt 2>&1; \
  echo "signoff sim exit status $$?" >> $(2)/$$kind.txt; \
  cp -r $(3)/spec $(2)/$$kind || exit 1; \
done
endef

# A study outside CI: the dc bench on 300 fixed-seed mismatch samples at tt, extracted and on the
# schematic, into build/offset_300 (doc/design_review.rst)
OFFSET_SAMPLES ?= 300
offset-300:
	$(call sim-both,signoff/opamp.toml dc --samples $(OFFSET_SAMPLES),build/offset_300,build/signoff/opamp.sim.dc)

# A study outside CI: the binding rows of the ac, dc and wake benches at every corner with vcm over
# the charge pump's VCTRL range (signoff/vcm_range.toml, doc/vcm_range.rst), extracted and on the
# schematic, into build/vcm_range; echpole vcm-range sets both into build/vcm_range/vcm_range.md
# and fails when a point that misses is not in signoff/pending, or a listed one no longer misses
vcm-range: echpole
	$(call sim-both,signoff/vcm_range.toml ac dc wake,build/vcm_range,build/signoff/vcm_range.sim.ac+dc+wake)
	$(ECHPOLE) vcm-range

# A study outside CI: the buffer rows of the cploop and cpdc benches and the tracking of DUM at
# every corner of the charge pump with vctrl over its range (signoff/cp_range.toml,
# doc/cp_range.rst), on the extracted cp_opamp and on the schematic, into build/cp_range; echpole
# cp-range sets both into build/cp_range/cp_range.md and fails as vcm-range does
cp-range: echpole
	$(call sim-both,signoff/cp_range.toml cploop cpdc,build/cp_range,build/signoff/cp_range.sim.cploop+cpdc)
	$(ECHPOLE) cp-range

# A study outside CI: cp_core's switch drops, saturation margins and gm/ID at every corner and
# VCTRL from the devices' own operating points on the schematic (signoff/cp_headroom.toml,
# doc/chargepump.rst), into build/cp_headroom; a row that misses is recorded beside the figures
cp-headroom:
	rm -rf build/cp_headroom && mkdir -p build/cp_headroom
	signoff sim signoff/cp_headroom.toml headroom --schematic > build/cp_headroom/sim.txt 2>&1; \
	  echo "signoff sim exit status $$?" >> build/cp_headroom/sim.txt
	cp -r build/signoff/cp_headroom.sim.headroom/spec build/cp_headroom/spec
	{ echo '<!-- generated by make cp-headroom from signoff/cp_headroom.toml (signoff sim, spec/table.md); do not edit -->'; \
	  cat build/cp_headroom/spec/table.md; } > build/cp_headroom/cp_headroom.md

# sweeps the gm/ID tables and the flicker-noise table again from the kit
tables: flicker
	$(ECHPOLE) sweep --out tables --work build/sweep --workers $(WORKERS)

# the gate-referred flicker noise of both device kinds at every corner, tables/flicker.tsv
flicker: echpole
	$(ECHPOLE) sweep --flicker --out tables --work build/flicker --workers $(WORKERS)

test:
	$(CARGO) test --release --locked
	$(PYTHON_EXE) rules/test_rules.py
	bash tests/cp_mismatch_test.sh
	$(MAKE) xschem-test

# The xschem testbench netlisted by xschem in batch and run by ngspice at tt, its DC loop gain
# and offset held to the nominal figures that signoff sim leaves in the run logs of the ac and dc
# benches. A row that misses makes signoff sim exit non-zero, which this step leaves to sign-off.
xschem-test: echpole build/va/opamp.osdi
	rm -rf build/signoff/opamp.sim.ac+dc && mkdir -p build/xschem
	signoff sim signoff/opamp.toml ac dc --corner tt --samples 0 --schematic \
	  > build/xschem/signoff_sim.txt 2>&1 || cat build/xschem/signoff_sim.txt
	$(ECHPOLE) testbench

# signoff/opamp.toml loads the compiled model into every simulation, so a run before `make` has
# built one compiles the committed model
build/va/opamp.osdi:
	mkdir -p build/va
	@$(OPENVAF) va/opamp.va -o $@ || \
	  { echo "make: $(OPENVAF) could not compile va/opamp.va" >&2; exit 1; }

# The symbol's picture for the README, drawn by xschem from a schematic that holds only the
# symbol, so that its name and instance name show as placed
xschem-svg:
	rm -rf build/xschem/svg && mkdir -p build/xschem/svg/home/.xschem
	printf '%s\n' 'v {xschem version=3.4.7 file_version=1.2}' 'C {opamp.sym} 0 0 0 0 {name=x1}' \
	  > build/xschem/svg/symbol.sch
	cd build/xschem/svg && PWD=$$PWD HOME=$$PWD/home xschem -q -x --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --rcfile $(CURDIR)/xschem/xschemrc --svg --plotfile $$PWD/opamp.svg symbol.sch
	{ echo '<!-- xschem/opamp.svg: drawn by make xschem-svg from xschem/opamp.sym; do not edit -->'; \
	  cat build/xschem/svg/opamp.svg; } > xschem/opamp.svg

# Our own rule scripts (doc/rules.rst) on every layout in build/gds/, which `make` draws. Every
# script runs on every cell, so that all figures are printed, and the target fails after them
# when any found a violation or could not judge: make check CHECK_RULES=guard_ring CHECK_CELLS=opamp
CHECK_RULES ?= lu_b wide_metal guard_ring
CHECK_CELLS ?= opamp_pair opamp_mirror opamp_rc opamp_cc opamp_bias opamp \
  cp_opamp_pair cp_opamp_mirror cp_opamp_rc cp_opamp_cc cp_opamp_bias cp_dum_cap cp_opamp
check:
	@status=0; \
	for cell in $(CHECK_CELLS); do \
	  for rule in $(CHECK_RULES); do \
	    echo "check: rules/$$rule.py on build/gds/$$cell.gds"; \
	    $(PYTHON_EXE) rules/$$rule.py build/gds/$$cell.gds $$cell || status=1; \
	  done; \
	done; \
	exit $$status

clean:
	rm -rf build
