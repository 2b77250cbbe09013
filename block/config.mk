export DESIGN_NAME     = alder_block
export DESIGN_NICKNAME = alder_block
export PLATFORM        = ihp-sg13g2

# every path below is relative to the project's root, found from this file's place
export ALDER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(ALDER_ROOT)/block/rtl/alder_block.v
export SDC_FILE      = $(ALDER_ROOT)/block/constraint.sdc

# the library: LEF and GDS of every drawn cell, the typical Liberty; synthesis may not
# pick an alder cell on its own, only keep those the RTL instantiates
export ALDER_CELLS         := $(shell cd $(ALDER_ROOT) && python3 -m alder.draw cells)
export ADDITIONAL_LEFS     += $(foreach cell,$(ALDER_CELLS),$(ALDER_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS      += $(foreach cell,$(ALDER_CELLS),$(ALDER_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS     += $(ALDER_ROOT)/lib/alder_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS += $(ALDER_ROOT)/lib/alder_typ_1p20V_25C.lib
export DONT_USE_CELLS      += $(ALDER_CELLS)

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
