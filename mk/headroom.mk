# ------------------------------------------------------------------
# headroom.mk
# Headroom bench at one corner
# ------------------------------------------------------------------
.PHONY: headroom

headroom:
	signoff sim $(CONFIG) headroom --corner $(CORNER)
