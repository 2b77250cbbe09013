PYTHON  ?= python3
SIGNOFF ?= signoff
CELLS   ?= $(shell $(PYTHON) -m alder.draw cells)
CORNERS ?= typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
JOBS    ?= $(shell nproc)

BUILD   := build
LIBRARY := $(shell $(PYTHON) -m alder.draw cells)
GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF     := $(CELLS:%=$(BUILD)/lef/%.lef)
LIBGDS  := $(LIBRARY:%=$(BUILD)/gds/%.gds)
LIBLEF  := $(LIBRARY:%=$(BUILD)/lef/%.lef)
DRAW    := $(wildcard alder/draw/*.py alder/draw/cells/*.py)
CHAR    := $(wildcard alder/char/*.py) alder/function.py alder/liberty.py alder/word.py alder/draw/lef.py
TYPLIB  := lib/alder_typ_1p20V_25C.lib
SHEETS  := $(LIBRARY:%=$(BUILD)/datasheets/%.md)
CHECKED := $(CORNERS:%=$(BUILD)/lib/alder_%.lib)
EXTRACT := $(SIGNOFF) extract signoff/alder.toml $(LIBRARY)
KITREF  := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_mux2_1 sg13g2_and2_1
KITLEF  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
BLOCK   := $(BUILD)/block
FLOWRUN := $(BLOCK)/results/ihp-sg13g2/alder_block/base
FLOWLOG := $(BLOCK)/logs/ihp-sg13g2/alder_block/base
BLOCKDB := $(BLOCK)/6_final.odb

.PHONY: all gds lef verilog views datasheets extract lib libcheck kitref block test pytest signoff clean
.DELETE_ON_ERROR:

all: gds lef verilog $(SHEETS)

gds: $(GDS)
lef: $(LEF)

# one generator run writes both views of a cell
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: cells/%.cdl $(DRAW)
	$(PYTHON) -m alder.draw build --gds $(BUILD)/gds --lef $(BUILD)/lef $*

# Verilog models from the committed typical Liberty
verilog: $(TYPLIB)
	rm -rf $(BUILD)/verilog
	$(PYTHON) -m alder.views verilog --lib $(TYPLIB) --out $(BUILD)/verilog

views: lef verilog
	mkdir -p lef verilog
	cp $(LEF) lef/
	cp $(BUILD)/verilog/*.v verilog/

# datasheets of every drawn cell from the committed Liberty and LEF and the kit's Liberty,
# the kit's cells in series timed by OpenSTA; `make datasheets` copies them into datasheets/
$(SHEETS) &: $(wildcard lib/alder_*.lib) $(LIBRARY:%=lef/%.lef) $(wildcard alder/views/*.py) alder/liberty.py \
            alder/function.py alder/sta.py alder/draw/lef.py
	rm -rf $(BUILD)/datasheets
	$(PYTHON) -m alder.views datasheet --out $(BUILD)/datasheets $(LIBRARY)

datasheets: $(SHEETS)
	mkdir -p datasheets
	cp $(SHEETS) datasheets/

# every drawn cell, so that a merge sees each fragment against today's netlist
extract: $(LIBGDS)
	$(EXTRACT)

# characterise CELLS at CORNERS (fragments whose inputs are unchanged are reused), then
# merge every drawn cell's fragment into lib/alder_CORNER.lib
lib: extract $(LIBLEF)
	$(PYTHON) -m alder.char --config signoff/alder.toml --cells $(CELLS) \
	  --library-cells $(LIBRARY) --corners $(CORNERS) --jobs $(JOBS) \
	  --lef '$(BUILD)/lef/{cell}.lef' --fragments $(BUILD)/lib/alder --work $(BUILD)/char/alder \
	  --library 'alder_{corner}' --out 'lib/{library}.lib'

# the committed Liberty with one point of every table, and the typical pin capacitances
# and leakage, re-made on the layouts just built: sign-off's rebuilt check compares the two
libcheck: $(CHECKED)

$(CHECKED) &: $(LIBGDS) $(LIBLEF) $(CORNERS:%=lib/alder_%.lib) $(CHAR) $(wildcard cells/*.cdl)
	$(EXTRACT)
	$(PYTHON) -m alder.char.libcheck --config signoff/alder.toml --cells $(LIBRARY) \
	  --corners $(CORNERS) --jobs $(JOBS) --lef '$(BUILD)/lef/{cell}.lef' \
	  --work $(BUILD)/char/libcheck --out '$(BUILD)/lib/alder_{corner}.lib'

# the same characteriser on the kit's own cells, for sign-off's reference check
kitref:
	$(SIGNOFF) extract signoff/kitref.toml $(KITREF)
	$(PYTHON) -m alder.char --config signoff/kitref.toml --cells $(KITREF) \
	  --library-cells $(KITREF) --corners $(CORNERS) --jobs $(JOBS) --grid fine \
	  --lef '$(KITLEF)' --fragments $(BUILD)/lib/kitref --work $(BUILD)/char/kitref \
	  --library 'kitref_{corner}' --out 'lib/kitref/{library}.lib'

# the routed block: the flow (ORFS) in build/block, then its instances by master, area,
# violations and slack, failing on any violation or negative slack; the flow's own steps
# run one after the other, since its makefile is not safe under -j
block: $(BLOCKDB)

$(BLOCKDB): $(LIBGDS) $(LIBLEF:$(BUILD)/%=%) $(TYPLIB) $(wildcard block/*.mk block/*.sdc block/*.tcl block/rtl/*.v) alder/block.py
	rm -rf $(BLOCK)
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK)
	cp $(FLOWRUN)/6_final.gds $(BLOCK)/
	cp $(FLOWRUN)/6_final.odb $@
	$(PYTHON) -m alder.block $@ --route-log $(FLOWLOG)/5_2_route.log --metrics $(FLOWLOG)/6_report.json

pytest: extract
	$(PYTHON) -m pytest -q tests

# the library's verdict is the last line
signoff: gds lef verilog $(SHEETS) $(CHECKED) $(BLOCKDB)
	$(SIGNOFF) run signoff/kitref.toml
	$(SIGNOFF) run signoff/alder.toml

test: pytest signoff

clean:
	rm -rf $(BUILD)
