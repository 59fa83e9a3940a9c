# tusfold-adc build targets.
#   make ramp [CORNER=tt]       the main job: a full-scale ramp through the transistor converter at typical
#   make test                   every test of the project's own code (pytest)
#   make cosim                  encoder library for ngspice's d_cosim (Verilator, through vlnggen)
#   make test-encoder           encoder RTL against its equations (pytest, Icarus)
#   make dc40 | dc10 | wake | zc [CORNER=..]   the other converter benches (tusfold/bench.py)
#   make sim-NAME [CORNER=tt]   block bench benches/blocks/NAME.sp at a corner (tt, ss_cold, ff_hot, all)
#   make blocks                 every block bench at every corner (the design-review runs)
#   make signoff                the sign-off: signoff run on every configuration in signoff/

PYTHON ?= python3
NGSPICE ?= ngspice
CORNER ?= tt
BUILD := build

ENCODER_RTL := rtl/tusfold_encoder.sv rtl/tusfold_encoder_cosim.sv
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/tusfold_encoder_cosim.so

.PHONY: cosim test test-encoder ramp dc40 dc10 wake zc blocks signoff clean-cosim deps
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

cosim: $(COSIM_LIB)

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

ramp dc40 dc10 wake zc: cosim deps
	$(PYTHON) -m tusfold.bench $@ --corner $(CORNER)

blocks: cosim
	@for bench in $(BLOCK_BENCHES); do echo "== $$bench"; $(PYTHON) -m tusfold.sim benches/blocks/$$bench.sp --corner all || exit 1; done

signoff: cosim
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

sim-%: benches/blocks/%.sp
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
