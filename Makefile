# ----------------------------------------------------------------------------
# Makefile: build, benches and checks of glowtap
# ----------------------------------------------------------------------------

CORNER  ?= typical
CHANNEL ?= long
STEP_PS ?= 4
CONFIG  := signoff/glowtap.toml

.PHONY: all lane driver tapdac check clean

all: cpp

include $(sort $(wildcard mk/*.mk))

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------

lane: cpp gds
	LANE_CHANNEL=$(CHANNEL) LANE_STEP_PS=$(STEP_PS) signoff sim $(CONFIG) lane --corner $(CORNER)

# CHANNEL=none is the launch bench, pads into the far-end load only
driver: cpp gds
ifeq ($(CHANNEL),none)
	signoff sim $(CONFIG) launch --corner $(CORNER)
else
	DRIVER_CHANNEL=$(CHANNEL) signoff sim $(CONFIG) driver --corner $(CORNER)
endif

# mismatch samples of the tap_dnl and tap_monotonic rows, typical corner
tapdac: cpp gds
	signoff sim $(CONFIG) tapdac --corner typical

# ----------------------------------------------------------------------------
# Checks: unit tests, then sign-off, then the pending list
# ----------------------------------------------------------------------------

# The configurations run side by side, so that the short benches of one fill
# the cores that the lane leaves idle, and every one runs even when another
# fails. Each prints its log and the CPU time of its run, signoff and all its
# simulations, once all have ended.
CONFIGS := signoff/glowtap.toml signoff/crossed.toml signoff/tx_driver.toml

check: cpp gds
	$(MAKE) unit
	$(MAKE) channel-test
	$(MAKE) rtl-lint
	$(MAKE) logic-unit
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( /usr/bin/time -f "%e %U %S" -o build/check/$$name.time signoff run $$config > build/check/$$name.log 2>&1; \
	      echo $$? > build/check/$$name.status ) & \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/check/$$name.log; \
	    awk -v c=$$config 'END { printf "check %s cpu_min = %.1f elapsed_min = %.1f\n", c, ($$2 + $$3) / 60, $$1 / 60 }' \
	        build/check/$$name.time; \
	    [ "$$(cat build/check/$$name.status)" = 0 ] || failed=1; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$failed

clean:
	rm -rf build
