# ------------------------------------------------------------------------------
# Makefile  GWARM build, tests and sign-off
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TESTS   := $(wildcard tests/*.test)

export TMPDIR ?= /tmp
PYTHON_EXE  ?= python3

.PHONY: all build rtl schematics array test typical leakage-blocks rules check signoff pending clean

all: build

# ------------------------------------------------------------------ build
build: rtl schematics array

rtl: build/rtl/gwarm_ctrl.spice

build/rtl/gwarm_ctrl.spice: rtl/gwarm_ctrl.sv rtl/synth.tcl rtl/netlist_spice.tcl
	yosys -q -c rtl/synth.tcl

schematics:
	sh cells/netlist.sh

# The array netlist, its initial state and the macro wiring are committed.
# The build types them out again and fails if they differ.
array:
	@mkdir -p build/array
	tclsh macro/gen_array.tcl build/array
	@for file in gwarm_array.spice gwarm_array_ic.spice gwarm_wiring.spice; do \
	    cmp -s build/array/$$file macro/$$file || \
	        { echo "macro/$$file differs from what gen_array.tcl types out"; exit 1; }; \
	done

# ------------------------------------------------------------------ tests
test:
	@mkdir -p build/logs
	@status=0; \
	for suite in $(TESTS); do \
	    echo "== $$suite"; \
	    tclsh $$suite 2>&1 | tee build/logs/$$(basename $$suite).txt || status=1; \
	done; \
	cat build/logs/*.test.txt | awk '$$2 == "Total" { passed += $$5; failed += $$9; suites++ } \
	    END { printf "tests: %d passed, %d failed\n", passed, failed; if (suites == 0) exit 1 }' || status=1; \
	exit $$status

# ------------------------------------------------------------------ benches
typical: build
	signoff sim signoff/gwarm.toml pattern --corner tt
	signoff sim signoff/gwarm.toml read --corner tt

# Per-block standby current for the datasheet, at ff, 1.32 V and 125 C
leakage-blocks: build
	signoff sim signoff/gwarm.toml leakage_blocks --corner ff --at temp=125

# ------------------------------------------------------------------ layout rules
# LU.b and the wide-metal spacings on the drawn array, measured by the
# project's own script beside the kit's DRC deck
ARRAY_GDS := build/layout/gwarm_array.gds

rules:
	@mkdir -p build/logs
	@test -f $(ARRAY_GDS) || { echo "rules: $(ARRAY_GDS) is missing"; exit 1; }
	$(PYTHON_EXE) layout/rules.py $(ARRAY_GDS) gwarm_array | tee build/logs/rules.txt
	@tail -n 1 build/logs/rules.txt | grep -q '^rules: LU.b 0, wide-metal 0 violations$$' || \
	    { echo "rules: violations reported"; exit 1; }

# ------------------------------------------------------------------ sign-off
check: build test signoff pending

signoff: build
	@mkdir -p build/logs
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config 2>&1 | tee build/logs/$$(basename $$config .toml).signoff.txt || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
