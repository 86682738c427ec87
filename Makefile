# ------------------------------------------------------------------
# Makefile  build, simulate and sign off noasettle-pga
# ------------------------------------------------------------------

ROOT   := $(CURDIR)
BUILD  := build
PYTHON ?= python3
CELLS  := bias_gen ota_core cmfb switches cap_array pga
comma  := ,

CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
GAIN   ?= 2

include mk/netlist.mk
include mk/rtl.mk
include mk/layout.mk
include mk/datasheet.mk
include mk/flow.mk
include mk/model.mk

.PHONY: all sim wake probes settle-long cffc crossings test pytest signoff clean layout layout-gds layout-folded layout-png

all: netlist cosim

# ---------------------------------------------------------------- runs

# CORNER, VDD, TEMP and GAIN pick one run of a sign-off bench. ss maps to
# the slow corner, or to slow_hot above 27 C, so both read the same models.
SIGNOFF_CONFIG := signoff/noasettle.toml
SIM_CORNER = $(strip \
  $(if $(filter tt,$(CORNER)),typical, \
  $(if $(filter ff,$(CORNER)),fast, \
  $(if $(filter ss,$(CORNER)),$(if $(shell test $(TEMP) -gt 27 && echo hot),slow_hot,slow), \
  $(error CORNER must be tt, ss or ff)))))
SIM_AT = --at vdd=$(VDD) --at temp=$(TEMP) --at gain=$(GAIN)

# one bench at the chosen point, then every figure that it printed
define sim_bench
	signoff sim $(SIGNOFF_CONFIG) $(1) --corner $(SIM_CORNER) $(2) --samples 0 --out $(BUILD)/$(1)
	@for log in $(BUILD)/$(1)/spec/$(1)/*/run.log; do \
	  echo "== $(1) $$(basename $$(dirname $$log))"; grep -E '^[a-z_0-9]+ = ' $$log; \
	done
endef

sim: netlist layout-folded
	$(call sim_bench,settle,$(SIM_AT))

wake: netlist cosim layout-folded
	$(call sim_bench,wake,$(SIM_AT) --at dvdd=$(VDD))

# device probes of the output stack, on the schematic only
probes: netlist cosim layout-folded
	$(call sim_bench,settle_probes,$(SIM_AT) --schematic)
	$(call sim_bench,wake_probes,$(SIM_AT) --at dvdd=$(VDD) --schematic)

# the settle bench after 20 us of running, at slow_hot; reported
settle-long: netlist layout-folded
	signoff sim $(SIGNOFF_CONFIG) settle_long --corner slow_hot --at gain=2 --samples 0 --out $(BUILD)/settle_long
	@grep -hE '^[a-z_0-9]+ = ' $(BUILD)/settle_long/spec/settle_long/*/run.log \
	  $(BUILD)/settle_long/spec/settle_long/*/post.log

# the kick against static kick plates, at every gain; reported
cffc: netlist layout-folded
	$(call sim_bench,cffc,--at vdd=$(VDD) --at temp=$(TEMP) --at gain=1$(comma)2$(comma)4$(comma)8)

# Each block's shortest bench at the points between the locked corners,
# outside CI; the row verdicts land in build/crossings/summary.txt.
CROSSINGS        := crossings/crossings.toml
CROSSING_CORNERS := tt_1v62_85,ss_1v62_27,ss_1v62_85_low,ff_1v62_85,ff_1v62_m20,ff_1v98_m20
crossings: netlist cosim layout-folded
	@mkdir -p $(BUILD)/crossings
	@status=0; \
	signoff sim $(CROSSINGS) settle ota_dc stability wake line_tau --corner $(CROSSING_CORNERS) \
	  --samples 0 --out $(BUILD)/crossings/corners > $(BUILD)/crossings/corners.log 2>&1 || status=1; \
	signoff sim $(CROSSINGS) noise --corner ss_1v62_85_low,tt_1v62_85 --at gain=2 \
	  --out $(BUILD)/crossings/noise > $(BUILD)/crossings/noise.log 2>&1 || status=1; \
	signoff sim $(CROSSINGS) settle_cm --corner slow,slow_hot --at gain=1,2 --at vin_cm=-0.1,0.1 \
	  --out $(BUILD)/crossings/input_cm > $(BUILD)/crossings/input_cm.log 2>&1 || status=1; \
	cat $(BUILD)/crossings/*.log | tee $(BUILD)/crossings/summary.txt; \
	for log in $(BUILD)/crossings/*/spec/*/*/run.log; do \
	  echo "== $$log"; grep -E '^[a-z_0-9]+ = ' $$log; \
	done > $(BUILD)/crossings/figures.txt; \
	exit $$status

# ---------------------------------------------------------------- tests

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist cosim
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: netlist rtl-lint rtl-test cosim cosim-test pytest signoff

clean:
	rm -rf $(BUILD) spec
