PYTHON ?= python3
JOBS ?= $(shell nproc)
CELLS := kapri_c2_1 kapri_mc2_1 kapri_isinv_1 kapri_hqlat_1
MODEL_CELLS := $(CELLS)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kapri_double.lef
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIB := $(CORNERS:%=build/lib/kapri_%.lib)
VERILOG := $(MODEL_CELLS:%=build/verilog/%.v)
SOURCES := $(wildcard kapri/pcells/*.py kapri/cells/*.py)
CHARACTERISE := $(wildcard kapri/characterise/*.py) kapri/spice.py
BLOCK_SOURCES := $(wildcard block/*.v block/*.sdc block/*.mk block/*.tcl)
BLOCK_RESULTS := build/block/flow/results/ihp-sg13g2/kapri_block/base
COMMA := ,
CPU = /usr/bin/time -a -o build/cpu.txt -f "$(1) %U %S %e"

export PYTHONPATH := $(CURDIR)
export JOBS

.PHONY: all setup setup-build views gds lef extract lib verilog block block-report update-views test own-checks pinaccess railclear bench-mc2 bench-keeper bench-latch bench-write bench-retention characterise-check upset-models upset-compare upset-hqlat recognise-extracted upset-benchmark strike-qcrit strike-sets signoff pending budget check clean

all: setup-build
	@$(MAKE) --no-print-directory views

views: gds lef lib verilog

# SET-UP
# The machine brings the EDA tools, the PDK, ORFS and signoff, so those are only
# looked for. Missing Debian commands (package named as the command) and the
# PyPI packages of requirements.txt are installed, which needs root for apt-get.
BUILD_TOOLS := signoff magic netgen ngspice
CHECK_TOOLS := klayout openroad yosys
DEBIAN_COMMANDS := patch /usr/bin/time

setup-build:
	@for tool in $(BUILD_TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@[ -d "$${PDK_ROOT:-/nonexistent}/ihp-sg13g2" ] || { echo "PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
	@$(PYTHON) -c "import klayout.db" || { echo "$(PYTHON) has no klayout module" >&2; exit 1; }

setup: setup-build
	@for tool in $(CHECK_TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@[ -f "$${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
	@missing=""; for tool in $(DEBIAN_COMMANDS); do command -v $$tool >/dev/null || missing="$$missing $${tool##*/}"; done; \
	if [ -n "$$missing" ]; then \
		[ "$$(id -u)" = 0 ] || { echo "missing Debian packages:$$missing (apt-get needs root)" >&2; exit 1; }; \
		echo "installing Debian packages:$$missing"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

gds: $(GDS)

lef: $(LEF)

extract: build/extracted/.done

lib: $(LIB)

verilog: $(VERILOG)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m kapri.cells -o build/gds $*

build/lef/%.lef: build/gds/%.gds cells/%.spice kapri/lef.py
	@mkdir -p build/lef
	$(PYTHON) -m kapri.lef $< cells/$*.spice -o $@

build/lef/kapri_double.lef: kapri/lef.py
	@mkdir -p build/lef
	$(PYTHON) -m kapri.lef --site -o $@

# One extraction serves every cell, and one characterisation run every
# corner, so each writes a stamp that the files depend on.
build/extracted/.done: $(GDS) $(CELLS:%=cells/%.spice) signoff/kapri.toml
	signoff extract signoff/kapri.toml
	@touch $@

$(LIB): build/lib/.done

build/lib/.done: build/extracted/.done $(LEF) $(CHARACTERISE)
	$(PYTHON) -m kapri.characterise --lef build/lef -o build/lib
	@touch $@

$(VERILOG): build/verilog/.done

build/verilog/.done: build/lib/kapri_typ_1p20V_25C.lib kapri/verilog.py
	$(PYTHON) -m kapri.verilog $< -o build/verilog
	@touch $@

# THE ROUTED BLOCK
# ORFS runs in its own make, with none of this one's flags, in build/block/flow;
# the final views are copied to build/block. NUM_CORES is the machine's (nproc
# follows taskset), and the configuration fixes the router's seed, OR_SEED.
block: build/block/6_final.gds

build/block/6_final.gds: $(GDS) $(LEF) $(LIB) $(BLOCK_SOURCES)
	rm -rf build/block
	mkdir -p build/block/flow
	cd build/block/flow && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS $(notdir $(MAKE)) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk KAPRI=$(CURDIR) NUM_CORES=$$(nproc) > ../flow.log 2>&1 \
		|| { tail -40 ../flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.v build/block/
	cp $(BLOCK_RESULTS)/6_final.gds build/block/6_final.gds

# rows, orientations, Metal2 track offsets, via stacks and neighbours of the row cells
block-report: block
	$(PYTHON) -m kapri.blockplace build/block/6_final.def --cells $(subst $(eval) ,$(COMMA),$(CELLS)) \
		--lef $(LEF) $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef -o build/block/placement.txt

update-views: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# TESTS AND OWN CHECKS
# tests marked extracted read build/extracted and run with the own checks
test:
	$(PYTHON) -m pytest -q -m "not extracted" tests

own-checks: pinaccess railclear bench-mc2 bench-keeper bench-latch bench-write bench-retention characterise-check upset-models recognise-extracted upset-compare

railclear: gds
	$(PYTHON) -m kapri.railclear $(GDS)

pinaccess: gds
	$(PYTHON) -m kapri.pinaccess --schematics cells $(GDS)

bench-mc2:
	$(PYTHON) benches/mc2_levels.py

bench-keeper: extract
	$(PYTHON) benches/keeper.py

# the latch benches run on the extracted netlist
bench-latch: extract
	$(PYTHON) benches/latch_function.py --netlist extracted

bench-write: extract
	$(PYTHON) benches/write.py --netlist extracted

bench-retention: extract
	$(PYTHON) benches/retention.py --netlist extracted

characterise-check: lib
	$(PYTHON) benches/characterise_check.py

# The paper models are logic with no netlist, and signoff's spec table reads
# figures of extracted cells, so their locked rows are judged here.
upset-models:
	$(PYTHON) -m kapri.upset models --limits tests/fixtures/hqnut_paper_results.toml

recognise-extracted: extract
	$(PYTHON) -m pytest -q -m extracted tests

# the extracted latch, folded, against the hand model of the paper
upset-compare: extract
	$(PYTHON) -m kapri.upset compare build/extracted/kapri_hqlat_1.spice --cell kapri_hqlat_1 --hold CLK=0 \
		--model tests/cases/upset/hqnut.txt --rename qn=Q

# the command of bench upset_hqlat, which signoff runs once on its own extraction
upset-hqlat: extract
	$(PYTHON) -m kapri.upset netlist build/extracted/kapri_hqlat_1.spice --cell kapri_hqlat_1 --hold CLK=0 --reverse

upset-benchmark:
	$(PYTHON) -m kapri.upset benchmark

# STRIKE BENCHES
# signoff runs both at each locked corner; these targets run one corner by hand.
CORNER ?= typ_1p20V_25C

strike-qcrit: extract
	$(PYTHON) -m kapri.strike qcrit build/extracted/kapri_hqlat_1.spice --corner $(CORNER)

strike-sets: extract
	$(PYTHON) -m kapri.strike sets build/extracted/kapri_hqlat_1.spice --corner $(CORNER)

# SIGN-OFF
# kapri.toml signs off the library at the two locked corners; kapri_fast.toml
# checks the fast Liberty, which no locked corner covers (fresh review F2).
signoff: views block
	signoff run signoff/kapri.toml
	signoff run signoff/kapri_fast.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

budget:
	@echo "CPU seconds of each step (step user system wall):"
	@for file in build/install.txt build/cpu.txt; do if [ -f $$file ]; then cat $$file; fi; done

check: setup
	@mkdir -p build
	@rm -f build/cpu.txt
	$(call CPU,unit-tests) $(MAKE) --no-print-directory test
	$(call CPU,views) $(MAKE) --no-print-directory -B views
	$(call CPU,block) $(MAKE) --no-print-directory block
	$(call CPU,own-checks) $(MAKE) --no-print-directory own-checks block-report
	@$(MAKE) --no-print-directory pending
	$(call CPU,signoff) signoff run signoff/kapri.toml
	$(call CPU,signoff-fast) signoff run signoff/kapri_fast.toml
	@$(MAKE) --no-print-directory budget

clean:
	rm -rf build
