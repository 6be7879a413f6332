# ------------------------------------------------------------------
# channel.mk
# Channel netlists, presets, loss plot and test
# ------------------------------------------------------------------
.PHONY: channel channel-test

channel:
	python3 channel/gen_channel.py
	python3 channel/gen_presets.py
	python3 channel/plot_loss.py

channel-test:
	python3 tests/test_channel.py
