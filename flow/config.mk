# Sequencer in the stock OpenROAD flow on sky130hd (flow/run_flow.py sets SEQUENCER_ROOT)

export DESIGN_NAME = inswing_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/inswing_sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/inswing_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners for repair
export SEQUENCER_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# A fixed 50 um square keeps at least one met4 and one met5 strap of the
# platform's power grid over the few dozen cells.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

export NUM_CORES = 2
