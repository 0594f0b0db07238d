# dvcc_filter core layout targets

PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: layout plot-layout

# core GDS from the kit's PCells, rebuilt every time since it takes seconds
layout:
	$(PYTHON_EXE) layout/core.py build/gds/core.gds

# layout picture for the documents
plot-layout: layout
	$(PYTHON_EXE) layout/plot_core.py build/gds/core.gds doc/core_layout.png
