# ---------------------------------------------------------------------------
# standby.mk  -  standby current by block, and with the write bitlines released
# ---------------------------------------------------------------------------

BREAKDOWN = build/breakdown

.PHONY: standby-breakdown

# standby bench with a 0 V source on every block, at ff_hot and tt, outside
# CI: two runs of about 2 CPU minutes each, side by side
standby-breakdown: netlists gds
	signoff extract signoff/novatestsram.toml column
	$(PYTHON) -m meas.standby_breakdown deck $(BREAKDOWN)
	signoff sim $(BREAKDOWN)/breakdown.toml standby_split --corner ff_hot,tt -j 2 \
	  --out $(BREAKDOWN)/run
	$(PYTHON) -m meas.standby_breakdown table $(BREAKDOWN)/run | tee $(BREAKDOWN)/table.md

.PHONY: standby-released

# standby at ff_hot with every write-bitline pull-up off, 100 us long so that
# the released lines settle
standby-released: netlists gds controller
	rm -rf build/released
	signoff sim signoff/novatestsram.toml standby --corner ff_hot --out build/released/base
	$(PYTHON) -m meas.released build/released/base/spec/standby/ff_hot build/released/run 100
