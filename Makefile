# ----------------------------------------------------------------------
# Makefile  Views, tests and sign-off of the dais library
# ----------------------------------------------------------------------
PYTHON  ?= python3
CELLS       := dais_inv_1 dais_tap dais_lci_1 dais_nand2_1 dais_nor2_1
SIGNED      := dais_inv_1 dais_tap dais_lci_1 dais_nand2_1 dais_nor2_1
CORNERS     := tt ss ff
LIB_CORNERS := tt ss
LIB_NAMES   := tt_1p20V_25C ss_1p08V_125C

export PDK_ROOT
export PDK      := ihp-sg13g2

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
VERILOG  := $(SIGNED:%=build/verilog/%.v)
EXTRACTED := $(SIGNED:%=build/extracted/%.spice)
LIB      := $(LIB_NAMES:%=build/lib/dais_%.lib)

.SECONDEXPANSION:

.PHONY: setup views template gds lef lef-commit extract char liberty lib-commit verilog verilog-commit datasheets sweep test signoff clean

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------
setup:
	sh tools/setup.sh

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------
views: template gds lef liberty verilog block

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

# ----------------------------------------------------------------------
# Extraction, characterisation and Liberty
# ----------------------------------------------------------------------
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/dais.toml $*

char: $(LIB_CORNERS:%=build/char/%/done)

# One harness run per cell and corner, so make spreads them over the cores
define CHAR_RULE
build/char/$(1)/%.json: build/extracted/%.spice lef/%.lef dais/char.py dais/logic.py dais/ngspice.py dais/spice.py
	$$(PYTHON) -m dais.char $$* --corner $(1)
endef
$(foreach corner,$(LIB_CORNERS),$(eval $(call CHAR_RULE,$(corner))))

build/char/%/done: $$(addprefix build/char/$$*/,$(SIGNED:=.json))
	touch $@

liberty: $(LIB)

build/lib/dais_%.lib: build/char/$$(firstword $$(subst _, ,$$*))/done dais/liberty.py
	$(PYTHON) -m dais.liberty --corner $(firstword $(subst _, ,$*))

lib-commit: liberty
	mkdir -p lib
	cp $(LIB) lib/

# ----------------------------------------------------------------------
# Verilog, with specify delays from the committed tt Liberty
# ----------------------------------------------------------------------
verilog: $(VERILOG)

build/verilog/%.v: dais/verilog.py $(wildcard cells/*/*.cdl) lib/dais_tt_1p20V_25C.lib
	$(PYTHON) -m dais.verilog --out build/verilog $*

verilog-commit: verilog
	cp $(VERILOG) verilog/

# ----------------------------------------------------------------------
# Datasheets, after both sign-off runs
# ----------------------------------------------------------------------
datasheets: char
	for cell in $(filter-out dais_tap,$(SIGNED)); do $(PYTHON) -m dais.datasheet $$cell || exit 1; done

# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------
BLOCK        := build/block/dais_block
BLOCK_LEF    := tech/dais_site.lef $(wildcard lef/*.lef)
BLOCK_TIMING := $(LIB_CORNERS:%=build/block/timing_%.rpt)

.PHONY: block

block: $(BLOCK).v $(BLOCK).def $(BLOCK).odb $(BLOCK).gds $(BLOCK_TIMING)

$(BLOCK).v: block/netlist.py signoff/dais.toml $(BLOCK_LEF)
	$(PYTHON) -m block.netlist

$(BLOCK).def $(BLOCK).odb $(BLOCK)_routed.v &: $(BLOCK).v block/flow.tcl block/dais_block.sdc $(BLOCK_LEF) lib/dais_tt_1p20V_25C.lib
	openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 || { tail -n 20 build/block/flow.log; exit 1; }

$(BLOCK).gds: $(BLOCK).def block/merge.py $(GDS)
	$(PYTHON) -m block.merge

build/block/timing_%.rpt: $(BLOCK)_routed.v block/timing.tcl block/dais_block.sdc $(LIB_NAMES:%=lib/dais_%.lib)
	CORNER=$* sta -no_splash -exit block/timing.tcl > build/block/timing_$*.log 2>&1 || { cat build/block/timing_$*.log; exit 1; }
	! grep -i -e warning -e error build/block/timing_$*.log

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
	signoff run signoff/dais_ff.toml

clean:
	rm -rf build
