# ----------------------------------------------------------------------------
# Makefile: build, benches and checks of glowtap
# ----------------------------------------------------------------------------

CORNER  ?= typical
CHANNEL ?= long
CONFIG  := signoff/glowtap.toml

.PHONY: all lane driver tapdac check clean

all: cpp

include $(sort $(wildcard mk/*.mk))

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------

lane: cpp
	LANE_CHANNEL=$(CHANNEL) signoff sim $(CONFIG) lane --corner $(CORNER)

# CHANNEL=none is the launch bench, pads into the far-end load only
driver: cpp
ifeq ($(CHANNEL),none)
	signoff sim $(CONFIG) launch --corner $(CORNER)
else
	DRIVER_CHANNEL=$(CHANNEL) signoff sim $(CONFIG) driver --corner $(CORNER)
endif

# mismatch samples of the tap_dnl and tap_monotonic rows, typical corner;
# about two CPU hours a sample, so it stays out of check
tapdac: cpp
	signoff sim benches/tapdac.toml tapdac --corner typical

# ----------------------------------------------------------------------------
# Checks: unit tests, then sign-off, then the pending list
# ----------------------------------------------------------------------------

check: cpp
	$(MAKE) unit
	$(MAKE) channel-test
	signoff run $(CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
