# ----------------------------------------------------------------------------
# txdrv.mk: the drawn line driver alone at one corner
# ----------------------------------------------------------------------------

.PHONY: txdrv

txdrv: gds
	signoff sim signoff/tx_driver.toml txdrv --corner $(CORNER)
