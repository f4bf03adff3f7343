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

.PHONY: all build rtl schematics array layout layout-plot plots plots-test flow model-params test typical leakage-blocks crossings rules check signoff pending clean

all: build

# ------------------------------------------------------------------ build
build: rtl schematics array layout

rtl: build/rtl/gwarm_ctrl.spice

build/rtl/gwarm_ctrl.spice: rtl/gwarm_ctrl.sv rtl/synth.tcl rtl/netlist_spice.tcl
	yosys -q -c rtl/synth.tcl

schematics:
	sh cells/netlist.sh

# The array netlist, its initial states and the macro wiring are committed.
# The build types them out again and fails if they differ.
array:
	@mkdir -p build/array
	tclsh macro/gen_array.tcl build/array
	@for file in gwarm_array.spice gwarm_array_ic.spice gwarm_array_ic_write.spice gwarm_wiring.spice; do \
	    cmp -s build/array/$$file macro/$$file || \
	        { echo "macro/$$file differs from what gen_array.tcl types out"; exit 1; }; \
	done

# Each drawn cell has a Magic script, layout/CELL.tcl, that draws it into
# build/layout/. A script removes its own old views first, so a run that
# stops early leaves no GDS.
MAGICRC      = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS = gwarm_array gwarm_colio gwarm_sense

layout:
	@command -v magic >/dev/null || { echo "layout: magic is not installed"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@test -f $(MAGICRC) || { echo "layout: $(MAGICRC) is missing; PDK_ROOT must hold ihp-sg13g2"; exit 1; }
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	    echo "magic layout/$$cell.tcl"; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/layout/magic_$$cell.log 2>&1; \
	    test -s build/layout/$$cell.gds || { echo "layout: Magic wrote no $$cell GDS; see build/layout/magic_$$cell.log"; exit 1; }; \
	    grep "^$$cell:" build/layout/magic_$$cell.log || { echo "layout: $$cell.tcl did not finish; see build/layout/magic_$$cell.log"; exit 1; }; \
	done

layout-plot: layout
	$(PYTHON_EXE) layout/plot_array.py build/layout/gwarm_array.gds doc/gwarm_array.png
	$(PYTHON_EXE) layout/plot_columns.py build/layout doc/gwarm_columns.png

# ------------------------------------------------------------------ datasheet plots
# PNGs for the datasheet from a finished sign-off run folder. PLOT_RUN names
# that run in every title, and PLOT_ONLY picks some of read,snm,write.
PLOT_PYTHON ?= python3
PLOT_BUILD  ?= build/signoff/gwarm
PLOT_RUN    ?= sign-off run in $(PLOT_BUILD)
PLOT_ONLY   ?=

plots: plots-test
	@$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || \
	    { echo "plots: matplotlib is missing for $(PLOT_PYTHON); set PLOT_PYTHON to a Python that has it"; exit 1; }
	$(PLOT_PYTHON) doc/plots.py --run "$(PLOT_RUN)" $(if $(PLOT_ONLY),--only $(PLOT_ONLY)) $(PLOT_BUILD)

# The input checks of the plot script need no matplotlib
plots-test:
	$(PLOT_PYTHON) tests/plots_test.py

# ------------------------------------------------------------------ flow
# The stock OpenROAD flow on gwarm_ctrl, into build/flow
flow:
	env -u SIGNOFF_DIR tclsh flow/run_flow.tcl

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
# The typical benches side by side, each as its own signoff sim run into
# build/typical/BENCH, so that each one reports as it ends. The minutes are
# those of one run of make typical on a fresh clone on an 8-core machine.
TYPICAL_BENCHES := pattern power read model logic

typical: build
	@rm -rf build/typical && mkdir -p build/typical
	@echo "typical: five benches at tt (1.2 V, 27 C) side by side, about 16 minutes in all"
	@echo "  pattern         checkerboard and inverse, all 16 words, 512 bits     about 16 min"
	@echo "  power           alternating reads and writes at 100 MHz             about 4 min"
	@echo "  read            word 15 read as 1 and as 0, at -40 C and 125 C      about 2 min"
	@echo "  model           block decks, real-number model and transistor read  about 4 min"
	@echo "  logic           logic bench and reset test of the model in Icarus   under 1 min"
	@echo "typical: logs in build/typical/BENCH.log; the run ends with the figures against their limits"
	@for bench in $(TYPICAL_BENCHES); do \
	    cores=1; [ $$bench = read ] && cores=2; \
	    ( signoff sim signoff/gwarm.toml $$bench --corner tt -j $$cores --out build/typical/$$bench \
	          > build/typical/$$bench.log 2>&1; \
	      status=$$?; echo $$status > build/typical/$$bench.rc; \
	      echo "typical: $$bench ended after $$((SECONDS / 60)) min $$((SECONDS % 60)) s, exit $$status" ) & \
	done; wait
	@echo "== figures at tt against the limits"
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@status=0; \
	for bench in $(TYPICAL_BENCHES); do \
	    tail -n +3 build/typical/$$bench/spec/table.md 2>/dev/null || echo "| $$bench: no table, see build/typical/$$bench.log |"; \
	    [ "$$(cat build/typical/$$bench.rc)" = 0 ] || status=1; \
	done; \
	exit $$status

# Typical parameters of the real-number model for the logic bench, from the
# model bench's run at tt
MODEL_TT := build/signoff/gwarm.sim.model/spec/model/tt/gwarm.params

model-params: build
	signoff sim signoff/gwarm.toml model --corner tt
	@test -s $(MODEL_TT) || { echo "model-params: the model bench wrote no $(MODEL_TT)"; exit 1; }
	sed '3s/.*/# (array from the extracted netlist), copied by make model-params./' $(MODEL_TT) > rtl/gwarm_tt.params

# Per-block standby current for the datasheet, at ff, 1.32 V and 125 C
leakage-blocks: build
	signoff sim signoff/gwarm.toml leakage_blocks --corner ff --at temp=125

# ------------------------------------------------------------------ layout rules
# LU.b and the wide-metal spacings on every drawn cell, measured by the
# project's own script beside the kit's DRC deck
rules:
	@mkdir -p build/logs
	@rm -f build/logs/rules.txt
	@for cell in $(LAYOUT_CELLS); do \
	    test -f build/layout/$$cell.gds || { echo "rules: build/layout/$$cell.gds is missing"; exit 1; }; \
	    $(PYTHON_EXE) layout/rules.py build/layout/$$cell.gds $$cell | tee -a build/logs/rules.txt || exit 1; \
	    tail -n 1 build/logs/rules.txt | grep -q '^rules: LU.b 0, wide-metal 0 violations$$' || \
	        { echo "rules: violations reported in $$cell"; exit 1; }; \
	done

# ------------------------------------------------------------------ corner crossings
# Shortest bench of each block once, nominal, at the crossings of the ranges.
# The configuration sits in a subfolder, so the sign-off loop never runs it.
# Each case carries its corner's temperature, because the read bench's rows
# would otherwise sweep both ends of the range.
CROSSINGS        := signoff/crossings/gwarm_crossings.toml
CROSSING_CASES   := ss_cold/-40 ff_hot_low/125 ff_wcs/-40 ss_bcs/-40
CROSSING_BENCHES := snm sense write read

crossings: build
	@rm -rf build/crossings && mkdir -p build/crossings
	@status=0; \
	for entry in $(CROSSING_CASES); do \
	    for bench in $(CROSSING_BENCHES); do echo "$${entry%/*} $$bench $${entry#*/}"; done; \
	done | xargs -P 2 -L 1 sh -c \
	    'signoff sim $(CROSSINGS) $$1 --corner $$0 --at temp=$$2 --samples 0 -j 1 \
	        --out build/crossings/$$0/$$1 > build/crossings/$$0.$$1.log 2>&1; \
	     echo $$? > build/crossings/$$0.$$1.rc'; \
	tclsh signoff/crossings/summary.tcl build/crossings \
	    "$(foreach entry,$(CROSSING_CASES),$(firstword $(subst /, ,$(entry))))" \
	    "$(CROSSING_BENCHES)" || status=1; \
	exit $$status

# ------------------------------------------------------------------ sign-off
check: build test plots-test rules signoff pending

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
