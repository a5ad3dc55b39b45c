PYTHON ?= python3
CELLS := kapri_c2_1 kapri_mc2_1 kapri_isinv_1
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kapri_double.lef
SOURCES := $(wildcard kapri/pcells/*.py kapri/cells/*.py)

export PYTHONPATH := $(CURDIR)

.PHONY: all gds lef views check test signoff pending bench-mc2 clean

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

# COMMITTED VIEWS FROM THE LAST BUILD
update-views: lef
	cp build/lef/*.lef lef/

test:
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/kapri.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

check: test views signoff pending

bench-mc2:
	$(PYTHON) benches/mc2_levels.py

clean:
	rm -rf build
