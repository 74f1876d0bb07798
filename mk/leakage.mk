# ---------------------------------------------------------------------------
# leakage.mk  -  standby experiments outside CI
# ---------------------------------------------------------------------------

.PHONY: standby-released

# standby at ff_hot with every write-bitline pull-up off, 100 us long so that
# the released lines settle
standby-released: netlists gds controller
	rm -rf build/released
	signoff sim signoff/novatestsram.toml standby --corner ff_hot --out build/released/base
	$(PYTHON) -m meas.released build/released/base/spec/standby/ff_hot build/released/run 100
