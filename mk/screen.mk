# ---------------------------------------------------------------------------
# screen.mk  -  March C- in screen mode on the transistor core
# ---------------------------------------------------------------------------

.PHONY: screen

# healthy core and boundary cell at tt and 1.08 V, outside CI: two March
# runs at the timing class, side by side
screen: netlists gds controller
	$(PYTHON) -m meas.screen_march
