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

lane: cpp
	LANE_CHANNEL=$(CHANNEL) LANE_STEP_PS=$(STEP_PS) signoff sim $(CONFIG) lane --corner $(CORNER)

# CHANNEL=none is the launch bench, pads into the far-end load only
driver: cpp
ifeq ($(CHANNEL),none)
	signoff sim $(CONFIG) launch --corner $(CORNER)
else
	DRIVER_CHANNEL=$(CHANNEL) signoff sim $(CONFIG) driver --corner $(CORNER)
endif

# mismatch samples of the tap_dnl and tap_monotonic rows, typical corner;
# about two and a half CPU minutes a sample, so it stays out of check
tapdac: cpp
	signoff sim benches/tapdac.toml tapdac --corner typical

# ----------------------------------------------------------------------------
# Checks: unit tests, then sign-off, then the pending list
# ----------------------------------------------------------------------------

# Every configuration runs even when an earlier one fails, and the CPU time of
# each run, signoff and all its simulations, is printed.
CONFIGS := signoff/glowtap.toml signoff/crossed.toml signoff/tx_driver.toml

check: cpp
	$(MAKE) unit
	$(MAKE) channel-test
	$(MAKE) rtl-lint
	$(MAKE) logic-unit
	@mkdir -p build
	@failed=0; \
	for config in $(CONFIGS); do \
	    /usr/bin/time -f "%e %U %S" -o build/check_time.txt signoff run $$config || failed=1; \
	    awk -v c=$$config 'END { printf "check %s cpu_min = %.1f elapsed_min = %.1f\n", c, ($$2 + $$3) / 60, $$1 / 60 }' \
	        build/check_time.txt; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$failed

clean:
	rm -rf build
