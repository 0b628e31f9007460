export DESIGN_NAME = counter8
export PLATFORM = ihp-sg13g2

EFIDLE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
EFIDLE_CELLS := $(sort $(basename $(notdir $(wildcard $(EFIDLE_ROOT)/lef/efi_*.lef))))

export VERILOG_FILES = $(EFIDLE_ROOT)/block/counter8/counter8.v
export SDC_FILE = $(EFIDLE_ROOT)/block/counter8/constraint.sdc

# efidle views
export ADDITIONAL_LEFS = $(foreach cell,$(EFIDLE_CELLS),$(EFIDLE_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(EFIDLE_CELLS),$(EFIDLE_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(EFIDLE_ROOT)/lib/efidle_typ_1p20V_25C.lib

# the platform builds LIB_FILES from its corner lists, which ADDITIONAL_LIBS alone does not reach
export ADDITIONAL_TYP_LIBS = $(EFIDLE_ROOT)/lib/efidle_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(EFIDLE_ROOT)/lib/efidle_slow_1p08V_125C.lib

export DONT_USE_CELLS += $(EFIDLE_CELLS)

# efidle row cells fill every gap, so that sign-off's routed block holds each of them
export FILL_CELLS = efi_fill_1 efi_fill_2 efi_decap_4 efi_decap_8

# floorplan
export DIE_AREA = 0 0 130 130
export CORE_AREA = 17.76 17.64 112.32 112.14
export PLACE_DENSITY = 0.30

# spares
export PRE_FLOORPLAN_TCL = $(EFIDLE_ROOT)/block/spares.tcl
export SPARE_ANTENNA_NET = en
