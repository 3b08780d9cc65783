# =============================================================================
# layout.mk  Magic layout of the core and its coupling check
# =============================================================================

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout coupling

all: layout

layout: $(LAYOUT_DIR)/core.gds

# -----------------------------------------------------------------------------
# GDS from the Magic script
# -----------------------------------------------------------------------------
# Magic runs in the build folder with its own HOME, so that no user startup
# file is read and the generated device cells stay out of the source tree.

$(LAYOUT_DIR)/core.gds: layout/core.tcl
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	cd $(LAYOUT_DIR) && HOME=$(CURDIR)/$(LAYOUT_DIR) magic -dnull -noconsole \
	  -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl </dev/null >magic.log 2>&1 || \
	  { cat magic.log; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/magic.log; echo "magic wrote no GDS"; exit 1; }
	@grep '^core:' $(LAYOUT_DIR)/magic.log

# -----------------------------------------------------------------------------
# Clock and output coupling to the virtual grounds
# -----------------------------------------------------------------------------
# signoff writes the flat extracted netlist that its own checks simulate.

coupling: $(LAYOUT_DIR)/core.gds build/xschem/core.spice venv
	signoff extract signoff/core.toml core
	python3 tools/coupling.py build/extracted/core.spice
