=============
Design review
=============

This document mirrors the findings of Design review of the plan, R1 to R11,
and of the reviews that followed, with the test or run that covers each. The
cell template, rule table, primitives, Metal1 channel router, LEF writer,
characteriser, standby-power measurement, L sweep, tie start-up benches,
leakage study with its report and datasheet, decap study, CDL view and the
routed block counter8 with its spares are built. So are efi_inv_1,
efi_nand2_eq, efi_nand2_min, efi_nand2_lng, efi_tiehi_1, efi_tielo_1,
efi_fill_1, efi_fill_2, efi_decap_4, efi_decap_8, efi_ant_1 and efi_spare_c,
which pass sign-off's drc, abutment, lvs, pex, lef, original, routed, logic,
liberty, arcs, spec and rebuilt checks. The logic items of efi_spare_c's tie
pins L_HI and L_LO are the exception, open on the pending list because the
check asks a constant output of a cell with inputs for two levels. The planted faults n1 cut, poly end-cap, pin
off metal, tie contact and swapped selector go through its faults check. A
finding whose covering part is not built yet stays on the pending list.

.. list-table:: Findings of the design review of the plan
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Standby leakage left out the gate current that a tie feeds from VDD,
       so the selector picked the worst state of efi_nand2_eq at -40 C.
     - High
     - Standby power is the power of all sources, VDD and every input
       driver, wherever leakage is ranked.
     - Unit tests hold state A = 1, B = 0 of efi_nand2_eq at tt from a
       committed log to the hand sum of its terminal powers, and the study's
       state 10 at tt to its Liberty leakage within 1 %. Sign-off's arcs
       check compares the Liberty leakage with fresh runs, and ``make study``
       measures it at tt and ss in CI.
   * - R2
     - The plan's mismatch between the kit's Liberty and ngspice on
       sg13g2_nand2_1 came from ``print -i(vdd) -i(va)``, which ngspice reads
       as one difference.
     - High
     - The sentence is removed from the plan, and each current is printed on
       its own line.
     - A unit test reads each current of a committed log and fails a log
       with one missing or garbled. The datasheet sets sg13g2_nand2_1 and
       sg13g2_nand2_2 beside the kit's Liberty.
   * - R3
     - A stack-order test on the VDD current, where gate current hides the
       pull-down difference, failed every rival at -40 C.
     - High
     - The order is judged on i_pd, the VSS current less what the high
       inputs feed in.
     - The study judges it at tt, ss, -40 C and 125 C, and a unit test holds
       the pending list to the rivals that break it. Sign-off's bench
       leakage_tail holds i_pd to the transient tail at ss in state 00.
   * - R4
     - A poly contact on the input's own gate column breaks M1.b to the next
       column, so efi_inv_1 could not be routed.
     - High
     - The poly jogs to a pad at least 0.39 um from any column crossing the
       gap.
     - Sign-off's drc and lvs of efi_inv_1 and efi_nand2_eq.
   * - R5
     - OpenROAD-flow-scripts removes unloaded logic before placement, so the
       spares and their ties would vanish.
     - High
     - A PRE_FLOORPLAN_TCL hook sets dont_touch on every inserted instance,
       and the ties are named on the make command line.
     - Sign-off's routed check in CI on counter8. In tests/test_spares.py
       every inserted instance survives eliminate_dead_logic, and a control
       run without the flags loses them all.
   * - R6
     - A dog-bone column on the contacted poly pitch breaks Gat.d.
     - Medium
     - Dog-bone columns use a 0.57 um pitch.
     - Sign-off's drc of efi_nand2_min, which fits 4 sites with dog-bone
       columns only.
   * - R7
     - ngspice runs two threads by default, so nproc workers would overrun
       the CI budget on 2 cores.
     - Medium
     - Every deck sets num_threads=1, and the L sweep is a make target with
       its result committed.
     - .ci/run prints the core count, ``make`` the ngspice runs, workers and
       corner times, and ``make lsweep`` its time and core count.
   * - R8
     - The n1 cut fault removed only the Metal1 pad, so lvs still matched.
     - Medium
     - The patch opens the Activ of n1 between the A and B gates.
     - The n1 cut ``[[fault]]`` entry, which must fail lvs of efi_nand2_eq.
   * - R9
     - The swapped selector patch changes the report writer, which the
       planned tests did not run.
     - Medium
     - The report test runs the writer on unequal figures in both orders.
     - tests/test_study_report.py on tests/cases/leakage_unequal.csv. The
       faults check requires ``make report-test`` to fail on swapped_selector.
   * - R10
     - The Liberty files had two names, so the ``[[rebuilt]]`` pair for
       lib/ could never match.
     - Medium
     - Each corner's file takes its one name from signoff/efidle.toml.
     - Sign-off's rebuilt check of lib/ against build/lib.
   * - R11
     - The pin rule assumed Metal2 tracks on a 0.48 um pitch, where the flow
       uses 0.42 um.
     - Medium
     - Input pins are at least 0.26 by 0.36 um so that a Via1 lands on them.
     - Sign-off's routed check in CI on counter8.

Second review of the plan
=========================

A second reading of the plan and its specification found two cases, for
which nothing was simulated.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Rule taken
     - Status
   * - S1
     - efi_spare_c ties A and B inside the cell, so an ECO that drives A
       fights the tie's N device and draws static current.
     - The tie outputs are brought out as pins and joined to A and B in block
       routing, where an ECO can cut them.
     - Not built yet. The case is on the pending list.
   * - S2
     - The tie start-up benches leave out ss at 1.08 V and -40 C with a 10 ns
       ramp, where schematic probes showed efi_tielo_1 at 0.45 V for 9 ns.
     - The tie benches also run at -40 C, with ``[[spec]]`` limits on the
       excursion and on the level from 100 ns after the ramp.
     - Built. tie_lo_excursion, tie_hi_excursion, tie_lo_settled,
       tie_hi_settled, tie_lo_dc and tie_hi_dc run at ss and -40 C. efidle
       cells, section Start-up, gives the worst figures.

Later findings
==============

Comparing the LEF of the first cells with their extraction found one case.

.. list-table:: Findings from the views of the first cells
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - The LEF gave Y of efi_nand2_eq an ANTENNADIFFAREA of 0.5520 um²,
       against 0.6624 um² of ad plus as extracted, as sg13g2_nand2_1 reports.
     - Low
     - ANTENNADIFFAREA is the whole Activ of the net outside the gates.
     - A unit test holds every logic cell's output to ad plus as in
       build/extracted/NAME.spice, and one input of three cells to W times L.

Review of the block
===================

The review of the plan's block and row support found five cases.

.. list-table:: Findings of the review of the block
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - OpenSTA's report_power silently charges nothing for a placed master
       with no Liberty cell.
     - High
     - The block step fails on such a master, and every row-support cell has
       a Liberty group.
     - test_a_placed_master_without_liberty_stops_the_block_step in
       tests/test_block_standby.py, and
       test_a_placed_filler_master_without_liberty_stops_either_run and
       test_a_filler_total_off_its_liberty_sum_by_more_than_one_percent_is_refused
       in tests/test_block_fillers.py.
   * - B2
     - efi_ant_1 would never reach the block, since the insertion script
       added logic cells only.
     - High
     - The script takes its cells from the Liberty file and places one
       antenna cell on the input named by SPARE_ANTENNA_NET.
     - tests/test_spares.py with sg13g2_nor2_1 and sg13g2_antennanp as
       stand-ins, tests/test_block_plan.py, and
       test_a_signed_off_block_lacking_the_antenna_cell_is_refused in
       tests/test_block_fillers.py. Sign-off's routed check passes with
       efi_ant_1 on en.
   * - B3
     - A 4-site decap drawn as the kit's, at most 1.24 by 1.03 um, reaches
       about 0.88 of the kit's capacitance per area, and its leakage per fF
       at ss 125 C is about 0.40 of the kit's.
     - Medium
     - The aim at ss is 0.45, and efi_decap_4 is contacted on one side for
       0.11 um more gate.
     - reports/decap_study.csv gives 0.852 of the kit's capacitance per area
       contacted on both sides and 0.942 for efi_decap_4. Spec rows decap_cap_ratio_4, decap_leak_ratio_4_tt,
       decap_leak_ratio_4_ss and those of efi_decap_8, with
       test_capacitance_aim_at_its_limit and test_leakage_aim_at_its_limit
       in tests/test_decap_study.py.
   * - B4
     - The fill DC bench could not fail, as Magic extracts no well diode.
     - Medium
     - The bench holds the current between the rails below 1 pA and reports
       the NWell current of the drawn well.
     - Rows fill_dc_1, fill_dc_2, fill_nwell_1 and fill_nwell_2. An off NMOS
       added to efi_fill_1 gave 3.10 pA at tt at commit 0e8dcc1 in
       test_a_device_between_the_rails_breaks_the_dc_row
       (tests/test_bench_decks.py). The well current is held by
       test_fill_bench_nwell_sides_are_the_drawn_nwell and
       test_nwell_reverse_current_by_hand_is_ngspice_s
       (tests/test_row_benches.py).
   * - B5
     - The plan held that Yosys maps counter8 with no constant, so the flow
       would never use the named tie cells.
     - Low
     - The spares' own ties are inserted by the script.
     - The case does not hold. The make block run on commit 55fe48f tied
       RESET_B of the 8 sg13g2_dfrbpq_1 with efi_tiehi_1, as
       test_flow_ties_its_constants_with_efidle_cells in tests/test_block.py
       requires, and sign-off's lvs of the routed block covers them.

Review of the rivals and the ties
=================================

A reading of the code, tests and documents after the rivals and the ties were
built found seven faults, each mended.

.. list-table:: Findings of the review of the rivals and the ties
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - RT1
     - The L sweep's delay sets the screen at 1.5 times efi_nand2_eq's, yet
       its test accepted 20 to 500 ps and sign-off does not simulate it.
     - Medium
     - Each delay is held within 5 % of the typical Liberty at a slew of
       0.0966 ns and a load of four efi_inv_1 inputs.
     - Two tests in tests/test_lsweep.py. At commit 2f9c8a3 deck and Liberty
       differed by at most 1.2 % (75.94 against 76.83 ps), and copies with
       eight loads, 20 % thresholds or swapped crossings failed both.
   * - RT2
     - A unit test repeated sign-off's comparison of Liberty area with LEF.
     - Low
     - The test is removed, and the area is taken from the built LEF.
     - Sign-off's liberty check.
   * - RT3
     - The lengths reader took anything above 0.13 um, and a test required
       0.135 um to be read.
     - Low
     - A length must lie from 0.14 to 1.00 um.
     - Tests in tests/test_lsweep.py read 0.14 and 1.00 um and refuse 0.135
       and 1.005 um.
   * - RT4
     - Coarse steps were blamed for L_LO being unsettled 100 ns after a 10 ns
       ramp, but with the grid source kept it settles after 1.22 ns.
     - Low
     - The bench and efidle cells, section Start-up, say that the fine step
       keeps the peak right and the grid source resolves settling to 0.1 ns.
     - Four ``signoff sim`` runs at ss and -40 C, at ramp / 200 and ramp / 2,
       each with and without the grid source.
   * - RT5
     - The tie cells' Verilog models claimed Liberty delays although they
       have no arc.
     - Low
     - A slew and load are stated only for a cell with arcs.
     - A test in tests/test_verilog.py fills the template of a cell without
       arcs.
   * - RT6
     - The lengths of efi_nand2_lng lived in two files, so a new sweep broke
       lvs.
     - Medium
     - The L sweep writes the schematic, and the layout reads it.
     - tests/test_lsweep.py builds the cell from the writer for 0.15 and
       0.20 um and finds 0.92 times 0.35 um² of gate on A and B. A second
       test holds the committed schematic to the writer's text.
   * - RT7
     - Every simulation module loaded gdstk through efidle.layout.
     - Low
     - efidle.netlist reads ports and devices.
     - tests/test_netlist.py imports the simulation modules in a fresh
       interpreter and finds no layout module.

Review of the study and the block
=================================

A CI run of the landed block, measured with OpenSTA one corner at a time, and
a reading of the study's and the block's code, tests and documents found
eleven cases, each mended. C1 is finding C1 of the plan's review of the block
corners. Block figures come from the make block run on commit 55fe48f.

.. list-table:: Findings of the review of the study and the block
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - One OpenSTA read both corners and charged a master without a
       leakage_power group its typical figure at ss. The block read 503.0 nW
       at ss, and sg13g2_tiehi 58.07 pW instead of 14.34 pW.
     - High
     - Each corner runs in its own OpenROAD process with its own Liberty.
     - tests/test_block_corners.py holds the charge of sg13g2_tiehi and
       sg13g2_decap_4 to each corner's Liberty, where the script of commit
       44a835c gave sg13g2_tiehi 58.07 pW at ss. The block now reads 157.6 nW
       at ss, and the kit's spare set 349 pW.
   * - SB2
     - The spares' total was held to their Liberty sum at tt and for the
       efidle set only, so C1 went unseen.
     - High
     - Every inserted instance of both sets is held within 1 % at every
       corner.
     - tests/test_block_standby.py moves one figure across 1 % and swaps the
       corners. tests/test_block.py holds both sets at tt and ss.
   * - SB3
     - The Leakage study put the Liberty chord 7 % under the study's delay,
       where it lies over it.
     - Low
     - The document gives the figures of a run.
     - The chord test of SB6 and the Leakage study's second-calculation
       table.
   * - SB4
     - The block document stated that synthesis ties the flip-flops' reset
       high and that most of the total falls in the Clock group, whatever the
       run gave.
     - Low
     - Both sentences are taken from the run.
     - test_held_words_follow_the_run and
       test_fill_words_give_the_shares_of_the_run in tests/test_block.py, and
       the group and constant cases of tests/test_block_standby.py.
   * - SB5
     - The study's standby power was compared with a Liberty written from
       the same decks.
     - Medium
     - The test writes its own deck with ideal sources.
     - test_standby_power_matches_a_deck_written_here in tests/test_study.py,
       which a copy counting VDD alone failed with 40.08 against 71.26 pW in
       state 01.
   * - SB6
     - The study's delays were held only between the Liberty values at the
       loads around them, 45.5 to 127.0 ps for A fall.
     - Medium
     - Each delay is held within 12 % of the Liberty chord at four times
       efi_inv_1's input capacitance.
     - test_study_delay_into_four_inverters_matches_the_liberty_chord in
       tests/test_study.py, which fails A fall scaled by 1.7 or 0.62.
   * - SB7
     - Three greatest-value picks of the datasheet and the hottest-run pick
       had no test with unequal values in both orders.
     - Medium
     - Tests are added, and the datasheet's picks keep the first of equals.
     - test_greatest_operating_point_share_of_unequal_figures,
       test_largest_tie_share_of_unequal_figures and
       test_largest_pull_down_difference_of_unequal_figures in
       tests/test_study_datasheet.py, and
       test_hottest_run_decides_wherever_it_is_listed in
       tests/test_study_report.py.
   * - SB8
     - The leakage report, written from unrounded figures, gave 39.11 pW
       where the table held 39.10496 pW, 39.1.
     - Medium
     - The report and datasheet are written from the table's figures, and
       make datasheet wrote them again.
     - test_committed_file_follows_the_committed_tables in
       tests/test_study.py and
       test_report_and_datasheet_of_a_run_come_back_from_its_table in
       tests/test_study_datasheet.py.
   * - SB9
     - The block document gave no figure for the recommended spare.
     - Medium
     - The block document gives that spare first, with its tie, beside
       sg13g2_nand2_1 and the kit's tie.
     - The ranking tests in tests/test_study_report.py and
       tests/test_study_datasheet.py, and
       test_recommended_spare_leaks_less_than_the_kit_nand2_in_the_same_state
       in tests/test_block.py.
   * - SB10
     - Five readers raised UnicodeDecodeError on a file that is not UTF-8.
     - Low
     - Each reader fails with its file named.
     - Garbled-byte tests in tests/test_block_standby.py,
       tests/test_block_flow.py and tests/test_study_table.py.
   * - SB11
     - Five one-token mutations survived the unit tests, four in the
       datasheet's picks and plot and one accepting a kit header whose first
       load or slew is 0.
     - Medium
     - Tests are added.
     - test_greatest_operating_point_share_of_unequal_figures,
       test_largest_pull_down_difference_of_unequal_figures,
       test_plot_heights_follow_the_log_scale_whatever_its_foot,
       test_plot_is_wide_enough_for_every_panel and the zero-slew and
       zero-load cases of test_bad_kit_headers_are_refused. Each was run
       against its mutated copy and failed.

Review of the antenna cell
==========================

Findings C2, C3 and C6 of the plan's review of the block corners, the antenna
cell and the spare cluster concern efi_ant_1, and the plan was changed for
each before the cell was drawn. C4 and C5 concern efi_spare_c and are given
under Review of the spare cluster.

.. list-table:: Findings of the review of the antenna cell
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C2
     - A 0.78 um junction in 2 sites lies 0.09 um from each edge, so 0.18 um
       from the next efi_ant_1 and 0.20 um from sg13g2_xor2_1, below Act.b.
       Without the diode recognition layer no diode is extracted.
     - High
     - The junction is 0.75 by 0.815 um, and Recog.diode is drawn 0.02 um
       past the Activ, as measured from the kit's cell.
     - Sign-off's abutment and lvs of efi_ant_1. A copy of commit b23e33d
       with the 0.78 by 0.78 um junction gave 5 Act.b violations. The margin
       is held by test_junction_keeps_half_act_b_from_each_side and
       test_a_different_act_b_moves_the_margin in tests/test_antenna_cell.py,
       and the overhang by the marker cases of tests/test_tech.py.
   * - C3
     - ngspice does not scale the dantenna breakdown term by area, so the
       reverse current cannot show the junction's size. The default gmin adds
       1.2 pA a diode, 31 % of the reading at -40 C.
     - Medium
     - The bench and the Liberty measurement run at a gmin of 1e-15 S, and
       the size is checked through the capacitance of A at 0 V.
     - tests/test_antenna_bench.py, with the bench figures of the .ci/run of
       commit f8d2dee. The capacitance is 0.7505 fF by hand against 0.7494 fF
       at tt (test_capacitance_by_hand_is_the_bench_figure), and the kit's
       0.78 um junction gives 0.627 fF. Double area gives 1.95
       times the capacitance at the same current
       (test_dantenna_at_double_area_draws_the_same_current_and_twice_the_capacitance).
       The reverse current is 84.98 pA by hand and on the bench
       (test_reverse_current_by_hand_is_the_bench_figure). The kit's 4.32 pW
       is the gmin current of three diodes
       (test_kit_antennanp_liberty_leakage_is_within_2_percent_of_the_gmin_current_of_three_diodes,
       row RS5),
       and test_bench_gmin_is_the_liberty_deck_s ties the two gmin values.
   * - C6
     - The CDL view wrote M devices only, and a diode line with A first would
       be forward biased and unmatched in the kit's LVS deck.
     - Low
     - efidle.cdl writes D lines in the kit's form, VSS first, and refuses
       any other anode.
     - test_antenna_line_has_the_form_of_the_kit_s_antenna_line and
       test_kit_sizes_reproduce_the_kit_s_antenna_lines in tests/test_cdl.py,
       and test_kit_lvs_deck_refuses_an_antenna_written_cathode_first.

Review of the fill, decap and antenna cells
===========================================

The fill, decap and antenna cells were measured with decks written apart from
the project's, on the netlists that sign-off extracted in a fresh CI run, and
every capacitance, leakage, NWell and antenna figure of the documents and the
Liberty files agreed within 0.1 %. A reading of the change and a random draw
of 30 one-token mutations of rowbench, decapstudy, block, characterise,
liberty and cdl (seed 1223) found the cases below, each mended. The plan
withdrew the stack-gated spare at the same time (RS10).

.. list-table:: Findings of the review of the fill, decap and antenna cells
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - RS1
     - test_efidle_spares_leak_less_than_the_kit_set was a strict xfail with
       no row on the pending list, so CI printed no trace of the miss: at ss
       the efidle set draws 744.9 pW against the kit set's 352.8 pW (make
       block on commit b23e33d).
     - Medium
     - The miss is the row block:spare_set:ss, and every xfail's reason
       begins with the key of its row.
     - test_every_xfail_names_a_row_of_the_pending_list, with
       test_every_kind_of_unlisted_xfail_is_named and
       test_a_key_just_off_the_listed_one_fails on cases written here.
   * - RS2
     - antenna_low_dc claimed to see a device from A to either rail, but with
       A and VSS at 0 V a device to VSS sits at zero bias.
     - Medium
     - The row says what it sees. antenna_reverse_ratio holds the current
       into A with A high to at most 1.01 of sg13g2_antennanp's in the same
       bench.
     - test_a_minimum_off_nmos_from_a_to_vss_fails_the_reverse_ratio adds a
       0.15/0.13 um off NMOS to a copy of the extracted netlist, which gives
       1.0365 at tt and 1.0338 at ss. The drawn cell gives 1.000 in the
       .ci/run of commit ab7e179
       (test_drawn_cell_draws_the_kit_s_reverse_current).
   * - RS3
     - antenna_cap held A's capacitance, 0.12 fF of it wiring, to the kit
       junction's 0.627 fF, so a 0.75 by 0.65 um junction, 80 % of the kit's
       area, would pass at 0.628 fF.
     - Medium
     - The command bench antenna_junction subtracts the extracted wiring on
       A, and antenna_junction holds the junction alone to 0.627 fF.
     - test_a_junction_of_80_percent_of_the_kit_s_area_fails_the_junction_row_and_passes_the_whole
       gives 0.508 fF by hand.
       test_a_netlist_with_a_0_75_by_0_65_um_junction_fails_the_junction_row
       runs the command on such a netlist, 0.507 fF at tt and 0.553 fF at ss.
       test_junction_by_hand_is_the_command_figure holds the drawn junction
       to its hand value within 0.1 %, and the .ci/run of commit ab7e179
       gives it 0.629 fF at tt and 0.686 fF at ss.
   * - RS4
     - Two sentences of the block document, the antenna's share of its
       A-high leakage and its weight against the set's saving at ss, were
       literal strings.
     - Low
     - Both are computed from the standby table and the Liberty files.
     - test_antenna_share_words_give_the_share_at_each_corner and
       test_antenna_saving_words_give_the_corners_in_both_orders in
       tests/test_block_report.py.
   * - RS5
     - The efidle cells document gave 86 % as the share of the NWell current
       in the capacitance-only diodes at 25 C, the 27 C figure. The claim that
       the kit's Liberty gives sg13g2_antennanp only gmin current was tested
       at tt alone, and at ss its 3.5627 pW lies 1.8 % above the 3.4992 pW of
       gmin.
     - Low
     - The share is 87.8 %, from a run. The claim is worded and tested to
       2 % at both corners.
     - test_capacitance_diodes_carry_87_8_percent_of_the_nwell_current_at_25_c,
       test_kit_antennanp_liberty_leakage_is_within_2_percent_of_the_gmin_current_of_three_diodes
       and test_kit_antennanp_liberty_leakage_lies_1_8_percent_above_the_gmin_current_at_ss.
   * - RS6
     - ``delay * 1e9`` mutated to ``delay / 1e9`` in the characteriser wrote
       every delay 1e18 times too small, and only sign-off's rebuilt check
       saw it.
     - Medium
     - The characteriser's tests hold a written delay to ngspice.
     - test_written_delays_are_the_ngspice_delays_in_ns compares 2.11137 and
       2.25638 ns with a deck written in the test (2.11143 and 2.25646 ns).
       It failed on the mutated copy and on one with twice the delay.
   * - RS7
     - ``ROOT / "doc"`` mutated to ``ROOT * "doc"`` made make block-doc stop
       with a TypeError, and no test called the report's entry point.
     - Medium
     - The entry point is tested on the committed tables.
     - test_main_writes_the_committed_document_from_the_committed_tables
       failed on the mutated copy, and the missing-table cases of
       test_main_refuses_a_missing_table_and_writes_nothing with it.
   * - RS8
     - The uW scale of the Liberty reader mutated from 1e6 to 1e5 read a
       Liberty file in uW ten times too low, and no test read one.
     - Low
     - A Liberty case in uW and every leakage unit are read.
     - test_microwatt_leakage_is_read_in_picowatt and
       test_each_leakage_unit_is_scaled_to_picowatt failed on the mutated
       copy.
   * - RS9
     - The m suffix of the CDL writer mutated from -3 to -6 read a length in
       m as micro, and no test wrote one.
     - Low
     - Every scale factor is read.
     - test_lengths_take_each_scale_factor failed on the mutated copy.
   * - RS10
     - The stack-gated spare, a spare with a series device held off by a tie
       and re-tied by an ECO, was planned for the hot corners.
     - Low
     - The plan withdrew it. The metal-configurable base reaches zero bias
       at every corner, which a stack of off devices cannot (a footer-gated
       NAND2 still drew 75.4 pW at tt 125 C in a probe of the plan's
       review), and its inverter personalisation carries the cluster's
       hot-corner case.
     - The pending list drops cell:stack_gated_spare and holds efi_eco_base
       and each of its personalisations in its place.


Review of the spare cluster
===========================

Findings C4 and C5 of the plan's review of the block corners, the antenna
cell and the spare cluster concern efi_spare_c. The plan was changed for each
before the cell was drawn.

.. list-table:: Findings of the review of the spare cluster
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C4
     - The inverter's least state is A2 low at ss and A2 high at tt_125, so
       a cell that drew only the ties that its states need would change its
       pins, LEF and Liberty with the corners that a study ran. A
       single-device inverter leaks 2.3 to 2.8 times the NAND2 at both hot
       corners.
     - Medium
     - Every efi_spare_c holds one tie of each level, so the state is a
       routing choice of the spare plan. A stacked inverter is measured
       beside the single one and drawn where it leaks less at the hottest
       corner run.
     - The bench spare_cluster at tt and ss in all eight states with both
       ties, and the rebuilt check of the cell's views, in ``signoff run``
       on commit fa2dbaa's layout. ``make spare-inverter`` on commit 892708b
       gives the stacked inverter 108.33 pW at tt_125 against 279.95 pW for
       the single one, and test_schematic_inverter_is_the_picked_design holds
       the drawn schematic to that pick.
   * - C5
     - The kit's spare set mapped each efidle spare onto one kit master, and
       no kit master can stand for efi_spare_c. Leaving it out would drop
       the kit's cluster from the kit's set while both sets' Liberty sums
       still agreed.
     - Medium
     - The kit plan expands every efidle spare into kit cells of the same
       function wired the same way, spares are counted by function in both
       sets, and the block step fails where the counts differ.
     - test_a_cluster_record_expands_into_four_kit_cells_at_its_levels,
       test_sets_that_differ_by_function_are_refused_in_either_order and
       test_the_real_mapping_counts_equal_with_the_cluster in
       tests/test_block_plan.py, and test_fresh_run_holds_the_cluster_rows
       in tests/test_block.py on the fresh ``make block``.


Review of the comparison report
===============================

Findings D3 and D4 of the plan's review of the comparison report, the later
spares and the ECO target concern the comparison with the kit. The plan was
changed for each before the report was written.

.. list-table:: Findings of the review of the comparison report
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D3
     - The delay into four efi_inv_1 inputs at a slew of 0.0718 ns,
       interpolated from the Liberty tables as OpenSTA does, lies 5.4 to
       7.6 % under ngspice for efi_inv_1 and efi_nand2_eq at tt, so a 5 %
       second calculation against it fails, and the report would compute a
       delay beside the study's own.
     - Medium
     - The report takes every delay from the study's ngspice run on the
       extracted netlist. The study now measures efi_inv_1, sg13g2_inv_1 and
       efi_spare_c as it measures the NAND2s, and the report and the
       datasheet build their tables through one module,
       efidle/study/builders.py.
     - test_committed_report_and_plot_are_those_of_the_committed_tables in
       tests/test_compare.py regenerates doc/comparison.rst from the
       committed tables. The study's delays of efi_spare_c and efi_inv_1
       are held to the chord of the typical Liberty in
       tests/test_study_compared.py, as those of efi_nand2_eq are in
       tests/test_study.py.
   * - D4
     - No Liberty file carries the NWell junction, which at ss 125 C costs
       about 4.4 pW a site, more than the tied efi_nand2_min's whole
       9.41 pW for a 4-site cell, so a comparison without wells misstates
       the saving at the hot corners.
     - Medium
     - The study measures the fill bench's NWell of efi_fill_1 and
       efi_fill_2 at every corner run, and the report charges every compared
       cell and decap its sites times the difference, beside each standby
       figure and ratio without wells.
     - The well columns of doc/comparison.rst from ``make compare``.
       test_with_well_columns_add_the_sites_of_well_to_the_tied_power_at_ss
       and test_a_corner_without_nwell_shows_not_run_in_the_with_well_columns
       in tests/test_compare.py, and the NWell figure against the hand
       calculation from the drawn well and the kit's model card in
       tests/test_study_compared.py.
