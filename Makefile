# ----------------------------------------------------------------------
# Makefile  Views, tests and sign-off of the dais library
# ----------------------------------------------------------------------
PYTHON  ?= python3
CELLS   := dais_inv_1 dais_tap
CORNERS := tt ss ff

export PDK_ROOT
export PDK      := ihp-sg13g2

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
VERILOG  := $(CELLS:%=verilog/%.v)

.SECONDEXPANSION:

.PHONY: setup views template gds lef lef-commit verilog sweep test signoff clean

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------
setup:
	sh tools/setup.sh

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------
views: template gds lef verilog

template: tech/template.rb tech/dais_site.lef

tech/template.rb: tech/template.py tech/gen_template_rb.py
	$(PYTHON) tech/gen_template_rb.py > $@.tmp && mv $@.tmp $@

tech/dais_site.lef: tech/template.py dais/lef.py
	$(PYTHON) -m dais.lef --site

gds: $(GDS)

build/gds/%.gds: cells/$$*/$$*.rb tech/template.rb tech/cell.rb dais/layout.py
	$(PYTHON) -m dais.layout $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl dais/lef.py tech/template.py
	$(PYTHON) -m dais.lef --out build/lef $*

lef-commit: lef
	mkdir -p lef
	cp $(LEF) lef/

verilog: $(VERILOG)

verilog/%.v: dais/verilog.py $(wildcard cells/*/*.cdl)
	$(PYTHON) -m dais.verilog $*

# ----------------------------------------------------------------------
# Schematic stress sweep
# ----------------------------------------------------------------------
sweep:
	$(PYTHON) -m dais.sweep $(CORNERS:%=--corner %)

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/dais.toml

clean:
	rm -rf build
