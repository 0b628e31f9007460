=============
Leakage study
=============

The leakage study ranks the spare NAND2 cells by their standby power while
idle. It measures the three rivals efi_nand2_eq, efi_nand2_min and
efi_nand2_lng beside the kit's sg13g2_nand2_1 and sg13g2_nand2_2 in one bench,
in all four input states, and finds for each spare the tie state that leaks
least once the tie cells that hold it are counted. Its results are given in
the datasheet, doc/datasheet.rst.

Every spare is measured on the netlist that ``signoff extract`` writes from its
layout, the kit's cells included. The inputs are held by ideal sources, and
the current of every source is recorded. Standby power is the power delivered
by all sources, VDD and both input drivers, as the section Standby power of
Characterisation defines it.

Corner runs
===========

.. list-table::
   :header-rows: 1

   * - Run
     - Process
     - Supply (V)
     - Temperature (C)
     - Made by
   * - tt
     - tt
     - 1.20
     - 25
     - ``make study`` in CI, ``make datasheet``
   * - ss
     - ss
     - 1.08
     - 125
     - ``make study`` in CI, ``make datasheet``
   * - tt_m40
     - tt
     - 1.20
     - -40
     - ``make leakage-temps``
   * - tt_125
     - tt
     - 1.20
     - 125
     - ``make leakage-temps``

tt and ss are the corners of signoff/efidle.toml. The two temperature runs
take the process and supply of tt.

Figures
=======

Currents are given into the cell's terminal, so the current of VSS is
negative. A state is written A then B.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Definition
   * - p
     - pW
     - Standby power at the operating point of the state.
   * - i_vdd, i_vss, i_a, i_b
     - pA
     - The current into each terminal at the operating point, each echoed on
       a line of its own.
   * - i_pd
     - pA
     - The pull-down current, the current out of VSS less the current that
       the high inputs feed into the cell.
   * - v_n1
     - mV
     - The voltage of the node between the two series NMOS, found in the
       netlist as the one inner net that only NMOS sources and drains touch
       (n1 in efidle's cells, net1 in the kit's).
   * - tail, i_pd_tail
     - pW, pA
     - Standby power and pull-down current averaged over the last 20 % of a
       transient that enters the state from its complement.
   * - op_tran_pct
     - %
     - abs(p - tail) / tail times 100. The specification's limit is 10.
   * - tail_length
     - us
     - The length of the transient whose tail was taken.
   * - cin_a, cin_b
     - fF
     - Input capacitance, the charge taken from the input's source over its
       rising and its falling edge, over twice the swing.
   * - cin_ratio_a, cin_ratio_b
     - 
     - Input capacitance over that of efi_inv_1 at the same corner.
   * - delay_a_rise, delay_a_fall, delay_b_rise, delay_b_fall
     - ps
     - 50 % delay from the input to Y, named by the edge of Y, with the other
       input high, into four efi_inv_1 inputs.
   * - area
     - um2
     - Width times height from the cell's LEF, the kit's LEF for its cells.
   * - standby
     - pW
     - Standby power of a tie cell with its output open.

The worst and least states are the states of greatest and least p. They are
chosen by efidle.study.worst_state and efidle.study.least_state, and the first
state in counting order wins a tie. The stack order holds when i_pd of state
00 is below i_pd of states 01 and 10. It is judged on i_pd and not on the VDD
current, because gate current into and out of the inputs hides the stack
effect in the supply current.

Tail runs
=========

The input sources step from the complement of the state to the state at 1 ns
with a 0.1 ns edge. A run is first made 100 us long. The tail is taken when it
is flat, that is when the change across it, twice the difference between the
means of its two halves, is below 1 % of its mean. Otherwise the run is made
again at 400 us, then 1.6 ms and 6.4 ms, and a tail that is still not flat
stops the study with the run's folder named.

The runs use Gear integration and an ABSTOL of 1e-15 A. With the default
trapezoidal integration the input step leaves the source currents ringing by
microamps from step to step for the whole run, and the tail means came out 5 %
from the operating point. The default ABSTOL of 1 pA is close to the currents
measured.

Input capacitance and delay
===========================

One transient holds a copy of the cell for each input. The input ramps
straight from rail to rail in 0.161 ns, a 20 to 80 % slew of 0.0966 ns, with
the other input high, through a zero-volt source that measures its charge.
Each output drives four efi_inv_1 inputs from the extracted efi_inv_1. The
inverter is measured in the same way, and the ratio of a NAND2 input to its
capacitance is printed beside 4/3, the ratio of The CMOS NAND gate for a NAND2
sized to drive like the inverter. The ratio is compared, never gated.

Compared cells
==============

The comparison with the kit, doc/comparison.rst, draws every figure from the
study's tables, so the study measures more cells than it ranks. They are
measured at every corner run on their extracted netlists, as the spares are.

.. list-table::
   :header-rows: 1

   * - Cells
     - Figures
   * - efi_inv_1, sg13g2_inv_1, efi_spare_c
     - p in every input state, and the delay and input capacitance of each
       input
   * - efi_tiehi_1, efi_tielo_1, sg13g2_tiehi, sg13g2_tielo
     - standby, the power of the cell between the rails with its output open
   * - efi_ant_1, sg13g2_antennanp
     - i_reverse, the current into A with A at the supply, and cap, the
       capacitance of A at 0 V and 1 MHz
   * - efi_fill_1, efi_fill_2
     - nwell, the reverse current of the cell's drawn NWell at the supply

A state of efi_spare_c is written A, B then A2. Each input of efi_spare_c
drives the output that depends on it, with the other inputs at the first
levels in counting order that let it switch that output, so A and B drive Y
with the other NAND2 input high and A2 low, and A2 drives Y2 with A and B low.
The other outputs are left open. The kit's sg13g2_inv_1, sg13g2_tiehi and
sg13g2_tielo take the functions of efi_inv_1, efi_tiehi_1 and efi_tielo_1,
whose ports they share.

The antenna figures come from the antenna bench's deck, which sign-off runs at
tt and ss, and the NWell figures from the fill bench's own diode and gmin
lines, read from benches/fill.sp. The tail runs, the stack order and the tie
state belong to the NAND2 spares alone.

Tie state
=========

A tied spare is held by one efi_tielo_1 for its low inputs and one efi_tiehi_1
for its high ones, since a tie cell drives two NAND2 inputs. The tied power of
a state is p plus the standby power of those tie cells, so a mixed state pays
for two tie cells. For each spare and corner run the least tied state is
found. Where the corner runs disagree, the state that is least at the hottest
runs is recommended, and of two runs at the same temperature the one of
greater least-state power decides, because a standby budget is set where
leakage is largest.

The datasheet ranks the spares by their tied power in the recommended state,
at the run on which that recommendation rests. The rival of least tied power
there is the recommended spare, which the block sets beside sg13g2_nand2_1
held in the same state by the kit's tie.

Files
=====

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - build/study/leakage.csv
     - The figures at tt and ss from ``make study``.
   * - build/study/leakage.md
     - The leakage report of that run and the committed temperature runs.
   * - reports/leakage.csv
     - The figures at tt and ss from ``make datasheet``, generated and
       committed.
   * - reports/leakage_temps.csv
     - The figures at tt_m40 and tt_125 from ``make leakage-temps``,
       generated and committed.
   * - reports/leakage.md
     - The leakage report, generated and committed.
   * - doc/datasheet.rst, doc/datasheet_*.svg
     - The datasheet and its plots, generated and committed.
   * - doc/comparison.rst, doc/comparison.svg
     - The comparison with the kit and its plot, written by ``make compare``
       from the committed tables, generated and committed.

A table is a CSV file of cell, corner, state, figure and value, with "-" as the
state of a figure of the whole cell. Its first line names the command, the
time, the commit and the workers of the run that made it. The report gives,
for each spare and corner, the standby power of each state with its worst and
least state, the pull-down currents and the stack order, the tied power of
each state, and the recommended tie state.

Each run has its own folder under build/study/runs/CORNER/CELL/, which holds its
deck, its .spiceinit and its ngspice log. A failed or unreadable run stops the
study with that folder named, and no table, report or datasheet is written
from a partial set.

Checks
======

The unit tests in tests/test_study.py, tests/test_study_report.py and
tests/test_study_datasheet.py cover the following.

- The selectors and the report writer pick the worst and least states of
  unequal figures in either order. The report test runs the writer on the
  committed table tests/cases/leakage_unequal.csv and reads its worst and
  least columns, and the planted fault swapped_selector, which makes the writer
  put the least state in the worst column, must fail it.
- The pull-down current of a committed ngspice log equals the VSS current
  less the current of the high input, worked by hand, and the tail's
  flatness is tested just inside and just past 1 % in both directions.
- A failed ngspice run, a garbled log, a log that lacks one of its results, a
  committed table that lacks a state and a tail that never flattens each fail
  with the run's folder or the missing figure named, and leave no table.
- The datasheet's greatest op_tran_pct, its largest tie cells' share and its
  largest difference of i_pd from its tail, and the recommended tie state with
  the hottest run listed first and last, are each found among unequal values
  in both orders. The plots' bars and gridlines are checked on log scales
  whose foot lies below, at and above 1 pW, and the plot's width against its
  panels.
- The fresh figures of ``make study`` agree with reports/leakage.csv within
  0.5 %. The leakage report, the datasheet and its plots are written again
  from the committed tables and must equal the committed files, so a
  committed datasheet cannot go stale unnoticed. The study makes its report
  and datasheet from its figures as its table keeps them, to six significant
  digits, so that the committed tables give the same text.
- The pending list holds exactly the rivals' broken stack orders and
  operating points more than 10 % from their tails, at every corner run.

Sign-off's bench leakage_tail holds op_tran_pct of every efidle rival and
state at tt and ss, and i_pd against its tail at ss in state 00.

Five figures that sign-off does not simulate again are compared with a
second calculation in the unit tests. The table gives each comparison with
the figures of a run of the same calculations on the build of commit c8f1d95.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Tolerance
     - Study
     - Second
   * - Standby power of efi_nand2_eq in states 10 and 01 at tt (pW)
     - The power of every source at an operating point of a deck written in
       the test
     - 1 %
     - 37.149, 71.258
     - 37.149, 71.258
   * - Wiring share of the input capacitance of efi_nand2_eq's A at tt (fF)
     - The sum of the extracted capacitors at A, the one to Y counted twice
       because Y swings the other way
     - 3 %
     - 0.5656
     - 0.5662
   * - Stack-node voltage of efi_nand2_eq in states 00 and 10 at tt (mV)
     - An operating point of a deck written in the test
     - 1 %
     - 49.67, 1032
     - 49.67, 1032
   * - Delay of efi_nand2_eq from A to the fall and the rise of Y at tt (ps)
     - The typical Liberty at a slew of 0.0966 ns and a load of 0.0234 pF
     - 2 %
     - 126.97, 134.30
     - 126.96, 134.29
   * - Delay of efi_nand2_eq from A and from B to the fall and the rise of Y
       into four efi_inv_1 inputs at tt (ps)
     - The chord of the typical Liberty at a slew of 0.0966 ns between its
       loads of 1 and 23.4 fF, taken at four times the input capacitance of
       efi_inv_1 in that Liberty, 9.62 fF
     - 12 %
     - 73.40, 78.74, 75.05, 83.22
     - 76.83, 82.38, 80.79, 88.78

The standby power is compared in state 10 and in state 01. In state 01 the
high input B carries 44 % of the power, so a power that left out the input
drivers would fail, while in state 10 the input carries 0.004 %.

The wiring share is the input capacitance of the extracted netlist less that
of the same netlist with its capacitors taken out.

The study's own delay deck is compared with the Liberty at a grid point,
driving a lumped load of 23.4 fF. The rise and the fall of one input are 6
and 8 % apart there, which the 2 % tolerance tells apart. The delay that the
study reports, into four efi_inv_1 inputs, lies between the table's first two
loads and is compared with the table's chord between them. In the run above
the chord lies 4.6 to 7.6 % over the study's delays. The tolerance of 12 %
holds that and refuses a delay half or twice as large, and a swapped rise and
fall are left to the comparison at the grid point.

The compared cells add the second calculations below, in
tests/test_study_compared.py. The study's figures are those of
reports/leakage.csv from ``make datasheet`` on commit 0786376, and the second
calculations were run on the same build.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Tolerance
     - Study
     - Second
   * - Reverse current of the NWell of efi_fill_1 and efi_fill_2, and their
       difference, at tt, 1.2 V and 27 C (fA)
     - The kit's ddnwpsub by hand from its model card at the fill bench's
       sides and gmin
     - 1 %
     - 1.13772, 1.16289, 0.02517
     - 1.13772, 1.16289, 0.02517
   * - Delay of efi_inv_1 from A and of efi_spare_c from A2 to the rise and
       the fall of their outputs into four efi_inv_1 inputs at tt (ps)
     - The chord of the typical Liberty, as for efi_nand2_eq, with the ratio
       of rise to fall held within 5 % of the chord's
     - 12 % and 25 %
     - 73.53, 78.89, 279.45, 160.07
     - 74.87, 82.62, 333.40, 188.47
   * - Standby power of efi_spare_c in states 000 and 111 at tt and at ss (pW)
     - The leakage_power of each state in the typical and slow Liberty
     - 1 %
     - 9.455, 13.83, 18.83, 82.61
     - 9.455, 13.83, 18.83, 82.61
   * - Standby power of sg13g2_inv_1 with A low and high, and of
       sg13g2_tiehi and sg13g2_tielo, at tt (pW)
     - The kit's typical Liberty
     - 20 %
     - 37.48, 78.51, 53.20, 54.28
     - 43.54, 82.47, 58.07, 57.85
   * - Reverse current of efi_ant_1 at tt times the supply (pW)
     - The leakage_power of efi_ant_1 with A high in the typical Liberty
     - 1 %
     - 101.97
     - 101.97

The well figure is taken at 27 C because the hand calculation holds only at
the model's reference temperature. The NWell is held by the fill bench's own
lines, so a change to that bench moves the study's figures with it. Four
efi_inv_1 inputs load the slow edge of efi_spare_c's stacked inverter like
about 7.5 fF, less than the 9.6 fF of four Liberty pin capacitances, so the
chord lies 18 to 19 % over the study's A2 delays and the tolerance there is
25 %. Each tolerance refuses a figure half or twice as large, and a swapped
rise and fall is refused by the ratio of the edges. The kit's Liberty lies up
to 16 % over the study's extracted figures, as it does for the NAND2s in the
datasheet.
