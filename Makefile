# =============================================================================
# Makefile  builds every mirrorchop view from source
# =============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV     := build/venv

# Bench scripts run as python3, so the virtual environment comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists venv gain check clean

all: netlists

# Block rules that need more than a netlist
-include mk/*.mk

# -----------------------------------------------------------------------------
# Leaf netlists from xschem
# -----------------------------------------------------------------------------
# Parallel xschem runs need their own undo store and an existing ~/.xschem.

netlists: $(NETLISTS)

# xschem writes the child sheets into the core's netlist.
build/xschem/core.spice: xschem/chopper_tg.sch xschem/stage1.sch

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# -----------------------------------------------------------------------------
# Python packages of the bench scripts and tests
# -----------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Typical gain, tests and sign-off
# -----------------------------------------------------------------------------
# The project's own tests and the coupling of the drawn core first, then
# signoff on every configuration. A limits file is included by a
# configuration and is not run on its own.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

gain: all venv
	signoff sim signoff/mirrorchop.toml gain --corner tt

check: all venv
	python3 -m pytest -q tests
	$(MAKE) coupling
	@echo "Open rows and parts (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
