# ---------------------------------------------------------------------------
# model.mk  -  shmoo of the read-access model
# ---------------------------------------------------------------------------

.PHONY: shmoo

# model pass region over supply and temperature, outside CI: about 36 CPU
# minutes, three signoff runs at a time
shmoo: netlists gds
	$(PYTHON) -m model.shmoo

.PHONY: screen-window

# model screen window over supply and temperature, outside CI: about 13 CPU
# minutes, two signoff runs at a time
screen-window: netlists
	$(PYTHON) -m model.screen_window
