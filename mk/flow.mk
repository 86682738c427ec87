# ------------------------------------------------------------------
# flow.mk  sequencer through the OpenROAD flow
# ------------------------------------------------------------------

FLOW_DIR ?= $(BUILD)/flow

.PHONY: flow

flow:
	bash $(ROOT)/flow/run.sh $(FLOW_DIR)
