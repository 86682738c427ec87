# ------------------------------------------------------------------
# layout.mk  drawn OTA core, its checks and its picture
# ------------------------------------------------------------------

LAYOUT_DIR    ?= $(BUILD)/layout
LAYOUT_SCRIPT := $(ROOT)/layout/ota_core.tcl
LAYOUT_GDS    := $(LAYOUT_DIR)/ota_core.gds
LAYOUT_PNG    := doc/ota_core_layout.png
MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# ---------------------------------------------------------------- drawing

# Magic would load an old ota_core.mag into the script, so none is kept.
# Magic stays at its prompt after a script error, so stdin is closed and
# the GDS is checked for.
layout-gds:
	@test -n "$$PDK_ROOT" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_GDS) $(LAYOUT_DIR)/*.mag
	@echo "magic  ota_core"
	@cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(LAYOUT_SCRIPT) \
	  < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $(LAYOUT_GDS) || { tail -n 20 $(LAYOUT_DIR)/magic.log; echo "layout: no $(LAYOUT_GDS)" >&2; exit 1; }
	@grep -h "^ota_core:" $(LAYOUT_DIR)/magic.log

# ---------------------------------------------------------------- folded

# The stage's benches simulate the core from Magic's extraction (signoff
# extract, capacitance only) with its identical parallel fingers folded
# into one instance each, which simulates exactly as the fingers do in
# half the time of the stage benches. signoff checks the folded netlist
# against the schematic and Magic's capacitance (extracted in
# signoff/noasettle.toml).
LAYOUT_EXTRACTED := $(BUILD)/extracted/ota_core.spice
LAYOUT_FOLDED    := $(BUILD)/extracted/ota_core.folded.spice

layout-folded: layout-gds netlist
	@rm -f $(LAYOUT_EXTRACTED) $(LAYOUT_FOLDED)
	@signoff extract signoff/ota_core.toml ota_core
	@test -s $(LAYOUT_EXTRACTED) || { echo "layout: signoff extract wrote no $(LAYOUT_EXTRACTED)" >&2; exit 1; }
	@$(PYTHON) $(ROOT)/tools/fold_parallel.py $(LAYOUT_EXTRACTED) $(LAYOUT_FOLDED)

# ---------------------------------------------------------------- checks

layout: layout-gds netlist
	signoff run -j 1 signoff/ota_core.toml

# ---------------------------------------------------------------- picture

layout-png: layout-gds
	$(PYTHON_EXE) $(ROOT)/layout/ota_core_png.py $(LAYOUT_GDS) $(LAYOUT_PNG) 800

# ---------------------------------------------------------------- sign-off

# Both configurations read the drawn core, the stage's folded.
signoff: layout-gds layout-folded
