# ---------------------------------------------------------------------------
# Makefile  -  builds netlists and runs the tests
# ---------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

# xschem runs one at a time and keeps undo in memory, because parallel runs
# without a ~/.xschem folder can exit with no netlist
build/netlist/%.spice: cells/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

build/netlist:
	mkdir -p $@

test: netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
