PYTHON_BASE ?= python3.11
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := $(sort $(notdir $(patsubst %/layout.py,%,$(wildcard cells/*/layout.py))))
LOGIC_CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.v.in)))))
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)

export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all lib venv layout extract characterise verilog cdl views lsweep spare-inverter study leakage-temps datasheet report-test \
	decap-study block block-doc compare tech test unit signoff clean

all: lib

lib: layout extract characterise verilog cdl

# the venv is remade only when requirements.txt changes in content, not in date
venv:
	@cmp -s requirements.txt $(VENV)/requirements.txt || { \
	  rm -rf $(VENV) && $(PYTHON_BASE) -m venv $(VENV) && \
	  $(VENV)/bin/pip install --quiet -r requirements.txt && \
	  cp requirements.txt $(VENV)/requirements.txt; }

layout: venv
	$(RUN) -m efidle.layout --out build $(CELLS)

KIT_CELLS := sg13g2_nand2_1 sg13g2_nand2_2 sg13g2_inv_1 sg13g2_tiehi sg13g2_tielo sg13g2_decap_4 sg13g2_decap_8 sg13g2_antennanp
STUDY := $(RUN) -m efidle.study

extract: layout
	signoff extract signoff/efidle.toml
	signoff extract signoff/efidle.toml $(KIT_CELLS)

characterise: extract
	$(RUN) -m efidle.characterise $(LOGIC_CELLS)

verilog: characterise
	$(RUN) -m efidle.verilog $(LOGIC_CELLS)

cdl: venv
	$(RUN) -m efidle.cdl --out build/cdl/efidle.cdl

# committed views follow a rebuild; sign-off's rebuilt check holds them equal
views: lib
	mkdir -p lef lib verilog cdl
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	cp build/lib/efidle_*.lib lib/
	cp $(foreach cell,$(LOGIC_CELLS),build/verilog/$(cell).v) verilog/
	cp build/cdl/efidle.cdl cdl/

# the L sweep rewrites efi_nand2_lng's schematic and its report; it is neither part of make nor of CI
lsweep: venv
	$(RUN) -m efidle.lsweep

# the measured pick of efi_spare_c's inverter, cells/efi_spare_c/inverter.toml and its report; not part of make or CI
spare-inverter: venv
	$(RUN) -m efidle.spareinverter

# the leakage study at the sign-off corners, with the committed temperature runs joined for the report
STUDY_CI := $(STUDY) --corner tt --corner ss --with reports/leakage_temps.csv --table build/study/leakage.csv \
	  --report build/study/leakage.md --generator "make study"

study: extract
	$(STUDY_CI)

# the generated files below are committed; neither target is part of make or CI
leakage-temps: extract
	$(STUDY) --corner tt_m40 --corner tt_125 --table reports/leakage_temps.csv --generator "make leakage-temps"

datasheet: extract
	$(STUDY) --corner tt --corner ss --with reports/leakage_temps.csv --table reports/leakage.csv \
	  --report reports/leakage.md --datasheet doc/datasheet.rst --generator "make datasheet"

report-test: venv
	$(RUN) -m pytest -q tests/test_study_report.py

# the decap study draws and extracts each candidate geometry; its table and doc section are committed
decap-study: extract
	$(RUN) -m efidle.decapstudy --generator "make decap-study"

# counter8 with one spare of every efidle cell, through OpenROAD-flow-scripts, and the spares' standby power
BLOCK := $(RUN) -m efidle.block --generator "make block"

block: layout
	$(BLOCK)

# the committed block tables and doc/block.rst, from the last make block; not part of make or CI
block-doc: venv
	$(RUN) -m efidle.block.report

# the comparison with the kit's cells, written from the committed tables alone; not part of make or CI
compare: venv
	$(RUN) -m efidle.compare

tech: venv
	$(RUN) tech/take_rules.py
	$(RUN) tech/measure_template.py

unit: venv
	$(RUN) -m pytest -q tests

signoff: lib
	signoff run signoff/efidle.toml

# the pending list is printed whatever the study, the block, the tests and the verdict give
test: lib
	rm -f build/study/leakage.csv build/study/leakage.md build/block/standby.csv build/block/flow.csv build/block/fillers.csv; \
	$(STUDY_CI); study=$$?; \
	$(BLOCK); block=$$?; \
	$(RUN) -m pytest -q tests; unit=$$?; \
	signoff run signoff/efidle.toml; verdict=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$study -eq 0 && test $$block -eq 0 && test $$unit -eq 0 && test $$verdict -eq 0

clean:
	rm -rf build
