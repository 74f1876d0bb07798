# ---------------------------------------------------------------------------
# model.mk  -  shmoo of the read-access model
# ---------------------------------------------------------------------------

.PHONY: shmoo

# model pass region over supply and temperature, outside CI: about 36 CPU
# minutes, three signoff runs at a time
shmoo: netlists gds
	$(PYTHON) -m model.shmoo
