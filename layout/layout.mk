# drawn core: GDS from the gdstk script, and its picture for the docs

PYTHON_EXE ?= python3
CORE_GDS := build/layout/inswing_core.gds

.PHONY: layout layout-png

layout: $(CORE_GDS)

$(CORE_GDS): layout/inswing_core.py | $(VENV)/ready
	mkdir -p $(dir $@)
	$(VENV)/bin/python layout/inswing_core.py $@

# committed, so run by hand after the layout changes
layout-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/layout_png.py $(CORE_GDS) doc/inswing_core_layout.png
