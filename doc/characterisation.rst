================
Characterisation
================

efidle.characterise writes the Liberty view of every logic cell from ngspice
runs on the cell's extracted netlist, build/extracted/NAME.spice. That is the
netlist that ``signoff extract`` writes and that sign-off's arcs check
simulates again, so the tables and the check see the same parasitics. The
kit's cornerMOSlv.lib supplies the device models through the kit's
.spiceinit, and every run's init sets num_threads=1.

Corners
=======

The corners are read from the ``[[corner]]`` entries of signoff/efidle.toml,
and each corner's Liberty file is named after the one listed there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
     - Liberty file
   * - tt
     - mos_tt
     - 1.20 V
     - 25 C
     - efidle_typ_1p20V_25C.lib
   * - ss
     - mos_ss
     - 1.08 V
     - 125 C
     - efidle_slow_1p08V_125C.lib

Grid and thresholds
===================

The index grids, the delay threshold and the slew thresholds are read from the
kit's Liberty file of the same supply and temperature, sg13g2_stdcell_typ_1p20V_25C.lib
for tt and sg13g2_stdcell_slow_1p08V_125C.lib for ss. The characteriser stops if
that file's nominal supply or temperature differs from the corner's. The tables
are 7 by 7, with input slews from 0.0186 to 2.5074 ns and loads from 0.001 to
0.3 pF. Delay is measured at 50 % of the supply and slew from 20 to 80 %. The
input is a straight ramp across the whole supply, whose time from 20 to 80 % is
the table's slew.

Runs
====

Each arc is simulated at every grid point in a transient of its own. The input
rises, is held, and falls, with a capacitor to ground on the output as the
load, so one run gives both output edges. Each half of the run lasts the input
ramp plus 1 ns plus 300 ns for each pF of load. By the end of each half the
output must be within 1 % of the supply from its rail, or the run fails. The
load term is set by the inverter of efi_spare_c, two 0.15 um PMOS in series,
whose output stopped 5 % short of the supply at ss with 100 ns for each pF.

The side inputs of an arc are held in every state that lets the pin switch the
output. At each grid point the state of greatest delay is written, with its own
slew and energy. For a NAND2 input that state is the other input high, the only
one in which the output follows the pin. Inputs that the output does not depend
on are held low, so the NAND2 of efi_spare_c is characterised with A2 low and
its inverter with A and B low.

Leakage is taken from one operating point for each input state, as described
under Standby power.

A tie cell has no input, so it has no arc and no input pin. Its Liberty cell
holds the area, one leakage_power group without a ``when``, and the output pin
with its constant function, "1" or "0", read from the ``buf`` of 1'b1 or 1'b0
in its Verilog template.

A fill or decap cell has no signal port. Its Verilog template declares a
module with no port, and its schematic tells the two apart, a fill cell's
holding no device. Its Liberty cell holds the area, cell_footprint "fill" or
"decap", cell_leakage_power from the one operating point, dont_touch,
dont_use and is_filler_cell or is_decap_cell, as the kit's own fill and decap
cells do.

An antenna cell has an input and no output. Its Liberty cell is measured by
efidle.rowbench in one run, with gmin at 1e-15 S, where the default would add
1.2 pA across each diode of the junction model. The run takes the standby
power from every source with the input high and with it low, and the input's
capacitance at 0 V from an AC run at 1 MHz, the largest that a reverse-biased
junction shows over the swing. The cell holds the area, cell_footprint
"antenna", cell_leakage_power as the mean of the two states, a leakage_power
group for each state, dont_touch and dont_use, and the input pin with its
capacitance.

The runs of a corner are shared by a pool with one worker for each core. Each
run has its own folder under build/characterise/CORNER/CELL/, which holds its
deck, its .spiceinit and its ngspice log.

Figures
=======

.. list-table::
   :header-rows: 1

   * - Liberty figure
     - Measurement
   * - cell_rise, cell_fall
     - From the input's 50 % crossing to the output's.
   * - rise_transition, fall_transition
     - The output's time from 20 to 80 % of the supply.
   * - rise_power, fall_power
     - The energy drawn from VDD in the half of the run that holds the output
       edge, less the VDD leakage of the state that follows over that half.
       When the output rises, the load's C times VDD squared is taken off too.
       A falling output after a fast input edge can give a small negative
       fall_power, because the input couples charge back into VDD through
       the PMOS gate. The sum of the two is the energy of a full toggle.
   * - rise_capacitance, fall_capacitance
     - The charge drawn from the input's source over that half, divided by the
       supply. The figure is the mean over every run in which the pin
       switches, and the range gives the least and the greatest.
   * - capacitance
     - The mean of the rise and fall capacitance.
   * - leakage_power
     - The power delivered by all sources in the state, the supply and every
       input held high.
   * - cell_leakage_power
     - The mean over the input states.
   * - area
     - The width times the height of the cell's MACRO in the LEF that the
       layout step wrote, build/lef/NAME.lef.

Errors
======

A corner stops at its first failed run, and its Liberty file is neither written
nor left from an earlier build. The message names the run's folder. A run fails
when ngspice exits with an error or prints an error line, when a transient
needs more than 100,000 time points, when a result is missing, printed twice or
not a finite number, and when the output has not settled.

ngspice now and then fails the last step of a transient with a step too small,
at a time a rounding error short of the stop time. Such a run is made once
more with the stop a quarter step later. The first log is kept beside the
second as ngspice_short_of_stop.log, and a second failure stops the corner.

Standby power
=============

efidle.leakage measures standby power for Liberty, for the L sweep and for the
leakage study. It holds each input of a netlist, schematic or extracted, at a
rail with an ideal source and runs one operating point for each input state.
The current through VDD, VSS and every input source is echoed on a line of its
own, because ngspice reads ``print -i(vdd) -i(va)`` as one difference.
Standby power is the power delivered by all sources together, VDD times its
current plus each input's voltage times its current. The gate current into a
high input is therefore counted, as it is in the kit's Liberty, since in a
tied spare it comes from a tie cell fed from VDD.

``python -m efidle.leakage CELL ...`` prints, for each cell, corner and state,
the current into each terminal in pA and the standby power in pW, and marks
the least state. It measures build/extracted/NAME.spice, or the schematic with
``--schematic``, at every corner of signoff/efidle.toml unless ``--corner`` is
given. The least and worst states are chosen by efidle.leakage.least and
efidle.leakage.worst, and the first state in counting order wins a tie.

The table gives the least state of each NAND2 rival, extracted, as printed by
``python -m efidle.leakage efi_nand2_min efi_nand2_lng efi_nand2_eq`` on the
build that .ci/run made of commit 4a8704e in a fresh clone.

.. list-table::
   :header-rows: 1

   * - Cell
     - Least state at tt
     - Standby power at tt (pW)
     - Least state at ss
     - Standby power at ss (pW)
   * - efi_nand2_min
     - 00
     - 2.81
     - 00
     - 8.89
   * - efi_nand2_lng
     - 00
     - 37.73
     - 00
     - 64.30
   * - efi_nand2_eq
     - 00
     - 35.22
     - 00
     - 49.92

Verilog
=======

efidle.verilog writes build/verilog/NAME.v from the cell's template
cells/NAME/NAME.v.in. Each placeholder ``@PIN_OUTPUT_rise@`` or
``@PIN_OUTPUT_fall@`` takes the cell_rise or cell_fall value of efidle_typ_1p20V_25C.lib
at an input slew of 0.0966 ns and a load of 0.0234 pF, in ns to three decimals.
A placeholder with no arc in Liberty, and an arc with no placeholder, stop the
writer.

Commands
========

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make characterise``
     - Both corners of every cell that has a Verilog template.
   * - ``make verilog``
     - The Verilog models from the typical Liberty file.
   * - ``python -m efidle.leakage CELL ... --corner tt``
     - Standby power of each input state of the extracted cells.
   * - ``python -m efidle.characterise CELL ... --corner tt``
     - One corner. ``--workers N`` sets the pool and ``--limit N`` the time
       points that a transient may take.
