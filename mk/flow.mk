# ---------------------------------------------------------------------------
# flow.mk  -  March controller through the stock OpenROAD flow
# ---------------------------------------------------------------------------

.PHONY: flow

flow:
	flow/run.sh
