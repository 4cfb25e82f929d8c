# Livfold build, tests and sign-off

CONFIG  := signoff/livfold.toml
BUILD   := build
PYTHON  ?= python3
IVERILOG ?= iverilog -g2012 -Wall

.PHONY: all rtl test selftest signoff check clean

all: rtl

# sequencer for d_cosim
rtl: $(BUILD)/rtl/selftest.vvp

$(BUILD)/rtl/selftest.vvp: rtl/selftest.sv rtl/selftest_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -s selftest_cosim -o $@ rtl/selftest_cosim.sv rtl/selftest.sv

$(BUILD)/rtl/selftest_tb.vvp: rtl/selftest.sv tb/selftest_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s selftest_tb -o $@ tb/selftest_tb.sv rtl/selftest.sv

# unit tests
test: $(BUILD)/rtl/selftest_tb.vvp
	$(PYTHON) -m pytest -v tests

# whole-circuit self-test at the typical corner
selftest: rtl
	signoff sim $(CONFIG) selftest --corner tt

# every row at every corner
signoff: rtl
	signoff run $(CONFIG)

check: rtl test signoff

clean:
	rm -rf $(BUILD)
