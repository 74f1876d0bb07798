# ---------------------------------------------------------------------------
# bridges.mk  -  neighbour bridges planted in the March and readback
# ---------------------------------------------------------------------------

BRIDGE_CASES   = bridge_storage_nodes bridge_write_bitlines
BRIDGE_CORNERS ?= tt,ss_cold
BRIDGE_JOBS    ?= 2
BRIDGE_OUT     ?= build/bridges

.PHONY: bridges $(BRIDGE_CASES)

# Each case patches its own copies of the March and readback decks and runs
# both at every corner of BRIDGE_CORNERS, outside CI: at tt and ss_cold, 59
# CPU minutes for the storage nodes and 71 for the write bitlines. A bench
# that fails is the finding, not an error, so every case runs and the exit
# status of each is printed at the end.
bridges: $(BRIDGE_CASES)
	@for case in $(BRIDGE_CASES); do \
	  echo "$$case: signoff sim exit $$(cat build/bridges/$$case/status)," \
	    "results in $(BRIDGE_OUT)/$$case"; \
	done

$(BRIDGE_CASES): netlists gds controller
	rm -rf build/bridges/$@ && mkdir -p build/bridges/$@/benches
	cp benches/march.sp benches/readback.sp build/bridges/$@/benches/
	cd build/bridges/$@ && patch -p1 < $(CURDIR)/tests/cases/$@.patch
	sed -e 's#^deck *= *"benches/\(march\|readback\)\.sp"#deck    = "build/bridges/$@/benches/\1.sp"#' \
	  signoff/novatestsram.toml > build/bridges/$@/config.toml
	@test $$(grep -c '^deck *= *"build/bridges/' build/bridges/$@/config.toml) -eq 2 \
	  || { echo "config.toml of $@ does not name both patched decks"; exit 1; }
	signoff sim build/bridges/$@/config.toml march readback --corner $(BRIDGE_CORNERS) \
	  -j $(BRIDGE_JOBS) --out $(BRIDGE_OUT)/$@; echo $$? > build/bridges/$@/status

# copy of one deck with a case's patch, and a configuration naming it:
# folder under build/bridges, bench, case
define patched_deck
rm -rf build/bridges/$(1) && mkdir -p build/bridges/$(1)/benches
cp benches/$(2).sp build/bridges/$(1)/benches/
cd build/bridges/$(1) && patch -p1 < $(CURDIR)/tests/cases/$(3).patch
sed -e 's#^deck *= *"benches/$(2).sp"#deck    = "build/bridges/$(1)/benches/$(2).sp"#' \
  signoff/novatestsram.toml > build/bridges/$(1)/config.toml
endef

.PHONY: bridges-screen

# the write-bitline case in the March of make screen (tt, 1.08 V, VWL at
# VDD - 60 mV, timing step control), outside CI: about 31 CPU minutes
bridges-screen: netlists gds controller
	$(call patched_deck,screen,march,bridge_write_bitlines_screen)
	signoff sim build/bridges/screen/config.toml march --corner tt --at vdd=1.08 -j 1 \
	  --out $(BRIDGE_OUT)/bridge_write_bitlines_screen; \
	  echo "signoff sim exit $$?, results in $(BRIDGE_OUT)/bridge_write_bitlines_screen"

.PHONY: bridges-access

# the write-bitline case in the access bench at every corner, beside the
# clean access bench at tt for its supply current, outside CI: about 80 CPU
# seconds a run. The copy probes the bridged node as its undriven bitline,
# so its undriven_wbl row fails by design.
bridges-access: netlists gds controller
	$(call patched_deck,access,access,bridge_write_bitlines_access)
	signoff sim build/bridges/access/config.toml access --corner tt,ss_cold,ff_hot,sf_cold,fs_hot \
	  -j $(BRIDGE_JOBS) --out $(BRIDGE_OUT)/bridge_write_bitlines_access; \
	  echo "signoff sim exit $$?, results in $(BRIDGE_OUT)/bridge_write_bitlines_access"
	signoff sim signoff/novatestsram.toml access --corner tt -j 1 --out $(BRIDGE_OUT)/access_clean

.PHONY: facing

# nets that face across a column boundary, unmirrored and mirrored: under a
# minute
facing: gds
	$(PYTHON) layout/facing.py build/gds/column.gds
