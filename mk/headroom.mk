# ------------------------------------------------------------------
# headroom.mk
# Headroom bench at one corner
# ------------------------------------------------------------------
.PHONY: headroom

headroom: gds
	signoff sim $(CONFIG) headroom --corner $(CORNER)
