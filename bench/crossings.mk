# ----------------------------------------------------------------------------
# crossings.mk      Block benches at the corner crossings
# ----------------------------------------------------------------------------

.PHONY: crossings crossings-div crossings-osc crossings-pump

CROSSINGS_OUT  ?= $(BUILD)/crossings
CROSSINGS_JOBS ?= 1
CROSSINGS_RUN   = CROSSINGS_OUT=$(CROSSINGS_OUT) CROSSINGS_JOBS=$(CROSSINGS_JOBS) bash bench/crossings.sh

# ----------------------------------------------------------------------------
# Crossings outside CI
# ----------------------------------------------------------------------------
crossings: crossings-div crossings-osc crossings-pump

crossings-div:
	$(CROSSINGS_RUN) div

crossings-osc:
	$(CROSSINGS_RUN) vco vcocm vcostart

crossings-pump:
	$(CROSSINGS_RUN) cp clk cmp
