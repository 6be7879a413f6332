# ----------------------------------------------------------------------------
# crossed.mk: short benches at every crossed corner
# ----------------------------------------------------------------------------

.PHONY: crossed crossed-runs

CROSSED_CONFIG  := signoff/crossed.toml
CROSSED_OUT     := build/crossed
CROSSED_JOBS    ?= 2
CROSSED_SHORT   := launch headroom dcc
CROSSED_BLOCKS  ?=
CROSSED_CORNERS := ssmos_bcs_low_cold  ssmos_bcs_low_hot  ssmos_bcs_high_cold  ssmos_bcs_high_hot \
                   ffmos_wcs_high_cold ffmos_wcs_high_hot ffmos_wcs_low_cold   ffmos_wcs_low_hot  \
                   ss_wcs_high_cold    ss_wcs_high_hot    ff_bcs_low_cold      ff_bcs_low_hot     \
                   ff_bcs_high_hot

# The three short benches at all 13 crossings took 34.9 CPU minutes.
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(CROSSED_OUT)/short/$(corner).txt) \
                $(foreach block,$(CROSSED_BLOCKS),$(foreach corner,$(CROSSED_CORNERS),$(CROSSED_OUT)/$(block)/$(corner).txt))

# ----------------------------------------------------------------------------
# Every run, then the tables
# ----------------------------------------------------------------------------

# signoff sim exits non-zero on a missed row as well as on a failed run, so
# every run goes ahead and the target fails at the end. A corner whose run
# wrote no table shows as not run.
crossed: gds
	rm -rf $(CROSSED_OUT)
	status=0; $(MAKE) -k -j $(CROSSED_JOBS) crossed-runs || status=1; \
	{ echo "| row | limit | figure | unit | corner | least | greatest | status |"; \
	  echo "|---|---|---|---|---|---|---|---|"; \
	  for corner in $(CROSSED_CORNERS); do \
	      tail -n +3 $(CROSSED_OUT)/short/$$corner/spec/table.md 2>/dev/null \
	          || echo "| $(CROSSED_SHORT) | | | | $$corner | | | did not run |"; \
	  done; } > $(CROSSED_OUT)/table.md; \
	cat $(CROSSED_OUT)/short/*.txt $(foreach block,$(CROSSED_BLOCKS),$(CROSSED_OUT)/$(block)/*.txt) \
	    > $(CROSSED_OUT)/figures.txt 2>/dev/null; \
	cat $(CROSSED_OUT)/table.md; \
	echo "figures of every run: $(CROSSED_OUT)/figures.txt"; \
	exit $$status

crossed-runs: $(CROSSED_RUNS)

# ----------------------------------------------------------------------------
# One corner of the short benches, and one block at one corner
# ----------------------------------------------------------------------------

$(CROSSED_OUT)/short/%.txt: | build/layout/tx_driver.gds
	@mkdir -p $(dir $@)
	signoff sim -j 1 $(CROSSED_CONFIG) $(CROSSED_SHORT) --corner $* --out $(CROSSED_OUT)/short/$* \
	    > $@.part; status=$$?; mv $@.part $@; exit $$status

$(CROSSED_OUT)/%.txt: | build/layout/tx_driver.gds
	@mkdir -p $(dir $@)
	signoff sim -j 1 $(CROSSED_CONFIG) block -D block=$(patsubst %/,%,$(dir $*)) --corner $(notdir $*) \
	    --out $(CROSSED_OUT)/$* > $@.part; status=$$?; mv $@.part $@; exit $$status
