# ----------------------------------------------------------------------------
# layout.mk: the drawn driver, its checks and its plot
# ----------------------------------------------------------------------------

.PHONY: gds layout

LAYOUT_DIR  := build/layout
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds: $(LAYOUT_DIR)/tx_driver.gds

$(LAYOUT_DIR)/tx_driver.gds: layout/tx_driver.py layout/devices.py
	python3 layout/tx_driver.py

# KLayout DRC, netgen LVS and Magic extraction through signoff, then the plot
layout: gds
	signoff run signoff/tx_driver.toml --only drc,lvs,pex
	signoff extract signoff/tx_driver.toml tx_driver
	$(KLAYOUT_RUN) -r layout/plot.py -rd gds=$(LAYOUT_DIR)/tx_driver.gds -rd png=doc/tx_driver_layout.png \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
