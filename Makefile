# ------------------------------------------------------------------
# Makefile  build, simulate and sign off noasettle-pga
# ------------------------------------------------------------------

ROOT   := $(CURDIR)
BUILD  := build
PYTHON ?= python3
CELLS  := bias_gen ota_core cmfb switches cap_array pga

CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
GAIN   ?= 2

include mk/netlist.mk
include mk/rtl.mk
include mk/layout.mk

.PHONY: all cells sim wake cffc test pytest signoff junctions-check clean layout layout-gds layout-schematic layout-png

all: netlist cosim

# ---------------------------------------------------------------- cells

cells:
	$(PYTHON) cells/generate.py
	$(PYTHON) tools/junctions.py cells/bias_gen.cir cells/ota_core.cir cells/cmfb.cir

junctions-check:
	$(PYTHON) tools/junctions.py --check cells/*.cir

# ---------------------------------------------------------------- runs

sim: netlist
	$(PYTHON) tools/run_stage.py sim --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --gain $(GAIN)

wake: netlist cosim
	$(PYTHON) tools/run_stage.py wake --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --gain $(GAIN)

# The kick against a stage with static kick plates, at every gain; reported
cffc: netlist
	@status=0; for gain in 1 2 4 8; do \
	  $(PYTHON) tools/run_stage.py cffc --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --gain $$gain \
	    || status=1; \
	done; exit $$status

# ---------------------------------------------------------------- tests

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist cosim
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: schematics-check junctions-check netlist netlist-check rtl-lint rtl-test cosim cosim-test pytest signoff

clean:
	rm -rf $(BUILD) spec
