# dvcc_filter crossing runs, outside CI

CROSSING_WORKERS ?= 2

.PHONY: crossings crossings-table

# every testbench with corners at the crossing corners, the modes and the supply ramps at slow and fast
crossings: layout rtl
	python3 crossings/run_crossings.py --workers $(CROSSING_WORKERS)

# results tables of doc/crossings.rst from the last run, on a clean tree
crossings-table:
	python3 crossings/crossings_table.py
