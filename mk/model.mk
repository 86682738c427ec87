# ------------------------------------------------------------------
# model.mk  model against the transistors at one corner
# ------------------------------------------------------------------

MODEL_DIR   := $(BUILD)/model
MODEL_TABLE  = $(MODEL_DIR)/spec/model/$(SIM_CORNER)/model.tbl

.PHONY: model-check model-table

# CORNER, VDD and TEMP pick the corner as for make sim; the run uses the
# drawn ota_core, folded as in the sign-off.
model-check: netlist layout-folded
	signoff sim $(SIGNOFF_CONFIG) model --corner $(SIM_CORNER) --samples 0 --out $(MODEL_DIR)
	@grep -E '^[a-z_0-9]+ = ' $(MODEL_DIR)/spec/model/$(SIM_CORNER)/command.log

# The committed table of the logic bench comes from a model-check run at
# the typical corner.
model-table:
	$(MAKE) model-check CORNER=tt VDD=1.8 TEMP=27
	@{ echo "# copied by make model-table from $(MODEL_DIR)/spec/model/typical/model.tbl," \
	       "commit $$(git rev-parse --short HEAD)"; \
	   cat $(MODEL_DIR)/spec/model/typical/model.tbl; } > $(ROOT)/model/tables/typical.tbl
