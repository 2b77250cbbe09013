# alder-isle: standard cells for IHP SG13G2.
#   make        draw every cell (GDS and LEF under build/)
#   make test   unit tests, then the project's sign-off
#   make views  copy the built LEF into the committed lef/

PYTHON  ?= python3
SIGNOFF ?= signoff
CELLS   ?= $(shell $(PYTHON) -m alder cells)

BUILD := build
GDS   := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF   := $(CELLS:%=$(BUILD)/lef/%.lef)
SRC   := $(wildcard alder/*.py alder/cells/*.py)

.PHONY: all gds lef views test pytest signoff clean
.DELETE_ON_ERROR:

all: gds lef

gds: $(GDS)
lef: $(LEF)

# One generator run writes both views of a cell.
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: cells/%.cdl $(SRC)
	$(PYTHON) -m alder build --gds $(BUILD)/gds --lef $(BUILD)/lef $*

views: lef
	mkdir -p lef
	cp $(LEF) lef/

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds lef
	$(SIGNOFF) run signoff/alder.toml

test: pytest signoff

clean:
	rm -rf $(BUILD)
