# dvcc_filter layout targets

PYTHON_EXE ?= /opt/eda/bin/python

# The kit's PCell library writes a fixed file name in the temporary folder and removes it, so
# drawings that run at once in other copies of the project collide there. Keep it in build/.
DRAW := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE)

.PHONY: layout plot-layout

# drawn leaves from the kit's PCells, rebuilt every time since they take seconds
layout:
	$(DRAW) layout/core.py build/gds/core.gds
	$(DRAW) layout/in_switch.py build/gds/in_switch.gds
	$(DRAW) layout/passives.py build/gds/passives.gds

# layout pictures for the documents
plot-layout: layout
	$(PYTHON_EXE) layout/plot_core.py build/gds/core.gds doc/core_layout.png
	$(PYTHON_EXE) layout/plot_core.py build/gds/passives.gds doc/passives_layout.png
