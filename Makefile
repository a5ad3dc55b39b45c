PYTHON ?= python3
JOBS ?= $(shell nproc)
CELLS := kapri_c2_1 kapri_mc2_1 kapri_isinv_1
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kapri_double.lef
SOURCES := $(wildcard kapri/pcells/*.py kapri/cells/*.py)
CPU = /usr/bin/time -a -o build/cpu.txt -f "$(1) %U %S %e"

export PYTHONPATH := $(CURDIR)
export JOBS

.PHONY: all views gds lef update-views test own-checks pinaccess railclear bench-mc2 bench-keeper signoff pending budget check clean

all: views

views: gds lef

gds: $(GDS)

lef: $(LEF)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m kapri.cells -o build/gds $*

build/lef/%.lef: build/gds/%.gds cells/%.spice kapri/lef.py
	@mkdir -p build/lef
	$(PYTHON) -m kapri.lef $< cells/$*.spice -o $@

build/lef/kapri_double.lef: kapri/lef.py
	@mkdir -p build/lef
	$(PYTHON) -m kapri.lef --site -o $@

update-views: lef
	cp build/lef/*.lef lef/

# TESTS AND OWN CHECKS
test:
	$(PYTHON) -m pytest -q tests

own-checks: pinaccess railclear bench-mc2 bench-keeper

railclear: gds
	$(PYTHON) -m kapri.railclear $(GDS)

pinaccess: gds
	$(PYTHON) -m kapri.pinaccess --schematics cells $(GDS)

bench-mc2:
	$(PYTHON) benches/mc2_levels.py

bench-keeper: views
	signoff extract signoff/kapri.toml
	$(PYTHON) benches/keeper.py

# SIGN-OFF
signoff: views
	signoff run signoff/kapri.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

budget:
	@echo "CPU seconds of each step (step user system wall):"
	@for file in build/install.txt build/cpu.txt; do if [ -f $$file ]; then cat $$file; fi; done

check:
	@mkdir -p build
	@rm -f build/cpu.txt
	$(call CPU,unit-tests) $(MAKE) --no-print-directory test
	$(call CPU,views) $(MAKE) --no-print-directory -B views
	$(call CPU,own-checks) $(MAKE) --no-print-directory own-checks
	@$(MAKE) --no-print-directory pending
	$(call CPU,signoff) signoff run signoff/kapri.toml
	@$(MAKE) --no-print-directory budget

clean:
	rm -rf build
