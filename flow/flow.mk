# Sequencer through the stock OpenROAD flow, the command of the bench sequencer_flow

.PHONY: sequencer-flow

sequencer-flow:
	python3 flow/run_flow.py
