# drawn core: GDS from the gdstk script, and its picture for the docs

PYTHON_EXE ?= python3
CORE_GDS := build/layout/inswing_core.gds
CORE_EXTRACTED := build/extracted/inswing_core.spice
CORE_MERGED := build/extracted/inswing_core.merged.spice

.PHONY: layout layout-png

layout: $(CORE_GDS) $(CORE_MERGED)

$(CORE_GDS): layout/inswing_core.py | $(VENV)/ready
	mkdir -p $(dir $@)
	$(VENV)/bin/python layout/inswing_core.py $@

# Magic's extraction of the core, as signoff makes it, with its parallel fingers merged for the
# whole amplifier's benches (signoff/inswing.toml); the core's own configuration keeps Magic's
$(CORE_EXTRACTED): $(CORE_GDS) signoff/inswing_core.toml circuits/inswing_core.spice
	signoff extract signoff/inswing_core.toml inswing_core

$(CORE_MERGED): $(CORE_EXTRACTED) layout/merge_parallel.py | $(VENV)/ready
	$(VENV)/bin/python layout/merge_parallel.py $(CORE_EXTRACTED) $@

# committed, so run by hand after the layout changes
layout-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/layout_png.py $(CORE_GDS) doc/inswing_core_layout.png
