# ------------------------------------------------------------------------------
# Makefile  GWARM build, tests and sign-off
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TESTS   := $(wildcard tests/*.test)

export TMPDIR ?= /tmp

.PHONY: all build rtl schematics array layout layout-plot test typical leakage-blocks check signoff pending clean

all: build

# ------------------------------------------------------------------ build
build: rtl schematics array layout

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

# The array layout is drawn by a Magic script into build/layout/. The script
# removes the old views first, so a run that stops early leaves no GDS.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@command -v magic >/dev/null || { echo "layout: magic is not installed"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@test -f $(MAGICRC) || { echo "layout: $(MAGICRC) is missing; PDK_ROOT must hold ihp-sg13g2"; exit 1; }
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gwarm_array.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/gwarm_array.gds || { echo "layout: Magic wrote no GDS; see build/layout/magic.log"; exit 1; }
	@grep "^gwarm_array:" build/layout/magic.log

layout-plot: layout
	$(PYTHON_EXE) layout/plot_array.py build/layout/gwarm_array.gds doc/gwarm_array.png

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
