# ----------------------------------------------------------------------------
# driver_rc.mk: the drawn driver with resistance extracted, outside CI
# ----------------------------------------------------------------------------

.PHONY: driver-rc

driver-rc: cpp gds
	python3 benches/driver_rc.py
