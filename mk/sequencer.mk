# =============================================================================
# sequencer.mk  d_cosim library, synthesis and logic benches of the sequencer
# =============================================================================

SEQUENCER_RTL := rtl/sequencer_cosim.v rtl/sequencer.sv
SEQUENCER_DIR := build/sequencer
SEQUENCER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: sequencer sequencer_synth sequencer_bench

all: sequencer

sequencer: $(SEQUENCER_DIR)/sequencer.so

# -----------------------------------------------------------------------------
# Verilator library for d_cosim
# -----------------------------------------------------------------------------
# vlnggen names its output after the first .v argument, so the wrapper goes
# first and the library is renamed after the build.

$(SEQUENCER_DIR)/sequencer.so: $(SEQUENCER_RTL)
	@rm -rf $(SEQUENCER_DIR)/sequencer_cosim_obj_dir
	@mkdir -p $(SEQUENCER_DIR)
	cd $(SEQUENCER_DIR) && ngspice vlnggen $(SEQUENCER_RTL:%=$(CURDIR)/%) \
	  </dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $(SEQUENCER_DIR)/sequencer_cosim.so || \
	  { cat $(SEQUENCER_DIR)/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv $(SEQUENCER_DIR)/sequencer_cosim.so $@

# -----------------------------------------------------------------------------
# Synthesis check on the hd typical Liberty
# -----------------------------------------------------------------------------

SEQUENCER_SYNTH := read_slang rtl/sequencer.sv; synth -top sequencer; \
  dfflibmap -liberty $(SEQUENCER_LIB); abc -liberty $(SEQUENCER_LIB); \
  opt_clean; tee -o $(SEQUENCER_DIR)/synth_stat.txt stat -liberty $(SEQUENCER_LIB)

sequencer_synth: $(SEQUENCER_DIR)/synth.log

$(SEQUENCER_DIR)/synth.log: rtl/sequencer.sv
	@mkdir -p $(SEQUENCER_DIR)
	yosys -q -l $@.tmp -p '$(SEQUENCER_SYNTH)'
	mv $@.tmp $@

# -----------------------------------------------------------------------------
# Self-checking bench and reset test
# -----------------------------------------------------------------------------

sequencer_bench:
	python3 tools/sequencer_bench.py
