# ---------------------------------------------------------------------------
# Makefile  -  builds netlists and runs the tests
# ---------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

JOBS    ?= 8
CONFIGS  = $(wildcard signoff/*.toml)
SIGNED   = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists gds controller test check signoff crossings clean

all: netlists gds controller logic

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

# ---------------------------------------------------------------------------
# Column layout
# ---------------------------------------------------------------------------

gds: build/gds/column.gds

build/gds/column.gds: layout/column.tcl | build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/column.tcl </dev/null
	@test -s $@ || { echo "no GDS in $@"; exit 1; }

build/gds:
	mkdir -p $@

# plot of the column for the documents, outside all
.PHONY: layout-png
layout-png: build/gds/column.gds
	$(PYTHON_EXE) layout/plot.py build/gds/column.gds doc/column_layout.png

# ---------------------------------------------------------------------------
# March controller for d_cosim
# ---------------------------------------------------------------------------

controller: build/march/march_cosim.so

# vlnggen exits 0 even when Verilator fails, so the library itself is checked
build/march/march_cosim.so: rtl/march_cosim.v rtl/march_ctrl.sv
	rm -rf build/march && mkdir -p build/march
	cd build/march && ngspice vlnggen -- --top-module march_cosim \
	  $(CURDIR)/rtl/march_cosim.v $(CURDIR)/rtl/march_ctrl.sv > vlnggen.log 2>&1
	@test -s $@ || { cat build/march/vlnggen.log; echo "no library in $@"; exit 1; }

test: netlists gds controller
	$(PYTHON) -m pytest -q tests

# every configuration, whole, with its wall time
signoff: netlists gds controller
	@for config in $(SIGNED); do \
	  start=$$(date +%s); \
	  signoff run $$config -j $(JOBS) || exit 1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done

# shortest benches once at the corner crossings, outside CI
crossings: netlists gds
	signoff run crossings/core.toml -j 2 --out build/crossings/core; \
	status=$$?; \
	echo "crossing results: build/crossings/core/spec/table.md and report.json"; \
	exit $$status

check: test signoff

# rules of the logic, the flow and the model
include $(wildcard mk/*.mk)

clean:
	rm -rf build

# March bench with one storage node held at ground, outside CI: it must fail
.PHONY: march-fail
march-fail: netlists gds controller
	rm -rf build/march_fail && mkdir -p build/march_fail/benches
	cp benches/march.sp build/march_fail/benches/march.sp
	cd build/march_fail && patch -p1 < $(CURDIR)/tests/cases/march_stuck_cell.patch
	sed -e 's#^deck *= *"benches/march.sp"#deck    = "build/march_fail/benches/march.sp"#' \
	  signoff/novatestsram.toml > build/march_fail/config.toml
	signoff sim build/march_fail/config.toml march --corner tt --out build/march_fail/run

# ---------------------------------------------------------------------------
# Datasheet plots, outside CI
# ---------------------------------------------------------------------------

.PHONY: plots access-plot
plots: layout-png access-plot shmoo

access-plot: netlists gds
	signoff sim signoff/novatestsram.toml access --corner tt --out build/plots/access
	$(PYTHON) doc/plots.py access build/plots/access/spec/access/tt/access_waves.txt 1.2 doc/access_tt.png
