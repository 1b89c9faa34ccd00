XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: all setup netlists test loop loop-full tuning clean

all: netlists

netlists: $(NETLISTS)

# The kit's lvs_format drops junction areas, so the plain SPICE format is used and the
# top cell's commented .subckt and .ends lines are restored afterwards.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends $*/' -e '/^\.end$$/d' build/netlist/raw/$*.spice > $@
	grep -q '^\.subckt $* ' $@

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore ".[test]"

test: setup netlists
	$(PYTHON) -m pytest -q tests

# CLOSED LOOP AT TT
loop: setup netlists
	signoff sim signoff/qpll.toml loop --corner tt
	$(PYTHON) doc/plots/make_plots.py lock build/signoff/qpll.sim.loop/spec/loop/tt \
		"signoff sim loop, settling run, tt" doc/plots/lock_tt.png

# WHOLE LOOP ON TRANSISTORS
# About 75 CPU minutes at tt, so it stays outside CI. It reuses the models and cells that the
# loop bench's tt run wrote, so `make loop` comes first.
LOOP_TT := build/signoff/qpll.sim.loop/spec/loop/tt
loop-full: loop
	mkdir -p build/loop_full
	set -o pipefail; SIGNOFF_HEADER=$(LOOP_TT)/header.spice SIGNOFF_NETLIST=$(LOOP_TT)/cells.spice \
		SIGNOFF_DIR=$(CURDIR)/build/loop_full SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
		$(PYTHON) -m pirouette.loopbench --full | tee build/loop_full/figures.txt
	$(PYTHON) doc/plots/make_plots.py lock build/loop_full "loop-full, all transistors, tt" \
		doc/plots/lock_full_tt.png

tuning: setup netlists
	signoff sim signoff/qpll.toml vco --corner tt
	$(PYTHON) doc/plots/make_plots.py tuning build/signoff/qpll.sim.vco/spec/vco/tt \
		"signoff sim vco, tt" doc/plots/tuning_tt.png

clean:
	rm -rf build
