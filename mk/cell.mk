# ---------------------------------------------------------------------------
# cell.mk  -  bit-cell leakage and width attempts
# ---------------------------------------------------------------------------

.PHONY: cell-leakage

# standby current of one bit cell by path at tt and ff_hot, outside CI
cell-leakage: netlists
	signoff sim leakage/cell.toml cell_leakage --corner tt,ff_hot -j 2 --out build/leakage/cell
	@echo "cell leakage: build/leakage/cell/spec/cell_leakage/*/run.log"

# ---------------------------------------------------------------------------
# Width attempts
# ---------------------------------------------------------------------------

.PHONY: cell-attempt
ATTEMPT      ?= MPDL=0.30 MPDR=0.30
ATTEMPT_NAME ?= pd030
ATTEMPT_DIR   = build/attempt/$(ATTEMPT_NAME)
ATTEMPT_OUT  ?= $(ATTEMPT_DIR)
FIVE_CORNERS  = tt,ss_cold,ff_hot,sf_cold,fs_hot

# cell bench, screen_cell and cell leakage on a resized copy of the bit cell,
# outside CI; the product's cell and netlists are left as they are
cell-attempt: netlists
	$(PYTHON) leakage/attempt.py $(ATTEMPT_DIR) $(ATTEMPT)
	mkdir -p $(ATTEMPT_DIR)/netlist && cp build/netlist/*.spice $(ATTEMPT_DIR)/netlist/
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(ATTEMPT_DIR)/netlist -N bitcell.spice $(ATTEMPT_DIR)/cells/bitcell.sch
	grep -i "^XMP\|^XMR" $(ATTEMPT_DIR)/netlist/bitcell.spice
	signoff sim $(ATTEMPT_DIR)/leakage.toml cell_leakage --corner tt,ff_hot -j 2 --out $(ATTEMPT_OUT)/leakage
	signoff sim $(ATTEMPT_DIR)/macro.toml cell --corner $(FIVE_CORNERS) -j 2 --out $(ATTEMPT_OUT)/cell
	signoff sim $(ATTEMPT_DIR)/macro.toml screen_cell --corner $(FIVE_CORNERS) -j 2 --out $(ATTEMPT_OUT)/screen_cell
