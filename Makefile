XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: all setup netlists layout layout-plot test loop loop-full tuning flow clean

all: netlists layout

netlists: $(NETLISTS)

# The kit's lvs_format drops junction areas, so the plain SPICE format is used and the
# top cell's commented .subckt and .ends lines are restored afterwards.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends $*/' -e '/^\.end$$/d' build/netlist/raw/$*.spice > $@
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
# About 45 CPU minutes at tt, so it stays outside CI. It reuses the header and cells that the
# loop bench's tt run wrote, and reruns that bench first when a leaf netlist is newer.
$(LOOP_TT)/cells.spice: $(NETLISTS) build/extracted/varbank_merged.spice
	$(MAKE) loop

loop-full: setup $(LOOP_TT)/cells.spice
	mkdir -p build/loop_full
	set -o pipefail; SIGNOFF_HEADER=$(CURDIR)/$(LOOP_TT)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(LOOP_TT)/cells.spice \
		SIGNOFF_DIR=$(CURDIR)/build/loop_full SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
		$(PYTHON) -m pirouette.loopbench --full | tee build/loop_full/figures.txt
	$(PYTHON) doc/plots/make_plots.py lock build/loop_full "schematic with the extracted bank, loop-full, all transistors, tt" \
		doc/plots/lock_full_tt.png

layout-plot: build/layout/varbank.gds
	klayout -zz -rd gds=build/layout/varbank.gds -rd png=doc/plots/layout_varbank.png -r doc/plots/layout_varbank.py

tuning: setup netlists layout
	signoff sim signoff/qpll.toml vco --corner tt
	$(PYTHON) doc/plots/make_plots.py tuning build/signoff/qpll.sim.vco/spec/vco/tt \
		"schematic with the extracted bank, signoff sim vco, tt" doc/plots/tuning_tt.png

# CONTROLLER THROUGH THE STOCK FLOW
# Not part of all: the flow bench runs it in its own folder.
FLOW_RESULTS := build/flow/results/sky130hd/qpll_ctrl/base
flow:
	flow/run.sh build/flow
	klayout -zz -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=doc/plots/layout_ctrl.png -r doc/plots/layout_ctrl.py

clean:
	rm -rf build
