# tusfold-adc build targets.
#   make ramp [CORNER=tt]       the main job: a full-scale ramp through the transistor converter at typical
#   make test                   every test of the project's own code (pytest)
#   make cosim                  encoder library for ngspice's d_cosim (Verilator, through vlnggen)
#   make test-encoder           encoder RTL against its equations (pytest, Icarus)
#   make dc40 | dc10 | wake | zcnom [CORNER=..]   the other converter benches (tusfold/bench.py)
#   make zc [CORNER=tt] [SEED=1]    fine-crossing sigma: one mismatch sample against its mismatch-free twin
#   make sine [CORNER=tt]       4.9 MHz full-scale sine at 40 MS/s; recorded in doc/records/sine_CORNER.txt
#   make sine10 [CORNER=tt]     the same at 10 MS/s (MODE=0); recorded in doc/records/sine10_CORNER.txt
#   make dc40mm [SAMPLES=10]    the 16 DC inputs at 40 MS/s with mismatch, seeds 1..SAMPLES; recorded in
#                               doc/records/dc40mm_CORNER.txt
#   make skew [CORNER=tt]       coarse/fine skew on a steady 4.9 MHz sine, both modes (scripts/skew.py; all for
#                               every locked corner); recorded in doc/records/skew_CORNER.txt
#   make clatch-offset [SAMPLES=30]  the coarse latch's offset over mismatch samples, alone (scripts/clatch_offset.py);
#                               recorded in doc/records/clatch_offset_CORNER.txt
#   make mismatch-budget        the front end's mismatch by block group (scripts/mismatch_budget.py, 6 seeds, tt)
#   make sim-NAME [CORNER=tt]   block bench benches/blocks/NAME.sp at a corner (tt, ss_cold, ff_hot, all; a crossed
#                               corner of tusfold/sim.py, or crossed for all of them)
#   make blocks                 every block bench at every corner (the design-review runs)
#   make crossed [JOBS=2]       every block bench at each crossed corner, JOBS runs at a time (outside CI);
#                               recorded in doc/records/crossed_corners.txt
#   make layout                 the drawn core: build/gds/core.gds and doc/core_layout.png (layout/core.py, KLayout)
#   make extract                the drawn core extracted (signoff extract, Magic) and its fingers merged into one
#                               instance a device (scripts/merge_fingers.py): build/extracted/core.merged.spice
#   make signoff                the sign-off: signoff run on every configuration in signoff/

PYTHON ?= python3
NGSPICE ?= ngspice
CORNER ?= tt
SEED ?= 1
SAMPLES ?= 10
JOBS ?= 2
RECORDS ?= doc/records
BUILD := build

ENCODER_RTL := rtl/tusfold_encoder.sv rtl/tusfold_encoder_cosim.sv
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/tusfold_encoder_cosim.so

.PHONY: clatch-offset layout extract cosim test test-encoder ramp dc40 dc10 wake zc zcnom sine sine10 dc40mm blocks signoff clean-cosim deps skew mismatch-budget
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

cosim: $(COSIM_LIB)

# The drawn core. klayout -zz runs layout/core.py with the kit's PCell library; the PNG is committed.
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_SCH := cells/core.sp cells/ladder.sp cells/preamp.sp
layout: $(BUILD)/gds/core.gds
$(BUILD)/gds/core.gds: layout/core.py
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_ENV) klayout -zz -rd out=$@ -rd png=doc/core_layout.png -r layout/core.py
	test -s $@

# Magic's extraction through signoff extract (the match against cells/core.sp runs with it), then one
# instance a drawn device: the netlist that signoff/tusfold.toml and signoff/tusfold_core.toml simulate.
extract: $(BUILD)/extracted/core.merged.spice
$(BUILD)/extracted/core.merged.spice: $(BUILD)/gds/core.gds $(CORE_SCH) scripts/merge_fingers.py
	rm -f $(BUILD)/extracted/core.spice
	signoff extract -D core_netlist= signoff/tusfold_core.toml core
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/core.spice $@

# vlnggen names the library after the first *.v source, so the sources are copied as .v and
# Verilator is told that .v is SystemVerilog. Rebuilt from source whenever the RTL changes.
$(COSIM_LIB): $(ENCODER_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/tusfold_encoder_cosim.sv $(COSIM_DIR)/tusfold_encoder_cosim.v
	cp rtl/tusfold_encoder.sv $(COSIM_DIR)/tusfold_encoder.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen +systemverilogext+v tusfold_encoder_cosim.v tusfold_encoder.v > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }

# Python packages the project imports (requirements.txt), installed once per build folder.
deps: $(BUILD)/.deps
$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test-encoder: deps
	$(PYTHON) -m pytest -q tests/test_encoder.py

test: deps
	$(PYTHON) -m pytest -q tests

ramp dc40 dc10 wake zcnom: cosim deps extract
	$(PYTHON) -m tusfold.bench $@ --corner $(CORNER)

zc: cosim deps extract
	$(PYTHON) -m tusfold.bench zc --corner $(CORNER) --seed $(SEED)

# Recorded runs (too long for CI, or at a corner CI does not run them at): $(call record,NAME,COMMAND[,FIGURE])
# runs COMMAND, keeps its whole output in build/records/NAME_CORNER.log and writes $(RECORDS)/NAME_CORNER.txt
# with the bench, corner, view, source, status and figures (a failure too), and FIGURE's largest value over
# the seeds where COMMAND runs several; the target fails with the run.
define record
	@mkdir -p $(RECORDS) $(BUILD)/records
	@log=$(BUILD)/records/$(1)_$(CORNER).log; out=$(RECORDS)/$(1)_$(CORNER).txt; status=0; \
	( $(2) ) > $$log 2>&1 || status=$$?; \
	{ echo "# $$out: written by 'make $(1) CORNER=$(CORNER)' (Makefile); do not edit"; \
	  echo 'command: $(strip $(2))'; \
	  echo "bench: $(1) (tusfold/bench.py)"; \
	  echo "corner: $(CORNER)"; \
	  echo "view: the drawn core extracted (build/extracted/core.merged.spice), the other blocks schematic (cells/*.sp), encoder RTL through d_cosim"; \
	  echo "source: commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- cells rtl tusfold 2>/dev/null || echo ', with changes in cells, rtl or tusfold not yet committed')"; \
	  echo "date: $$(date -u +%Y-%m-%d)"; \
	  if [ $$status = 0 ]; then echo "status: passed"; \
	  else echo "status: FAILED (exit $$status): $$(grep -h ' failed' $$log | tail -1)"; fi; \
	  echo "figures:"; grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $$log || echo "(none)"; \
	  if [ -n "$(3)" ]; then echo "largest over the seeds:"; \
	    awk -F' = ' '$$1 == "$(3)" { if (n == 0 || $$2 + 0 > m) m = $$2 + 0; n++ } \
	      END { if (n) print "$(3) = " m " (" n " seeds)"; else print "$(3): none" }' $$log; fi; \
	} > $$out; \
	cat $$log; echo "recorded in $$out"; exit $$status
endef

sine: cosim deps extract
	$(call record,sine,$(PYTHON) -m tusfold.bench sine --corner $(CORNER))

sine10: cosim deps extract
	$(call record,sine10,$(PYTHON) -m tusfold.bench sine10 --corner $(CORNER))

dc40mm: cosim deps extract
	$(call record,dc40mm,st=0; for s in $$(seq 1 $(SAMPLES)); do echo "seed = $$s"; $(PYTHON) -m tusfold.bench dc40mm --corner $(CORNER) --seed $$s || st=1; done; exit $$st,worst_err_lsb)

# Coarse/fine skew through tusfold.sim, which writes every run's status and figures to a record; CORNER=all runs
# the three locked corners, three at a time.
skew: deps extract
	$(PYTHON) -m tusfold.sim --script scripts/skew.py --corner $(CORNER) --jobs 3 --out $(BUILD)/skew \
		--record $(RECORDS)/skew_$(CORNER).txt

clatch-offset: deps
	@mkdir -p $(RECORDS)
	{ echo "# $(RECORDS)/clatch_offset_$(CORNER).txt: written by 'make clatch-offset CORNER=$(CORNER) SAMPLES=$(SAMPLES)' (scripts/clatch_offset.py); do not edit"; \
	  echo "view: schematic (cells/clatch.sp), one latch alone; source: commit $$(git rev-parse --short HEAD)"; \
	  $(PYTHON) scripts/clatch_offset.py --corner $(CORNER) --samples $(SAMPLES) --jobs $(JOBS); } > $(BUILD)/clatch_offset.txt
	mv $(BUILD)/clatch_offset.txt $(RECORDS)/clatch_offset_$(CORNER).txt

mismatch-budget: deps
	$(PYTHON) scripts/mismatch_budget.py --seeds 6 --corner tt

blocks: cosim extract
	@for bench in $(BLOCK_BENCHES); do echo "== $$bench"; $(PYTHON) -m tusfold.sim benches/blocks/$$bench.sp --corner all || exit 1; done

# Block benches at the crossed project corners (CROSSED in tusfold/sim.py: not locked, no sign-off row), JOBS ngspice
# runs at a time; every run's status and printed figures, failures too, go to $(RECORDS)/crossed_corners.txt, and the target
# fails if any run did. skew.sp runs through scripts/skew.py, which forms its figures from the deck's outputs; finepath
# is left out (skew measures the coarse/fine timing in its place).
.PHONY: crossed
CROSSED_BENCHES := $(filter-out finepath skew,$(BLOCK_BENCHES))
crossed: cosim deps extract
	$(PYTHON) -m tusfold.sim $(CROSSED_BENCHES:%=benches/blocks/%.sp) --script scripts/skew.py --corner crossed --jobs $(JOBS) \
		--out $(BUILD)/crossed --record $(RECORDS)/crossed_corners.txt

signoff: cosim extract
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

sim-%: benches/blocks/%.sp extract
	$(PYTHON) -m tusfold.sim $< --corner $(CORNER)

sim-cosim: $(COSIM_LIB)

clean-cosim:
	rm -rf $(COSIM_DIR)

# The encoder's sign-off benches (also run by signoff as enc_tb and enc_flow):
#   make enc-tb                 self-checking Icarus bench with the reset test (build/enc_tb)
#   make enc-flow               the stock sg13g2 OpenROAD flow, slow and fast corners (build/enc_flow)
.PHONY: enc-tb enc-flow
enc-tb:
	scripts/enc_tb.sh

enc-flow:
	flow/enc_flow.sh
