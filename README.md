# efidle

efidle is a cell library for IHP SG13G2 that sits beside sg13g2_stdcell. It
holds spare gates and row-support cells for library maintainers who seed ECO
spares, fillers, decaps and antenna diodes, and it ranks rival NAND2 designs
by their standby power while idle. Its fill and decap cells replace the kit's
fillers, whose decaps carry most of a sparse block's standby power. Every cell
is generated in Python from a hand-written schematic and a device order, wired
by the project's Metal1 channel router or drawn by the generator of fill,
decap and antenna cells, and written as GDS and LEF. Its extracted netlist is characterised in ngspice
into Liberty at the typical and the slow corner, and its Verilog model takes
its delays from that Liberty.

The cells are described in doc/cells.rst, characterisation and the
standby-power measurement in doc/characterisation.rst, the L sweep that sets
the lengths of efi_nand2_lng in doc/lsweep.rst, the leakage study of the spare
NAND2 cells in doc/leakage_study.rst and its results in doc/datasheet.rst, the
decap study that chose the decaps' geometry in doc/decap_study.rst, the routed
block counter8 with the spares' standby power and the block filled with
efidle's and with the kit's fillers in doc/block.rst, every spare set beside the
kit cell of the same function at every corner run in doc/comparison.rst, and
the findings of the design review with the test that covers each in
doc/design_review.rst.

## Requirements

The machine needs the ihp-sg13g2 kit under `$PDK_ROOT`, Python 3.11, GNU make,
ngspice with the kit's compiled models, OpenROAD-flow-scripts under
`$FLOW_HOME` with its `yosys` and `openroad`, and `signoff`, the sign-off command,
which judges DRC, abutment, LVS, extraction, LEF, originality, the Liberty and
Verilog views against fresh simulations, the project's own benches, and the
committed views. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which CI prints after every run. A unit
test that is expected to fail is an xfail whose reason begins with the key of
its row in signoff/pending, and tests/test_pending.py refuses any other. The
Python packages are installed into build/venv from requirements.txt.

## Use

Build the library:

    make

Run the tests and sign-off:

    make test

`make` writes build/gds/NAME.gds and build/lef/NAME.lef for every cell, the
netlists that sign-off extracts into build/extracted, the Liberty files
build/lib/efidle_typ_1p20V_25C.lib and build/lib/efidle_slow_1p08V_125C.lib,
build/verilog/NAME.v, and the CDL view build/cdl/efidle.cdl. Characterisation uses one ngspice run a worker and
as many workers as the machine has cores, and it prints the time of each
corner. `make test` runs the leakage
study at tt and ss, then `make block`, then the unit tests, then
`signoff run signoff/efidle.toml` with its planted faults, and prints the
pending list. It fails when the study or the block step fails, a unit test
fails or sign-off says FAIL or ERROR.

| target | result |
|---|---|
| `make layout` | GDS and LEF of every cell under build/ |
| `make extract` | build/extracted/NAME.spice from `signoff extract`, for every cell and for the kit's sg13g2_nand2_1, sg13g2_nand2_2, sg13g2_inv_1, sg13g2_tiehi, sg13g2_tielo, sg13g2_decap_4, sg13g2_decap_8 and sg13g2_antennanp |
| `make characterise` | both Liberty files under build/lib, with each run's deck and log under build/characterise |
| `make verilog` | build/verilog/NAME.v from the typical Liberty |
| `make cdl` | build/cdl/efidle.cdl from the schematics, in the kit's CDL form for its KLayout LVS deck |
| `make views` | copies the built LEF, Liberty, Verilog and CDL into lef/, lib/, verilog/ and cdl/, which sign-off holds equal to a rebuild |
| `make lsweep` | the L sweep, which rewrites the schematic cells/efi_nand2_lng/efi_nand2_lng.spice, reports/lsweep.csv, doc/lsweep.rst and doc/lsweep.svg; it is not part of `make` or CI and takes about three minutes on 8 cores |
| `make spare-inverter` | measures efi_spare_c's inverter with one device and with two in series on each side, into cells/efi_spare_c/inverter.toml and reports/spare_inverter.md; not part of `make` or CI |
| `make study` | the leakage study at tt and ss, build/study/leakage.csv and the leakage report build/study/leakage.md |
| `make leakage-temps` | the study at tt and -40 C and 125 C into reports/leakage_temps.csv; not part of `make` or CI |
| `make datasheet` | the study at tt and ss into reports/leakage.csv, with reports/leakage.md, doc/datasheet.rst and its plots; not part of `make` or CI |
| `make block` | counter8 with a spare of every efidle cell through OpenROAD-flow-scripts, efi_spare_c with its inputs joined to its own tie pins, once filled with efidle's fill and decap cells into build/block and once with the kit's into build/block/kit_fill, with each flow's wall time; the spares' standby power against the kit's in build/block/standby.csv and the block's standby power and decap capacitance with each fill set in build/block/fillers.csv |
| `make block-doc` | copies the last block run's tables into reports/ and writes doc/block.rst from them; not part of `make` or CI |
| `make decap-study` | the decap study, which draws and extracts each candidate decap geometry and measures it beside the kit's decaps into reports/decap_study.csv and doc/decap_study.rst; not part of `make` or CI |
| `make compare` | writes doc/comparison.rst and doc/comparison.svg, every efidle spare, decap and antenna cell against the kit's at every corner run, from the committed study, decap and block tables alone; not part of `make` or CI |
| `make report-test` | the test of the leakage report writer, which the planted fault swapped_selector must fail |
| `make tech` | regenerates tech/rules.toml and tech/template.toml from the kit |
| `make unit` | the unit tests alone |
| `make signoff` | sign-off alone |

## Layout of the repository

| folder | holds |
|---|---|
| cells/NAME/ | the schematic NAME.spice, layout.py (device order and sizes) and the Verilog template NAME.v.in |
| efidle/ | the Python package: netlist reader, primitives, placer, router, fill and decap drawing, LEF writer, layout driver, characteriser, standby-power measurement, the bench of a cell between the rails, the junction command of the antenna bench, leakage study with its report and datasheet writers and their shared table builders, the comparison with the kit, decap study, L sweep, Liberty reader and writer, the Verilog and CDL writers, and the block's spare plan, flow driver and standby report |
| tech/ | the rule table and cell template, generated from the kit by the scripts beside them, and the layer table |
| lef/, lib/, verilog/, cdl/ | committed LEF, Liberty, Verilog and CDL views |
| block/ | the spare-insertion and standby scripts for OpenROAD, and counter8's RTL, SDC and config.mk |
| signoff/ | the sign-off configuration and the pending list |
| benches/ | the tie cells' DC and supply-ramp benches, the leakage tail bench, and the decap, fill and antenna benches, which sign-off runs on the extracted cells through its [[spec]] rows |
| tests/ | unit tests, with inputs written here in tests/cases and the planted faults in tests/faults |
| reports/ | the L sweep's table of every pair and the leakage study's tables and report, generated |
| doc/ | cell descriptions, characterisation, the L sweep report, the leakage study, the datasheet, the comparison with the kit and the design review |

Committed views, tech/rules.toml, tech/template.toml, the L sweep's files,
the schematic of efi_nand2_lng among them, the inverter pick of efi_spare_c,
the leakage study's tables,
report and datasheet, the decap study's table and doc/decap_study.rst, the
block's tables and doc/block.rst, and the comparison with the kit are generated
files. After a change that moves them, run `make tech`, `make views`,
`make lsweep`, `make leakage-temps`, `make datasheet`, `make spare-inverter`,
`make decap-study` or `make block` and `make block-doc`, then `make compare`, and
commit the result. Unit tests hold reports/leakage.csv
to the fresh run of `make study` and reports/block_standby.csv to the fresh
run of `make block`. The layout of efi_nand2_lng reads its lengths from that schematic.
