# ------------------------------------------------------------------
# netlist.mk  cell schematics and their xschem netlists
# ------------------------------------------------------------------

ROOT        ?= $(CURDIR)
BUILD       ?= build
PYTHON      ?= python3
XSCHEM      ?= xschem
CELL_DIR    ?= $(ROOT)/cells
XSCHEM_RC   ?= $(CELL_DIR)/xschemrc
NETLIST_DIR ?= $(BUILD)/netlist

CELL_SYMBOLS = $(CELLS:%=$(CELL_DIR)/%.sym)
NETLISTS     = $(CELLS:%=$(NETLIST_DIR)/%.spice)

# Each netlist holds its own .subckt alone, so xschem_libs {.*} keeps xschem
# from descending into child cells. Undo must stay in memory when several
# netlists run together, or some of them exit 1 with no netlist.
XSCHEM_TCL   = set top_is_subckt 1; set undo_type memory; set xschem_libs {.*}

.PHONY: netlist netlist-cells netlist-always

# ---------------------------------------------------------------- cell list

netlist-always:

netlist-cells:
	@test -n "$(strip $(CELLS))" || { echo "netlist.mk: CELLS is empty" >&2; exit 1; }

# ---------------------------------------------------------------- netlists

netlist: netlist-cells $(NETLISTS)

# Netlists are always rebuilt, so a schematic patched in a fault copy
# is never missed for its time stamp. CI runs with an empty HOME,
# and xschem needs $HOME/.xschem to exist.
$(NETLIST_DIR)/%.spice: $(CELL_DIR)/%.sch $(CELL_SYMBOLS) $(XSCHEM_RC) netlist-always
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	@test -n "$$PDK_ROOT" || { echo "netlist: PDK_ROOT is not set" >&2; exit 1; }
	@echo "xschem  $*"
	@$(XSCHEM) -n -s -q -x -r --rcfile $(abspath $(XSCHEM_RC)) --tcl '$(XSCHEM_TCL)' \
	  -o $(abspath $(@D)) -N $*.spice $(abspath $<) > $(@D)/$*.log 2>&1 \
	  || { cat $(@D)/$*.log; echo "netlist: xschem failed on $*" >&2; rm -f $@; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "netlist: xschem wrote no $@" >&2; exit 1; }
	@grep -Eqi '^\.subckt $*( |$$)' $@ \
	  || { echo "netlist: $@ holds no .subckt $*" >&2; rm -f $@; exit 1; }
