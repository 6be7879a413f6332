# ----------------------------------------------------------------------------
# Makefile: build, benches and checks of glowtap
# ----------------------------------------------------------------------------

CORNER  ?= typical
CHANNEL ?= long
CONFIG  := signoff/glowtap.toml

.PHONY: all lane driver check clean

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
	@echo "driver bench with CHANNEL=$(CHANNEL) is not built yet, see signoff/pending" >&2; exit 1
endif

# ----------------------------------------------------------------------------
# Checks: unit tests, then sign-off, then the pending list
# ----------------------------------------------------------------------------

check: cpp
	$(MAKE) unit
	$(MAKE) channel-test
	signoff run $(CONFIG)
	signoff run signoff/crossed.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
