# Livfold build, tests and sign-off

CONFIG  := signoff/livfold.toml
BUILD   := build
PYTHON  ?= python3
IVERILOG ?= iverilog -g2012 -Wall

.PHONY: all rtl test selftest signoff check clean layout crossings mismatch model logic flow selftest-record plots

all: rtl

# sequencer for d_cosim
rtl: $(BUILD)/rtl/selftest.vvp

$(BUILD)/rtl/selftest.vvp: rtl/selftest.sv rtl/selftest_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -s selftest_cosim -o $@ rtl/selftest_cosim.sv rtl/selftest.sv

$(BUILD)/rtl/selftest_tb.vvp: rtl/selftest.sv tb/selftest_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s selftest_tb -o $@ tb/selftest_tb.sv rtl/selftest.sv

# drawn core from the kit's device generators
# The old GDS is removed first, because Magic can end a failed script without an error code.
layout:
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/ldo_core.gds
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_core.tcl </dev/null
	test -s $(BUILD)/layout/ldo_core.gds

# unit tests, with pytest in build/venv
test: $(BUILD)/rtl/selftest_tb.vvp $(BUILD)/venv/bin/pytest
	$(BUILD)/venv/bin/python -m pytest -v tests

$(BUILD)/venv/bin/pytest:
	test -x $(BUILD)/venv/bin/python || $(PYTHON) -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install -q pytest

# whole-circuit self-test at the typical corner, on the extracted core
selftest: rtl layout
	signoff sim $(CONFIG) selftest --corner tt

# model against the transistors, sequencer benches and flow, one at a time while working
model: layout
	signoff sim $(CONFIG) model --corner tt

logic:
	tb/logic.sh

flow:
	flow/run.sh

# every row at every corner, then the drawn core on its own
signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/ldo_core.toml

check: rtl test layout signoff

clean:
	rm -rf $(BUILD)

# crossings and mismatch records, outside CI
# The signoff calls run one after another, each with at most SWEEP_CORES simulations at once,
# because the machine is shared. Neither target may run beside the other.
SWEEPS           := $(BUILD)/sweeps
SWEEP_CORES      ?= 2
CROSSING_CONFIG  := sweeps/crossings.toml
CROSSINGS        := slow_cold fast_hot_low_supply slow_passives_low fast_passives_high
LEG_CROSSINGS    := cold_passives_low hot_passives_high
BLOCK_BENCHES    := iq step loop startup dc legs selftest
MISMATCH_CORNERS := tt slow fast
MISMATCH_SAMPLES := 100

crossings: rtl
	rm -rf $(SWEEPS)/crossings
	mkdir -p $(SWEEPS)/crossings
	for corner in $(CROSSINGS) $(LEG_CROSSINGS); do \
	    benches="$(BLOCK_BENCHES)"; \
	    case " $(LEG_CROSSINGS) " in *" $$corner "*) benches=legs ;; esac; \
	    echo "crossings: $$benches at $$corner"; \
	    signoff sim $(CROSSING_CONFIG) $$benches --corner $$corner --schematic --samples 0 -j $(SWEEP_CORES) \
	        --out $(SWEEPS)/crossings/$$corner > $(SWEEPS)/crossings/$$corner.txt 2>&1; \
	    cat $(SWEEPS)/crossings/$$corner.txt; \
	done
	$(PYTHON) sweeps/record.py crossings --config $(CROSSING_CONFIG) --runs $(SWEEPS)/crossings \
	    --corners $(CROSSINGS) $(LEG_CROSSINGS) --command "make crossings" --output doc/crossings.rst

mismatch:
	rm -rf $(SWEEPS)/mismatch
	mkdir -p $(SWEEPS)/mismatch
	for corner in $(MISMATCH_CORNERS); do \
	    echo "mismatch: dc at $$corner, $(MISMATCH_SAMPLES) samples"; \
	    signoff sim $(CONFIG) dc --corner $$corner --schematic --samples $(MISMATCH_SAMPLES) -j $(SWEEP_CORES) \
	        --out $(SWEEPS)/mismatch/$$corner > $(SWEEPS)/mismatch/$$corner.txt 2>&1; \
	    cat $(SWEEPS)/mismatch/$$corner.txt; \
	done
	$(PYTHON) sweeps/record.py mismatch --config $(CONFIG) --runs $(SWEEPS)/mismatch \
	    --corners $(MISMATCH_CORNERS) --command "make mismatch" --output doc/mismatch.rst

# self-test record on the real-number model, outside CI
selftest-record:
	$(PYTHON) sweeps/selftest_record.py --jobs $(SWEEP_CORES) --build $(SWEEPS)/selftest_record \
	    --command "make selftest-record" --output doc/selftest_record.rst

# datasheet curves from bench runs on the extracted core, outside CI
plots: rtl layout
	test -x $(BUILD)/venv/bin/python || $(PYTHON) -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/python -c "import matplotlib" 2>/dev/null || $(BUILD)/venv/bin/pip install -q matplotlib
	$(BUILD)/venv/bin/python doc/plots.py
