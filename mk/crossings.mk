# ======================================================================
# mk/crossings.mk  Block testbenches at the corner crossings
# ======================================================================

CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_OUT     := build/signoff/crossings
CROSSINGS_JOBS    ?= 2
CROSSINGS_BENCHES := vreg retime range rxdrv line pi pd div8 bias
CROSSINGS_TABLE   := $(PYTHON) benches/crossings_table.py $(CROSSINGS_CONFIG)

.PHONY: crossings crossings-cold crossings-hot crossings-passives

# ----------------------------------------------------------------------
# Every bench at every crossing, outside CI
# ----------------------------------------------------------------------

# Only the spec check is run, since the configuration has no locked limits
# of its own. The table is written even when a row misses, and make then
# stops with signoff's verdict.
crossings: setup
	mkdir -p $(CROSSINGS_OUT)
	signoff run $(CROSSINGS_CONFIG) --only spec -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT); \
	    verdict=$$?; \
	    $(CROSSINGS_TABLE) $(CROSSINGS_OUT)/spec/values.csv > $(CROSSINGS_OUT)/crossings.md && \
	    cat $(CROSSINGS_OUT)/crossings.md && exit $$verdict

# ----------------------------------------------------------------------
# One crossing at a time
# ----------------------------------------------------------------------

# signoff sim exits non-zero when a row misses, so the table is printed
# first and the exit status kept.
CROSSINGS_SIM = signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j $(CROSSINGS_JOBS)

# slow and cold
crossings-cold: setup
	$(CROSSINGS_SIM) --corner ss_1p14V_m40C --out $(CROSSINGS_OUT)-cold; \
	    verdict=$$?; \
	    $(CROSSINGS_TABLE) $(CROSSINGS_OUT)-cold/spec/values.csv && exit $$verdict

# fast and hot at low supply
crossings-hot: setup
	$(CROSSINGS_SIM) --corner ff_1p14V_105C --out $(CROSSINGS_OUT)-hot; \
	    verdict=$$?; \
	    $(CROSSINGS_TABLE) $(CROSSINGS_OUT)-hot/spec/values.csv && exit $$verdict

# passives at the other extreme from the transistors
crossings-passives: setup
	$(CROSSINGS_SIM) --corner ss_1p14V_105C_rcbcs,ff_1p26V_m40C_rcwcs --out $(CROSSINGS_OUT)-passives; \
	    verdict=$$?; \
	    $(CROSSINGS_TABLE) $(CROSSINGS_OUT)-passives/spec/values.csv && exit $$verdict
