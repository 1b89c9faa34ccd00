XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlists test loop plots clean

all: netlists

netlists: $(NETLISTS)

# The kit's lvs_format drops junction areas, so the plain SPICE format is used and the
# top cell's commented .subckt and .ends lines are restored afterwards.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends $*/' -e '/^\.end$$/d' build/netlist/raw/$*.spice > $@
	grep -q '^\.subckt $* ' $@

test: netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
