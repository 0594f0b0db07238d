# dvcc_filter build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := core in_switch passives

.PHONY: all rtl test rules signoff check model-records clean

# typical low-pass AC response (f0, Q, the 100 kHz gain and the stop band at out), then every row
# Ignore the status of the typical run, because signoff sim does not read signoff/pending. The
# rows that follow judge the same figures against it.
all: rtl layout
	-signoff sim signoff/dvcc_filter.toml ac --corner tt --samples 0
	signoff run signoff/dvcc_filter.toml --only spec

include layout/layout.mk
include crossings/crossings.mk
include doc/plots.mk

rtl: build/mode_ctrl.vvp

build/mode_ctrl.vvp: rtl/mode_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test:
	python3 -m pytest -q tests

# the latch-up and wide-metal rules, measured by the project's own scripts
rules: layout
	for gds in $(LEAVES:%=build/gds/%.gds); do \
	  python3 layout/rules/lu_b.py $$gds && python3 layout/rules/wide_metal.py $$gds || exit 1; \
	done

# long records on the model, written to doc/model_records.rst
model-records: rtl layout
	python3 model/records.py

signoff: rtl layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test rules signoff

clean:
	rm -rf build
