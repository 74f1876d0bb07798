# ---------------------------------------------------------------------------
# cell.mk  -  bit-cell leakage and width attempts
# ---------------------------------------------------------------------------

.PHONY: cell-leakage

# standby current of one bit cell by path at tt and ff_hot, outside CI
cell-leakage: netlists
	signoff sim leakage/cell.toml cell_leakage --corner tt,ff_hot -j 2 --out build/leakage/cell
	@echo "cell leakage: build/leakage/cell/spec/cell_leakage/*/run.log"
