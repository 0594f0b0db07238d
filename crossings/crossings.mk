# dvcc_filter crossing runs, outside CI

.PHONY: crossings

# each block's shortest testbench at the crossing corners, the modes and the supply ramps at slow and fast
crossings: layout
	python3 crossings/run_crossings.py
