# ------------------------------------------------------------------
# mk/tables.mk
# Device tables target
# ------------------------------------------------------------------
.PHONY: tables

tables:
	bash tables/gen/make_tables.sh
