# ---------------------------------------------------------------------------
# periphery.mk  -  standby current by supply pin and block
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
