# ----------------------------------------------------------------------------
# blocks.mk: block unit testbenches at one corner
# ----------------------------------------------------------------------------

.PHONY: block dcc-drift

BLOCK_CONFIG ?= $(CONFIG)
BLOCK_OUT    := build/blocks

# ----------------------------------------------------------------------------
# One block: make block NAME=dcc CORNER=slow
# ----------------------------------------------------------------------------

# SAMPLES=N draws the kit's mismatch in N samples with fixed seeds

block: gds
	@test -n "$(NAME)" || { echo "block: give NAME, as in make block NAME=dcc CORNER=slow" >&2; exit 1; }
	@test -f benches/blocks/$(NAME)_tb.sp || { echo "block: benches/blocks/$(NAME)_tb.sp is missing" >&2; exit 1; }
	signoff sim -j 1 $(BLOCK_CONFIG) block -D block=$(NAME) --corner $(CORNER) \
	    $(if $(SAMPLES),--samples $(SAMPLES)) --out $(BLOCK_OUT)/$(NAME)/$(CORNER)$(if $(SAMPLES),_mismatch)

# ----------------------------------------------------------------------------
# Drift of a 20 ps duty code from the cold to the slow corner
# ----------------------------------------------------------------------------

dcc-drift:
	$(MAKE) block NAME=dcc CORNER=cold
	$(MAKE) block NAME=dcc CORNER=slow
	python3 benches/blocks/dcc_drift.py \
	    $(BLOCK_OUT)/dcc/cold/spec/block/cold/run.log \
	    $(BLOCK_OUT)/dcc/slow/spec/block/slow/run.log
