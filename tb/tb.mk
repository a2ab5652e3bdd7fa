# Sequencer testbench and reset test in Icarus, the commands of the benches sequencer_bench and sequencer_reset

SEQUENCER_TB_OUT ?= build/tb
SEQUENCER_TB_CELLS := -l $(SEQUENCER_KIT)/verilog/primitives.v -l $(SEQUENCER_KIT)/verilog/sky130_fd_sc_hd.v

# Compiled afresh on every call, so a run always sees the RTL as it stands.
# The figure line must be there, or the target fails.
define SEQUENCER_TB_RUN
	mkdir -p $(SEQUENCER_TB_OUT)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s $(1) -o $(SEQUENCER_TB_OUT)/$(1).vvp tb/$(1).sv $(SEQUENCER_RTL) \
		$(SEQUENCER_TB_CELLS)
	vvp -n $(SEQUENCER_TB_OUT)/$(1).vvp > $(SEQUENCER_TB_OUT)/$(1).log; status=$$?; \
		cat $(SEQUENCER_TB_OUT)/$(1).log; test $$status -eq 0
	grep -Eq '^$(2) = [0-9]+$$' $(SEQUENCER_TB_OUT)/$(1).log
endef

.PHONY: sequencer-bench sequencer-reset

sequencer-bench:
	$(call SEQUENCER_TB_RUN,sequencer_tb,failures)

sequencer-reset:
	$(call SEQUENCER_TB_RUN,sequencer_reset_tb,unknown_outputs)
