# =============================================================================
# offset.mk  offset runs on a seed set of the project's own
# =============================================================================
# Both duty edges of the port table at the three corners and the slow hot
# crossing, 30 samples each, with the core extracted. Outside CI; the runs
# are recorded with their seed.

OFFSET_SEED    ?= 4242
OFFSET_CORNERS ?= tt,ss_cold,ff_hot,ss_hot
OFFSET_JOBS    ?= 8

.PHONY: offset_seeds offset_split

offset_seeds: all venv
	signoff sim benches/curves/offset.toml offset --corner $(OFFSET_CORNERS) -j $(OFFSET_JOBS) \
	  --samples 30 --seed $(OFFSET_SEED) --at clock_high=10.014u,9.986u \
	  --out build/offset_seeds/$(OFFSET_SEED)

# The offset of ten samples at ss_cold split into its terms: the other duty
# edge, a 25 kHz clock and a 10 Ohm bridge against the base run.
SPLIT := build/offset_split/$(OFFSET_SEED)
SPLIT_RUN = signoff sim benches/curves/offset.toml $(1) --corner ss_cold --samples 10 \
  --seed $(OFFSET_SEED) --out $(SPLIT)/$(2)

offset_split: all venv
	$(call SPLIT_RUN,offset,base)
	$(call SPLIT_RUN,offset,duty) --at clock_high=9.986u
	$(call SPLIT_RUN,offset_slow_clock,slow)
	$(call SPLIT_RUN,offset,source) --at rarm=5
	python3 tools/offset_split.py $(SPLIT)/base $(SPLIT)/duty $(SPLIT)/slow $(SPLIT)/source
