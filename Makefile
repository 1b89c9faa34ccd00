XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: all setup netlists layout layout-plot test loop loop-full crossings mismatch tuning tuning-full flow clean

all: netlists layout

netlists: $(NETLISTS)

# The kit's lvs_format drops junction areas, so the plain SPICE format is used and the
# top cell's commented .subckt and .ends lines, with a wrapped port list, are restored afterwards.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends $*/' -e '/^\.end$$/d' build/netlist/raw/$*.spice > $@
	grep -q '^\.subckt $* ' $@

# LAYOUT
# Magic writes the cell and the device cells of the kit's generators into build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/varbank.gds build/netlist/varbank.lvs.spice build/extracted/varbank_merged.spice

build/layout/varbank.gds: layout/varbank.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/varbank.tcl < /dev/null > magic.log
	test -s $@ -a -s build/layout/varbank.mag

# signoff's LVS multiplies by m only, while the kit's varactor takes its fingers as VM, so the
# LVS netlist writes VM as m. ngspice never reads it.
build/netlist/varbank.lvs.spice: build/netlist/varbank.spice layout/varactor_fingers.py
	$(PYTHON) layout/varactor_fingers.py lvs $< $@

# Magic extracts every varactor finger as its own device, 320 in a bank, which makes a transient
# of the oscillator a hundred times slower. The oscillator configuration simulates this copy, in
# which the fingers of each varactor are one instance again, as in the schematic.
build/extracted/varbank_merged.spice: build/layout/varbank.gds build/netlist/varbank.lvs.spice layout/varactor_fingers.py
	signoff extract signoff/varbank.toml varbank
	$(PYTHON) layout/varactor_fingers.py merge build/extracted/varbank.spice $@

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore ".[test]"

test: setup netlists
	$(PYTHON) -m pytest -q tests

# CLOSED LOOP AT TT
# The bench's progress is shown from its log while signoff runs. signoff sim exits 1 while a
# row on signoff/pending prints no figure, so the plot is drawn whenever the bench wrote its
# data, and the target fails only on a row that missed without a pending line.
LOOP_TT := build/signoff/qpll.sim.loop/spec/loop/tt
loop: setup netlists layout
	@mkdir -p build; rm -f build/loop_tt.status $(LOOP_TT)/command.log
	@echo "make loop: calibration, operating point, settling run and transistor run at tt" >&2
	@(signoff sim signoff/qpll.toml loop --corner tt > build/loop_tt.log; echo $$? > build/loop_tt.status) & \
		tail -n +1 -F --pid=$$! $(LOOP_TT)/command.log 2> /dev/null | sed -u 's/^/  /' >&2; wait
	@cat build/loop_tt.log
	@test -s $(LOOP_TT)/phase_error.csv || { echo "make loop: the loop bench wrote no phase error" >&2; exit 1; }
	$(PYTHON) doc/plots/make_plots.py lock $(LOOP_TT) "schematic with the extracted bank, signoff sim loop, settling run, tt" doc/plots/lock_tt.png
	@status=$$(cat build/loop_tt.status); pending=0; \
	for row in $$(sed -n 's/^row \([^,]*\), \(.*\)/\1 \2/p' build/loop_tt.log | grep -v '^[^ ]* met' | cut -d' ' -f1); do \
		grep -q "^qpll:spec:$$row " signoff/pending || { echo "make loop: row $$row missed and is not pending" >&2; exit 1; }; \
		echo "make loop: row $$row is pending" >&2; pending=$$((pending + 1)); \
	done; \
	echo "make loop: signoff sim exited $$status with $$pending pending rows" >&2; \
	test $$status -eq 0 -o $$pending -gt 0

# WHOLE LOOP ON TRANSISTORS
# The whole loop takes about 30 CPU minutes a corner, so it stays outside CI. Each corner runs the
# loop bench first into its own folder, for that corner's header and cells and for the settling
# run that the whole loop is compared with. Any corner of signoff/qpll.toml can be given (CORNER=ss).
CORNER ?= tt
FULL := build/loop_full/$(CORNER)
FULL_BENCH := $(FULL)/signoff/spec/loop/$(CORNER)

# The loop bench's verdict is kept in loop.status and judged by long/loop_full.py, so that a
# corner whose settling run misses still gets its whole-loop run. The bench is not rerun while its
# cells are newer than the netlists, so remove build/loop_full/CORNER after a failed bench.
$(FULL_BENCH)/cells.spice: $(NETLISTS) build/extracted/varbank_merged.spice
	@mkdir -p $(FULL); git describe --always --dirty > $(FULL)/commit
	signoff sim signoff/qpll.toml loop --corner $(CORNER) -j 1 --out $(FULL)/signoff > $(FULL)/loop.log 2>&1; \
		echo $$? > $(FULL)/loop.status
	@test -s $@ -a -s $(FULL_BENCH)/header.spice || { echo "make loop-full: the loop bench wrote no cells at $(CORNER)" >&2; exit 1; }

loop-full: setup $(FULL_BENCH)/cells.spice
	@rm -rf $(FULL)/run $(FULL)/run.*; mkdir -p $(FULL)/run
	SIGNOFF_HEADER=$(CURDIR)/$(FULL_BENCH)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(FULL_BENCH)/cells.spice \
		SIGNOFF_DIR=$(CURDIR)/$(FULL)/run SIGNOFF_CORNER=$(CORNER) \
		SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(FULL_BENCH)/header.spice) \
		$(PYTHON) -m pirouette.loopbench --full > $(FULL)/run.log 2> $(FULL)/run.err; echo $$? > $(FULL)/run.status
	@cat $(FULL)/run.log
	if test -s $(FULL)/run/phase_error.csv; then $(PYTHON) doc/plots/make_plots.py lock $(FULL)/run \
		"schematic with the extracted bank, make loop-full, all transistors, $(CORNER)" doc/plots/lock_full_$(CORNER).png; fi
	$(PYTHON) -m long.loop_full $(CORNER) $(FULL)

# CROSSINGS
# The two crossing corners are appended to a copy of signoff/qpll.toml in build/, because CI runs
# every configuration under signoff/. The copy keeps the name qpll, so signoff/pending applies.
# Each bench runs one corner at a time, and a bench that fails does not stop the next.
CROSSINGS := build/crossings
CROSSING_BENCHES := loop vco blocks
CROSSING_CORNERS := sscold ffhot

crossings: setup netlists layout
	@rm -rf $(CROSSINGS); mkdir -p $(CROSSINGS); git describe --always --dirty > $(CROSSINGS)/commit
	cat signoff/qpll.toml long/crossings.toml > $(CROSSINGS)/qpll.toml
	signoff validate $(CROSSINGS)/qpll.toml
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo "make crossings: $$bench at $$corner" >&2; \
		signoff sim $(CROSSINGS)/qpll.toml $$bench --corner $$corner -j 1 --out $(CROSSINGS)/$$bench-$$corner \
			> $(CROSSINGS)/$$bench-$$corner.log 2>&1; echo $$? > $(CROSSINGS)/$$bench-$$corner.status; \
	done; done
	$(PYTHON) -m long.crossings $(CROSSINGS) "$(CROSSING_BENCHES)" "$(CROSSING_CORNERS)"

# MISMATCH SWEEP OF THE OSCILLATOR
# The iq bench at tt with more fixed-seed samples than the 12 of its sign-off row. Without SEED the
# samples take seeds 1, 2 and so on, so the first 12 are those of the row. SEED=N is another draw.
# The seed of every sample is read back from the header that signoff wrote for it.
SAMPLES ?= 30
SEED ?=

mismatch: setup netlists layout
	@rm -rf build/mismatch; mkdir -p build/mismatch; git describe --always --dirty > build/mismatch/commit
	signoff sim signoff/qpll.toml iq --corner tt --samples $(SAMPLES) $(if $(SEED),--seed $(SEED)) -j 1 --out build/mismatch/signoff \
		> build/mismatch/sim.log 2>&1; echo $$? > build/mismatch/sim.status
	$(PYTHON) -m long.mismatch build/mismatch $(SAMPLES)

layout-plot: build/layout/varbank.gds
	klayout -zz -rd gds=build/layout/varbank.gds -rd png=doc/plots/layout_varbank.png -r doc/plots/layout_varbank.py

# The tuning plot at tt, from the 7-point curves
tuning:
	$(MAKE) tuning-full CORNER=tt

# FULL TUNING CURVES
# In CI the vco bench reads each band at vd = -0.7, 0 and +0.7 V only. This target runs it with
# --full-curves, the 7-point grid of the tuning plot, from a copy of signoff/qpll.toml in build/
# whose vco command carries the option. Any corner of signoff/qpll.toml can be given (CORNER=ss).
TUNING_FULL := build/tuning_full/$(CORNER)

tuning-full: setup netlists layout
	@rm -rf $(TUNING_FULL); mkdir -p $(TUNING_FULL); git describe --always --dirty > $(TUNING_FULL)/commit
	sed 's/^command = "python3 -m pirouette.vcobench"$$/command = "python3 -m pirouette.vcobench --full-curves"/' \
		signoff/qpll.toml > $(TUNING_FULL)/qpll.toml
	grep -q '^command = "python3 -m pirouette.vcobench --full-curves"$$' $(TUNING_FULL)/qpll.toml
	signoff sim $(TUNING_FULL)/qpll.toml vco --corner $(CORNER) -j 1 --out $(TUNING_FULL)/signoff \
		> $(TUNING_FULL)/sim.log 2>&1; echo $$? > $(TUNING_FULL)/sim.status
	@grep ' = ' $(TUNING_FULL)/signoff/spec/vco/$(CORNER)/command.log || true
	$(PYTHON) doc/plots/make_plots.py tuning $(TUNING_FULL)/signoff/spec/vco/$(CORNER) \
		"schematic with the extracted bank, make tuning-full, $(CORNER)" doc/plots/tuning_$(CORNER).png
	@test "$$(cat $(TUNING_FULL)/sim.status)" = 0 || { echo "make tuning-full: signoff sim failed, see $(TUNING_FULL)/sim.log" >&2; exit 1; }

# CONTROLLER THROUGH THE STOCK FLOW
# Not part of all: the flow bench runs it in its own folder.
FLOW_RESULTS := build/flow/results/sky130hd/qpll_ctrl/base
flow:
	flow/run.sh build/flow
	QPLL_RESULTS=$(FLOW_RESULTS) QPLL_SDC=flow/qpll_ctrl.sdc openroad -exit -no_init -threads 1 flow/power.tcl > build/flow/power_tt.rpt
	klayout -zz -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=doc/plots/layout_ctrl.png -r doc/plots/layout_ctrl.py

clean:
	rm -rf build
