# dvcc_filter core layout targets

PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: layout plot-layout

# drawn leaves from the kit's PCells, rebuilt every time since they take seconds
layout:
	$(PYTHON_EXE) layout/core.py build/gds/core.gds
	$(PYTHON_EXE) layout/in_switch.py build/gds/in_switch.gds
	$(PYTHON_EXE) layout/passives.py build/gds/passives.gds

# layout picture for the documents
plot-layout: layout
	$(PYTHON_EXE) layout/plot_core.py build/gds/core.gds doc/core_layout.png
