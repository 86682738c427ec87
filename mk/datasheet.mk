# ------------------------------------------------------------------
# datasheet.mk  plot runs and the datasheet
# ------------------------------------------------------------------

DATASHEET_DIR  := $(BUILD)/datasheet
SIGNOFF_RUNS   ?= $(BUILD)/signoff
DATASHEET_RUNS := datasheet-thd datasheet-settle datasheet-noise datasheet-wake

.PHONY: datasheet datasheet-runs $(DATASHEET_RUNS)

# ---------------------------------------------------------------- plot runs

# one signoff sim at the typical corner, its log beside its folder
define datasheet_sim
	@echo "signoff sim  $(1) -> $(DATASHEET_DIR)/$(2)"
	@signoff sim $(SIGNOFF_CONFIG) $(1) --corner typical --samples 0 $(3) \
	  --out $(DATASHEET_DIR)/$(2) > $(DATASHEET_DIR)/$(2).log 2>&1 \
	  || { tail -n 20 $(DATASHEET_DIR)/$(2).log; echo "datasheet: $(1) failed" >&2; exit 1; }
endef

datasheet-thd:
	$(call datasheet_sim,thd,thd,--at gain=2)

datasheet-settle:
	$(call datasheet_sim,plot_settle,settle,--at gain=1$(comma)2$(comma)4$(comma)8)

# The device groups of the noise shares need the schematic's names.
datasheet-noise:
	$(call datasheet_sim,noise,noise,--at gain=2 --schematic)

datasheet-wake:
	$(call datasheet_sim,plot_wake,wake,--at gain=2)

# The longest run is listed first, so two jobs finish close together.
datasheet-runs:
	@rm -rf $(DATASHEET_DIR)
	@mkdir -p $(DATASHEET_DIR)
	$(MAKE) --no-print-directory -j 2 $(DATASHEET_RUNS)

# ---------------------------------------------------------------- datasheet

datasheet: netlist cosim layout-gds layout-folded
	$(MAKE) --no-print-directory datasheet-runs
	$(PYTHON) tools/datasheet.py $(SIGNOFF_RUNS)/noasettle $(SIGNOFF_RUNS)/ota_core \
	  --plots $(DATASHEET_DIR) --out doc/datasheet.md --figures doc/datasheet
