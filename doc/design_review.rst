=============
Design review
=============

This document keeps the findings R1 to R11 of Design review of the plan as a
table. Each row gives the failing case, its severity, the fix that the plan
(efidle architecture) takes for it and the test or run that covers it. At
present the cell template, the rule table, the primitives, the Metal1 channel
router, the LEF writer, the characteriser, the standby-power measurement, the
L sweep, the tie start-up benches, the leakage study with its report and
datasheet, the routed block counter8 with its spare insertion and standby
report, the CDL view, and the cells efi_inv_1, efi_nand2_eq, efi_nand2_min,
efi_nand2_lng, efi_tiehi_1 and efi_tielo_1 are built. The cells go through
sign-off's drc, abutment, lvs, pex, lef, original, routed, logic, liberty,
arcs, spec and rebuilt checks, and the planted faults n1 cut, poly end-cap, pin off
metal, tie contact and swapped selector go through sign-off's faults check.
Where the covering part comes later, the row says so, and the finding is held
open in the pending list, signoff/pending, until that part is built.

.. list-table:: Findings of the design review of the plan
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Standby leakage was taken as the VDD current alone. The gate current
       into a high input comes from its driver, which in a tied spare is a
       tie cell fed from VDD, so the least-state selector picked the worst
       state of efi_nand2_eq at -40 C and an L sweep picked a pair that leaks
       more than efi_nand2_eq.
     - High
     - Standby power is the power delivered by all sources, VDD and every
       input driver, and every terminal current is printed. Ranking, the
       selectors, the L sweep and the tie polarity all use it.
     - efidle.leakage sums the power of every source, and the Liberty
       leakage and the L sweep both take it from there. A unit test
       compares state A = 1, B = 0 of efi_nand2_eq at tt, read from a
       committed ngspice log, with the hand sum of its terminal powers, and
       sign-off's arcs check compares the Liberty leakage with fresh runs.
       The leakage study measures every rival and the kit's two NAND2 cells
       at tt and ss in CI (``make study``), and its selectors, report and tie
       state all take the power from all sources. A unit test holds the
       study's standby power of efi_nand2_eq in state 10 at tt to its Liberty
       leakage within 1 %.
   * - R2
     - The plan reported that the kit's Liberty and ngspice disagreed on
       sg13g2_nand2_1 with both inputs low. The ngspice figure was a net of
       two currents, because ngspice reads ``print -i(vdd) -i(va)`` as one
       difference.
     - High
     - The sentence was removed from the plan. Each current is printed on its
       own line.
     - A unit test reads each terminal current of a committed ngspice log
       from its own line, and the same log with a current missing or garbled
       fails. The leakage study prints every terminal current of every spare
       and state in its table, and the datasheet sets the kit's
       sg13g2_nand2_1 and sg13g2_nand2_2 at tt beside the leakage of the
       kit's typical Liberty.
   * - R3
     - A stack-order test on the VDD current fails where the stack effect
       holds, because gate current hides the difference in pull-down current.
       At -40 C every rival failed it and would have stayed pending for good.
     - High
     - The stack order is judged on i_pd, the VSS current less what the high
       inputs feed in. A rival that still breaks it is listed as a miss. The
       i_pd figure gets its own comparison with the transient tail at one
       point.
     - The leakage study judges the stack order on i_pd at tt, ss, -40 C and
       125 C, and a unit test holds the pending list to exactly the rivals
       whose order breaks. Sign-off's bench leakage_tail compares i_pd of
       each efidle rival with its own transient tail at ss in state 00, and
       the study makes the same comparison for every spare.
   * - R4
     - An input's poly contact on its own gate column, in the gap between the
       rows, puts its Metal1 closer to the next diffusion column's Metal1
       than M1.b allows. Every diffusion column of efi_inv_1 lies beside its
       input, so no device order could be routed.
     - High
     - The poly jogs sideways to a contact pad at least 0.39 um from any
       column that crosses the gap. The n1 contact of efi_nand2_eq sits low
       in its column so that Y crosses above it.
     - Sign-off's drc and lvs of efi_inv_1 and efi_nand2_eq.
   * - R5
     - OpenROAD-flow-scripts removes logic with no load before placement, so
       a spare with an open output and its tie cells would vanish and the
       routed check would fail. The platform also overrides the tie cell
       variables, and efi_ant_1 had no place in the block.
     - High
     - A PRE_FLOORPLAN_TCL hook sets dont_touch on every inserted instance.
       The tie cells are named on the make command line. One efi_ant_1 is
       placed on a counter input.
     - Sign-off's routed check passes in CI on counter8, which holds a
       spare of every Release 1 cell (doc/block.rst). In tests/test_spares.py
       every inserted instance and net is dont_touch and survives
       eliminate_dead_logic, and a control run with the flags cleared loses
       all of them. The tie cells go on the make command line in
       efidle.block.flow.variables. The script places any antenna cell of the
       library, tried with the kit's sg13g2_antennanp as a stand-in, and
       places efi_ant_1 on the counter's input en.
   * - R6
     - A dog-bone column on the contacted poly pitch brings the widened Activ
       too close to the gate poly for Gat.d, and the kit's deck flags it.
     - Medium
     - Dog-bone columns use a 0.57 um pitch, and Gat.d is in the rule table.
       efi_nand2_min still fits 4 sites.
     - Sign-off's drc of efi_nand2_min, whose columns are all dog-bones, in
       every CI run.
   * - R7
     - ngspice runs two threads by default, so a pool of nproc workers
       oversubscribes the cores. The L sweep and characterisation at both
       corners would then exceed the CI budget on a 2-core machine.
     - Medium
     - Every deck's init sets num_threads=1. The L sweep screens by delay
       first and runs as a make target with its result committed. CI prints
       its core count.
     - .ci/run prints the core count, and ``make`` prints the number of
       ngspice runs, the workers and the time of each corner's
       characterisation into the CI log. ``make lsweep`` prints its time and
       core count, and its report, doc/lsweep.rst, names the run that made
       it.
   * - R8
     - The n1 cut fault allowed removing only the Metal1 pad of n1. NA and NB
       then stay joined by diffusion, lvs still matches, and the fault goes
       unnoticed.
     - Medium
     - The patch opens the Activ of n1 between the A and B gates, contact
       included.
     - The n1 cut ``[[fault]]`` entry, which is expected to fail lvs of
       efi_nand2_eq.
   * - R9
     - The swapped selector patch changes the report writer, but the planned
       tests exercised only the selector functions, so the fault would have
       gone unnoticed.
     - Medium
     - The report test runs the writer on a committed table of unequal
       figures in both orders and reads its worst and least columns.
     - tests/test_study_report.py runs the report writer on the committed
       table tests/cases/leakage_unequal.csv and reads its worst and least
       columns. The ``[[fault]]`` entry swapped_selector patches the writer to
       put the least state in the worst column, and sign-off's faults check
       requires ``make report-test`` to fail on it.
   * - R10
     - The data flow and the corner table gave the Liberty files different
       names, so a ``[[rebuilt]]`` pair for lib/ could never match.
     - Medium
     - Each corner has one name in build/lib and lib.
     - The characteriser takes each file's name from the corner's Liberty
       file in signoff/efidle.toml, and sign-off's rebuilt check holds the
       ``[[rebuilt]]`` pair of lib/ and build/lib equal.
   * - R11
     - The pin rule assumed Metal2 tracks on a 0.48 um pitch, while the flow
       lays Metal2 tracks on a 0.42 um pitch, so pins placed by that rule
       could not be relied on for access.
     - Medium
     - Input pins are at least 0.26 by 0.36 um so that a Via1 lands on them,
       and pin access is proven by the routed block.
     - Sign-off's routed check passes in CI on counter8, where the flow's
       detailed router reaches every pin of the inserted spares and ties.

Second review of the plan
=========================

A second reading of the plan and its specification found two further cases.
Nothing was simulated for them. The table gives each case as it holds for the
plan, with the rule taken and its status.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Rule taken
     - Status
   * - 1
     - efi_spare_c ties A and B inside the cell (the plan's section Cells,
       row efi_spare_c). An ECO that drives A from a kit inverter fights the
       tie's N device, which stays fully on. The level is degraded and a
       static current flows far above the leakage the cell is meant to save.
       Reusing the gate would need a Metal1 cut inside the cell rather than a
       routing change alone.
     - The spare brings the tie outputs out as their own pins and leaves A
       and B undriven inside. The spare-insertion netlist joins them in block
       routing, where an ECO can cut them. Standby power is measured with
       them joined.
     - Not built yet. The rule is written into the cell's description, and
       the case is on the pending list, signoff/pending.
   * - 2 (S2)
     - The tie start-up benches leave out ss at 1.08 V and -40 C with a
       10 ns ramp. That is the one corner where schematic probes showed
       efi_tielo_1 peaking at 0.45 V for 9 ns (the plan's sections Cells,
       Corners and Sign-off configuration). A tie that extraction or a later
       resize leaves near mid-rail there would pass every tie row.
     - The tie cells' DC and supply-ramp benches run at -40 C as well as at
       the corners' own temperatures, with ``[[spec]]`` limits on the
       excursion and on the distance from the rail from 100 ns after the
       ramp.
     - Built. The rows tie_lo_excursion, tie_hi_excursion, tie_lo_settled and
       tie_hi_settled of signoff/efidle.toml run at ss and -40 C with each
       ramp, and the worst excursion of both ties falls there with the 10 ns
       ramp. The rows
       tie_lo_dc and tie_hi_dc hold the operating point at the same
       temperatures. doc/cells.rst, section Start-up, gives the worst figures.

Later findings
==============

Comparing the LEF of the first cells with their extraction found one more
case.

.. list-table:: Findings from the views of the first cells
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - The LEF gave Y of efi_nand2_eq an ANTENNADIFFAREA of 0.5520 um²,
       while its extracted netlist holds 0.6624 um² of Y diffusion as ad plus
       as. The writer counted the Activ of the contact columns and left out
       the finger Activ between a column and its gates. The kit's
       sg13g2_nand2_1 reports exactly the sum in its own extracted netlist.
     - Low
     - ANTENNADIFFAREA is the whole Activ area of the net outside the gates,
       the union of the row's Activ between the gate poly on either side of
       each column.
     - A unit test compares every output's ANTENNADIFFAREA with the sum of
       ad and as in build/extracted/NAME.spice for every logic cell, and one
       input of each of three cells against W times L worked by hand.

Review of the block
===================

The review of the plan's block and row support found the cases below. B2
is held open until efi_ant_1 exists, and the pending list names what
remains.

.. list-table:: Findings of the review of the block
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - OpenSTA's report_power charges nothing, and warns of nothing, for a
       placed master with no Liberty cell. A block filled with cells that
       have no Liberty group would read far too little standby power, and a
       check against the same Liberty would still agree.
     - High
     - The block step fails when a placed master has no Liberty cell at
       either corner, and the block's standby figures come from the Total
       row of report_power. Every row-support cell gets a Liberty group with
       its area and leakage.
     - test_a_placed_master_without_liberty_stops_the_block_step in
       tests/test_block_standby.py gives the check a master list with a
       master that no Liberty file holds, and
       test_a_placed_filler_master_without_liberty_stops_either_run in
       tests/test_block_fillers.py does so for the block filled with efidle's
       cells and for the block filled with the kit's. The block step holds
       every inserted instance to its Liberty leakage at both corners (SB2),
       and the fill and decap cells' total to the sum of their Liberty
       leakage within 1 % at both corners, in both blocks
       (test_a_filler_total_off_its_liberty_sum_by_more_than_one_percent_is_refused).
       efi_fill_1, efi_fill_2, efi_decap_4 and efi_decap_8 have Liberty
       groups, marked as the kit marks its own, and doc/block.rst sets the
       block filled with them beside the block filled with the kit's cells.
       efi_ant_1's group carries its area, pin A's capacitance and its
       leakage with A low and high.
   * - B2
     - efi_ant_1 would be in the library but never in the block, because the
       insertion script added logic cells only and the flow inserts its own
       diode only at an antenna violation. Sign-off's routed check needs every
       row cell, so routed would stay open.
     - High
     - The insertion script takes its cells from the library's Liberty file
       and places one dont_touch antenna cell with its input on a counter
       input, named by SPARE_ANTENNA_NET in block/counter8/config.mk.
     - tests/test_spares.py inserts the kit's sg13g2_nor2_1 and
       sg13g2_antennanp as stand-ins for new library cells, held and
       dont_touch, with the antenna's input on the named net, and
       tests/test_block_plan.py writes an antenna record for a one-input cell
       of a test library. efi_ant_1 is placed on en in counter8, sign-off's
       routed check passes with it in the block, and the block step fails
       when the final database lacks it
       (test_a_signed_off_block_lacking_the_antenna_cell_is_refused in
       tests/test_block_fillers.py).
   * - B3
     - The decap aim could not be met by efi_decap_4 drawn as the kit draws
       its decap. A PMOS contacted on both sides is at most 1.24 by 1.03 um
       in 4 sites, about 0.88 of the kit's capacitance per area, and the
       PMOS leakage per fF at ss 125 C is about 0.40 of the kit's, which the
       device type sets.
     - Medium
     - The aim at ss is 0.45, with its reason in the spec rows. The decap
       study measured the geometry, and efi_decap_4 is contacted on one
       side, which gives its gate 0.11 um more length.
     - The decap study's table, reports/decap_study.csv, and
       doc/decap_study.rst. Drawn with the template's margins, the 4-site
       capacitor contacted on both sides gave 0.852 of the kit's capacitance
       per area and missed the aim, and efi_decap_4 gives 0.942. Sign-off's
       spec rows decap_cap_ratio_4, decap_leak_ratio_4_tt and
       decap_leak_ratio_4_ss and the same rows of efi_decap_8 hold the aim at
       tt and ss. test_capacitance_aim_at_its_limit and
       test_leakage_aim_at_its_limit in tests/test_decap_study.py hold the
       study's judgement at each limit.
   * - B4
     - The fill cell's DC bench could not fail. Magic extracts no well
       diode, so a fill cell's netlist holds capacitors only and its
       operating point is exactly 0 A whatever is drawn.
     - Medium
     - The fill bench holds the DC current between the rails below 1 pA,
       which a device drawn between them breaks, and reports the
       capacitance. The NWell's reverse current is computed from the drawn
       well and reported beside it.
     - The spec rows fill_dc_1 and fill_dc_2. In
       test_a_device_between_the_rails_breaks_the_dc_row of
       tests/test_bench_decks.py, an off NMOS of the kit's least size added
       to the extracted efi_fill_1 gave 3.10 pA at tt by the bench's own
       measurement line, in a run of the test at commit 0e8dcc1. The rows fill_nwell_1 and fill_nwell_2 report the
       NWell current, and test_fill_bench_nwell_sides_are_the_drawn_nwell
       and test_nwell_reverse_current_by_hand_is_ngspice_s in
       tests/test_row_benches.py hold the bench's well to the GDS and its
       current to a hand calculation from the kit's model cards.
   * - B5
     - The plan held that Yosys maps counter8 with no constant, so the tie
       cells named on the make command line would never serve the flow's own
       tie insertion.
     - Low
     - The spares' own ties are inserted by the script.
     - The case does not hold for this build. In the make block run on
       commit 55fe48f the flow's own tie insertion placed efi_tiehi_1 on the
       RESET_B inputs of the 8 sg13g2_dfrbpq_1, as the standby script lists
       them from the final database and doc/block.rst gives them.
       test_flow_ties_its_constants_with_efidle_cells in tests/test_block.py
       requires at least one such tie. Sign-off's lvs of the routed block
       covers them.

Review of the rivals and the ties
=================================

A reading of the code, tests and documents after the rivals and the tie cells
were built found seven faults. Each is mended, and the table gives the test or
run that now covers it.

.. list-table:: Findings of the review of the rivals and the ties
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - RT1
     - No check of the L sweep's delay could fail. Its test accepted any
       reference delay from 20 to 500 ps and sign-off does not simulate the
       sweep's deck, yet that delay sets the screen at 1.5 times
       efi_nand2_eq's and is reported. A deck that measured at 20 % or drove
       eight inverter inputs would have passed.
     - Medium
     - Each of the four delays of the sweep's deck on efi_nand2_eq is
       compared with the typical Liberty of efi_nand2_eq at the sweep's slew
       of 0.0966 ns and a load of four times efi_inv_1's input capacitance,
       taken linearly between the two load points around it. The two must
       agree within 5 %. In a run of the deck at commit 2f9c8a3 they
       differed by at most 1.2 % (75.94 against 76.83 ps for A rising),
       although the sweep runs the schematic into real inverter gates and the
       Liberty the extraction into a lumped capacitance. The rise and fall of
       one input lie 7 % apart in the Liberty.
     - Two tests in tests/test_lsweep.py, one for each arc and one for the
       sweep's worst delay, fresh and as committed. Copies of the deck with
       eight loads, with 20 % thresholds and with the output's crossings
       swapped each failed both.
   * - RT2
     - A unit test compared the Liberty area with the LEF size, which is a
       comparison that sign-off's liberty check makes for every cell and
       corner.
     - Low
     - The test is removed. The characteriser now takes each area from the
       built LEF.
     - Sign-off's liberty check.
   * - RT3
     - doc/cells.rst said that a length outside 0.14 to 1.00 um stops the
       build, but the lengths reader took anything above 0.13 um, and a test
       required 0.135 um to be read.
     - Low
     - A length must lie within the sweep's range, 0.14 to 1.00 um.
     - Tests in tests/test_lsweep.py read 0.14 and 1.00 um and refuse
       0.135 and 1.005 um.
   * - RT4
     - The tie ramp bench and doc/cells.rst said that coarser time steps
       left L_LO unsettled 100 ns after a 10 ns ramp. With steps of half the
       ramp and the grid source kept, L_LO settles after 1.22 ns, and it is
       left unsettled only when the grid source is removed too.
     - Low
     - The bench and the document say that the fine step keeps the peak and
       the settling time right, and that the grid source resolves the
       settling time to 0.1 ns.
     - Four ``signoff sim`` runs at ss and -40 C, with the step at ramp / 200
       and ramp / 2, each with the grid source and without it. doc/cells.rst,
       section Start-up, gives their figures.
   * - RT5
     - The Verilog models of the tie cells said that their delays were taken
       from Liberty tables at a stated slew and load, although they have no
       arc and no specify block, and a test required the phrase in every
       model.
     - Low
     - The slew and load are stated only for a cell with arcs. A cell without
       arcs is said to have none.
     - A test in tests/test_verilog.py fills a template of a cell without
       arcs, and the test of the committed models requires the stated point
       exactly where the Liberty gives a delay.
   * - RT6
     - The lengths of efi_nand2_lng lived in the sweep's lengths file and in
       the hand-written schematic, so a new sweep left the library failing
       lvs until somebody edited the schematic.
     - Medium
     - The L sweep writes the schematic from efi_nand2_eq's with the chosen
       lengths, and the layout reads its lengths from it. The lengths file
       is gone.
     - A test in tests/test_lsweep.py writes the schematic for 0.15 and
       0.20 um through the sweep's writer and builds the cell from it; the
       gate area on A and on B is 0.92 times 0.35 um². A second test holds
       the committed schematic equal to the writer's text for the committed
       sweep's pick.
   * - RT7
     - efidle.leakage, efidle.lsweep and efidle.characterise read a
       subcircuit's ports through efidle.layout, so every simulation module
       loaded gdstk and the layout code.
     - Low
     - efidle.netlist reads ports and devices, with its own NetlistError.
     - A test in tests/test_netlist.py imports the three modules in a fresh
       interpreter and finds neither gdstk nor any layout module loaded.

Review of the study and the block
=================================

A fresh CI run of the landed block, measured with OpenSTA one corner at a
time, and a reading of the study's and the block's code, tests and documents
found the eleven cases below. C1 is finding C1 of the plan's review of the
block corners. Each is mended, and the table gives the test or run that now
covers it. Block figures come from the make block run on commit 55fe48f.

.. list-table:: Findings of the review of the study and the block
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - The standby script read both corners' Liberty files into one OpenSTA
       with define_corners, which charges a master that has no
       leakage_power group the typical cell_leakage_power at ss. The block
       read 503.0 nW at ss, and the kit's sg13g2_tiehi 58.07 pW instead of
       14.34 pW.
     - High
     - Each corner runs in an OpenROAD process of its own that reads that
       corner's Liberty files alone.
     - tests/test_block_corners.py builds a small clocked database with the
       kit's sg13g2_tiehi and sg13g2_decap_4, whose single figures differ
       between the corners, and holds each corner's charge to that corner's
       Liberty. On the same database the standby script of commit 44a835c
       charged sg13g2_tiehi 58.07 pW at ss. The block run gives 157.6 nW at
       ss, and the kit's spare set 349 pW.
   * - SB2
     - The spares' OpenSTA total was held to their Liberty sum at tt and for
       the efidle set only, so C1 went unseen.
     - High
     - The block step holds every inserted instance of both sets, at every
       corner, to its Liberty leakage in its tied state, read by the
       project's own Liberty reader, within 1 %.
     - tests/test_block_standby.py moves one Liberty figure just inside and
       just past 1 % either way and charges each corner the other's figures,
       in both orders. tests/test_block.py holds both sets' totals to their
       Liberty sums at tt and ss.
   * - SB3
     - doc/leakage_study.rst and a test comment said that the Liberty chord
       lies 7 % under the study's delay into four inverter inputs. It lies
       over it.
     - Low
     - Both now give the figures of a run.
     - The chord test of SB6 and the second-calculation table of
       doc/leakage_study.rst.
   * - SB4
     - doc/block.rst said whatever the run gave that synthesis ties the
       flip-flops' reset high and that most of the block's total falls in
       OpenSTA's Clock group.
     - Low
     - The standby script lists the pins that each of the flow's own
       constants holds, and the parser reads every group row of
       report_power. The document takes both sentences from the run.
     - test_held_words_follow_the_run and
       test_fill_words_give_the_shares_of_the_run in tests/test_block.py,
       and the group and constant cases of tests/test_block_standby.py.
   * - SB5
     - The study's standby power of efi_nand2_eq was compared with the
       Liberty written from the same decks, reader and netlist, so the two
       could not disagree.
     - Medium
     - The test writes its own deck with ideal sources and sums the power
       of every source, in states 10 and 01.
     - test_standby_power_matches_a_deck_written_here in
       tests/test_study.py. A copy of the study whose power counted VDD
       alone gave 40.08 pW in state 01 against 71.26 pW and failed it.
   * - SB6
     - The study's delays were only held between the Liberty values at the
       two loads around them, a window from 45.5 to 127.0 ps for A fall.
     - Medium
     - Each delay is held to the chord at four times efi_inv_1's input
       capacitance within 12 %.
     - test_study_delay_into_four_inverters_matches_the_liberty_chord in
       tests/test_study.py. A fall of A scaled by 1.7 or 0.62 passed the
       window and fails the chord.
   * - SB7
     - Three greatest-value picks of the datasheet and the hottest-run pick
       of the recommendation had no test with unequal values in both orders.
     - Medium
     - Tests added. The datasheet's picks now keep the first of equals, like
       the rest of the project.
     - test_greatest_operating_point_share_of_unequal_figures,
       test_largest_tie_share_of_unequal_figures and
       test_largest_pull_down_difference_of_unequal_figures in
       tests/test_study_datasheet.py, and
       test_hottest_run_decides_wherever_it_is_listed in
       tests/test_study_report.py.
   * - SB8
     - Only the study table was compared with a fresh run. The report and the
       datasheet were written from unrounded figures, so one cell of
       reports/leakage.md (39.11 pW) did not come back from the table
       (39.10496 pW, 39.1).
     - Medium
     - The study writes its report and datasheet from its figures as its
       table keeps them, and the generated files were written again by make
       datasheet.
     - test_committed_file_follows_the_committed_tables in
       tests/test_study.py writes the report, the datasheet and its plots
       from the committed tables and compares them with the committed files,
       and test_report_and_datasheet_of_a_run_come_back_from_its_table in
       tests/test_study_datasheet.py.
   * - SB9
     - doc/block.rst set the set of every efidle cell beside its kit copy,
       which holds the rivals that lose, and gave no figure for the spare
       that the datasheet recommends.
     - Medium
     - The datasheet ranks the spares and names the recommended one.
       doc/block.rst gives it first, with its tie, beside sg13g2_nand2_1 and
       the kit's tie in the same state at each corner, and labels the whole
       set as the routing set.
     - The ranking tests in tests/test_study_report.py and
       tests/test_study_datasheet.py, and
       test_recommended_spare_leaks_less_than_the_kit_nand2_in_the_same_state
       in tests/test_block.py.
   * - SB10
     - The block's standby reader raised UnicodeDecodeError on a file that
       is not UTF-8, and so did the flow table, the flow metrics, the design
       config and the study table.
     - Low
     - Each reader fails with its file named.
     - A garbled-byte test for each reader in tests/test_block_standby.py,
       tests/test_block_flow.py and tests/test_study_table.py.
   * - SB11
     - Five one-token mutations of the measurement code survived the unit
       tests: in efidle/study/datasheet.py the greatest op_tran_pct taken as
       the least, the i_pd difference summed, the plot's log foot added and
       its width divided, and in efidle/characterise a kit header whose first
       load or slew is 0 accepted.
     - Medium
     - Tests added.
     - In the same order, test_greatest_operating_point_share_of_unequal_figures,
       test_largest_pull_down_difference_of_unequal_figures,
       test_plot_heights_follow_the_log_scale_whatever_its_foot,
       test_plot_is_wide_enough_for_every_panel, and the zero-slew and
       zero-load cases of test_bad_kit_headers_are_refused. Each was run
       against a mutated copy and failed.

Review of the antenna cell
==========================

Findings C2, C3 and C6 of the plan's review of the block corners, the antenna
cell and the spare cluster concern efi_ant_1, and the plan was changed for
each before the cell was drawn. The table gives the test or run that covers
each. C4 and C5 concern efi_spare_c, which is not built yet.

.. list-table:: Findings of the review of the antenna cell
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C2
     - A 0.78 um junction in a 2-site cell sits 0.09 um from each cell edge,
       0.18 um from the next efi_ant_1 and 0.20 um from the Activ of
       sg13g2_xor2_1, below Act.b, so the routed block's DRC would depend on
       the placer. Without the diode recognition layer Magic extracts no
       diode and LVS fails.
     - High
     - The junction keeps half of Act.b from each cell edge and is 0.75 by
       0.815 um. The primitive draws Recog.diode 0.02 um past the Activ, as
       measured from the kit's cell into tech/template.toml.
     - Sign-off's abutment check, whose array puts efi_ant_1 beside itself,
       beside every other efidle cell and beside sg13g2_xor2_1, named in
       library.abuts with the kit's default neighbours, and its lvs of
       efi_ant_1. On a copy of the working tree of commit b23e33d with the
       margin set to 0.09 um, a 0.78 by 0.78 um junction, sign-off's
       abutment check reported 5 Act.b violations, against efi_ant_1 and
       sg13g2_xor2_1, where the drawn cell passed. The margin is held by
       test_junction_keeps_half_act_b_from_each_side and
       test_a_different_act_b_moves_the_margin in
       tests/test_antenna_cell.py, and the measured overhang by the marker
       cases of tests/test_tech.py.
   * - C3
     - The reverse current of the kit's dantenna at 1.2 V is the breakdown
       term of its area diode, which ngspice does not scale by area, so a
       hand check from the saturation current fails and one fitted to the
       breakdown term cannot see a junction of half or twice the size. The
       default gmin adds 1.2 pA a diode, 31 % of the reading at -40 C.
     - Medium
     - The bench and the Liberty measurement run with gmin at 1e-15 S. The
       drawn size is checked through the capacitance of A at 0 V, and the
       reverse current is stated beside its hand value and the kit's
       Liberty figure.
     - tests/test_antenna_bench.py. The bench figures here are those of
       sign-off's spec table in the .ci/run of commit f8d2dee, and the hand
       values those that the tests compute. The capacitance by hand from the
       model's area and perimeter terms and the extracted wiring is 0.7505 fF
       against the bench's 0.7494 fF at tt
       (test_capacitance_by_hand_is_the_bench_figure), the kit's 0.78 um
       junction gives 0.627 fF, and a junction of twice the area gives 1.95
       times the capacitance and the same current
       (test_dantenna_at_double_area_draws_the_same_current_and_twice_the_capacitance).
       The reverse current by hand is 84.98 pA at tt, as the bench reads it
       (test_reverse_current_by_hand_is_the_bench_figure). The kit's 4.32 pW
       is three diodes times the default gmin times the square of 1.2 V
       (test_kit_antennanp_liberty_leakage_is_only_the_gmin_current_of_three_diodes).
       test_bench_gmin_is_the_liberty_deck_s holds the bench's gmin to the
       Liberty measurement's.
   * - C6
     - The CDL view wrote M devices only. The kit writes the antenna diode
       anode first, and a line with A first would be forward biased
       whenever A is high and unmatched in the kit's LVS deck.
     - Low
     - efidle.cdl writes D lines in the kit's form, VSS first, with w, l, a
       and p, and refuses a dantenna whose anode is not VSS.
     - test_antenna_line_has_the_form_of_the_kit_s_antenna_line and
       test_kit_sizes_reproduce_the_kit_s_antenna_lines in
       tests/test_cdl.py hold efi_ant_1's line to the kit's sg13g2_antennanp
       line. The kit's KLayout LVS deck matches efi_ant_1's GDS against the
       view and refuses a view written cathode first
       (test_kit_lvs_deck_refuses_an_antenna_written_cathode_first).
