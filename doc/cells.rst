=============
efidle cells
=============

efidle is a cell library for IHP SG13G2 that is placed beside sg13g2_stdcell.
Its cells share the kit's CoreSite row of 3.78 um, with rails, wells, implants
and ties taken from the kit's own cells, so that an efidle cell abuts any kit
cell in either flip. Every cell is generated from source by ``make`` and is
signed off by ``signoff run signoff/efidle.toml``.

Built cells
===========

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Devices (W/L in um)
     - Sites
     - Area (um²)
   * - efi_inv_1
     - Y = !A
     - N 0.46/0.13, P 0.92/0.13
     - 3
     - 5.4432
   * - efi_nand2_eq
     - Y = !(A & B)
     - NA, NB 0.92/0.13 in series through n1, PA, PB 0.92/0.13
     - 4
     - 7.2576
   * - efi_nand2_min
     - Y = !(A & B)
     - NA, NB, PA, PB 0.15/0.13
     - 4
     - 7.2576
   * - efi_nand2_lng
     - Y = !(A & B)
     - NA, NB 0.92/0.14, PA, PB 0.92/0.14
     - 4
     - 7.2576
   * - efi_tiehi_1
     - L_HI = 1
     - MP 0.15/0.13 drives L_HI with its gate on n, MN 0.15/0.13 holds n
       low with its gate on L_HI
     - 3
     - 5.4432
   * - efi_tielo_1
     - L_LO = 0
     - MN 0.15/0.13 drives L_LO with its gate on n, MP 0.15/0.13 holds n
       high with its gate on L_LO
     - 3
     - 5.4432
   * - efi_decap_4
     - none
     - MP 1.24/1.13, gate on VSS, diffusion contacted on one side
     - 4
     - 7.2576
   * - efi_decap_8
     - none
     - MP 1.24/3.05, gate on VSS, diffusion contacted on one side
     - 8
     - 14.515
   * - efi_fill_1
     - none
     - none
     - 1
     - 1.8144
   * - efi_fill_2
     - none
     - none
     - 2
     - 3.6288
   * - efi_ant_1
     - none
     - D1 dantenna 0.75 by 0.815 um, anode on VSS, cathode on A
     - 2
     - 3.6288
   * - efi_spare_c
     - Y = !(A & B), Y2 = !A2, L_HI = 1, L_LO = 0
     - efi_nand2_min's NAND2, an inverter of two 0.15/0.13 um devices in
       series on each side, and the devices of efi_tielo_1 and efi_tiehi_1
     - 12
     - 21.773

The areas are sign-off's figures CELL.area_um2 from its lvs check in
``signoff run signoff/efidle.toml``.

efi_nand2_eq is sized as the reference inverter of The CMOS NAND gate, section
"Sizing: Making NAND2 as Strong as an Inverter", with a unit of 0.46 um. Its
NMOS order is Y, A, n1, B, VSS, so that A is the input nearest the output. The
series node n1 is a contacted diffusion with a Metal1 pad labelled n1 low in its
column, and it can be probed in the extracted netlist as ``v(xdut.n1)``.

efi_nand2_min and efi_nand2_lng keep that device order and the n1 pad. Every
finger of efi_nand2_min is narrower than a contact, so each diffusion column
is a dog-bone whose Activ widens to hold its contact. Its gate columns are on a
0.57 um pitch, which keeps the widened Activ Gat.d from the gate poly.

efi_nand2_lng has efi_nand2_eq's widths at the lengths that the L sweep chose
(doc/lsweep.rst). The sweep writes the cell's schematic,
cells/efi_nand2_lng/efi_nand2_lng.spice, as efi_nand2_eq's with the chosen
lengths, and the layout reads its lengths from that schematic, so a new sweep
result reaches both with no hand edit. The cell takes the fewest sites that hold
its gate columns, so lengths up to 0.30 um fit 4 sites and lengths up to
0.55 um fit 5. A missing or unreadable schematic, devices of one type with
different lengths, or a length outside the sweep's range of 0.14 to 1.00 um or
off the 0.005 um grid stops the build with the file named, and no GDS or LEF of
the cell is left.

In the last L sweep no pair of lengths leaked less than efi_nand2_eq. Its
least-state standby power rises with Ln and with Lp, and the pair it chose,
0.14 um for both, is the shortest that the sweep allows.

Tie cells
=========

efi_tiehi_1 and efi_tielo_1 hold the inputs of spare gates. Each has two
devices of the kit's least size, and in the tied state both are fully on with
no voltage across their channels, so their standby power is the gate current
of two small devices. The Liberty files built by the .ci/run of commit 9ffd530
give 1.92 pW at tt and 0.53 pW at ss for either cell, against 58 pW for
sg13g2_tiehi in the kit's typical Liberty. Sign-off's arcs check does not
simulate a cell without arcs again, so a unit test holds the typical figure to
within 2 % of the cell's two extracted devices simulated alone on ideal
rails.
The port names are the kit's, so that Yosys and OpenROAD-flow-scripts take the
cells through TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT.

The single gate column of a tie is split. Its NMOS gate and its PMOS gate are
different nets, and each gets a poly contact of its own in the gap between the
rows. The NMOS gate's contact sits low, over the neighbouring column whose
NMOS diffusion is VSS, and the PMOS gate's contact sits at least Gat.b higher
in poly, over the other column. Each contact shares its column with a
diffusion of its own net, so the inner net n and the output each join their
diffusion to their contact by one straight Metal1 branch. efidle.placer
refuses a split column where no such pair of columns exists, and one whose
contacts do not fit one above the other between the rows.

The output of efi_tielo_1 has a single contact on its diffusion. The tie
contact fault removes it, and sign-off's lvs of efi_tielo_1 must then fail.

Start-up
--------

Two benches judge the extracted ties, each driving both inputs of an
efi_nand2_eq. benches/tie_dc.sp takes the operating point, and
benches/tie_ramp.sp ramps the supply from 0 V in 10 ns, 1 us or 1 ms and runs on
for 1 us after the ramp. Both run at tt and ss, each at -40 C, 25 C and 125 C,
through the temperature list of their ``[[spec]]`` rows in
signoff/efidle.toml, where the limits are given. The distance of L_HI is taken
from the ramping supply, that of L_LO from VSS.

The ramp bench takes its largest time step as a two-hundredth of the ramp, and
a repeated pwl source puts a time point every 0.1 ns once the supply is final.
The fine step is what keeps the figures right. The table below gives L_LO at
ss, 1.08 V and -40 C from ``signoff sim`` runs of copies of the bench with the
step or the grid source changed, on the cells as extracted at commit 61b2f11.

.. list-table::
   :header-rows: 1

   * - Largest step
     - Grid source
     - Peak, 10 ns ramp
     - Settled after, 10 ns ramp
     - Distance 100 ns late, 10 ns ramp
     - Peak, 1 us ramp
   * - ramp / 200
     - kept
     - 0.548 V
     - 2.02 ns
     - 0.00003 % of VDD
     - 0.453 V
   * - ramp / 200
     - removed
     - 0.548 V
     - 1.98 ns
     - 0.00003 % of VDD
     - 0.453 V
   * - ramp / 2
     - kept
     - 0.540 V
     - 1.22 ns
     - 0.00003 % of VDD
     - 0.264 V
   * - ramp / 2
     - removed
     - 0.539 V
     - 148 ns
     - 1.15 % of VDD
     - 0.264 V

Coarse steps misjudge the peak and the settling time whether the grid source is
there or not, and only with the grid source removed as well do they leave L_LO
unsettled 100 ns after the ramp. With the fine step the grid source moves the
settling time by 0.04 ns. It is kept because it resolves the settling time to
0.1 ns whatever the ramp.

The table gives the worst case of each figure over the 18 ramp runs, from the
spec table of ``signoff run signoff/efidle.toml`` in the .ci/run of commit
9ffd530. All worst cases fall at ss, -40 C, with the 10 ns ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - efi_tielo_1
     - efi_tiehi_1
   * - Greatest distance from the rail
     - 0.548 V, 0.508 of VDD
     - 0.476 V, 0.440 of VDD
   * - Settled within 1 % of VDD, after the ramp
     - 2.0 ns
     - 0.015 ns

The settling time is the last time point at which the output is more than
1 % of VDD from its rail.

Spare cluster
=============

efi_spare_c is the spare cluster that a block is seeded with. It holds the
NAND2 of efi_nand2_min, an independent inverter at the same device size, and
the two devices of each tie cell, with one set of rails, wells and substrate
and well ties. A, B and A2 drive gates alone. The tie outputs are pins of
their own, and the block's spare plan joins each input to the tie pin of its
level on the same instance in routing. An ECO then takes either gate into use
by a routing change alone, and no ECO driver ever fights a tie's on device.
Both ties are always drawn, so the state of each gate is the spare plan's
choice and the cell's views do not depend on the corners that a study ran.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A, B
     - input
     - inputs of the NAND2
   * - A2
     - input
     - input of the inverter
   * - Y
     - output
     - !(A & B)
   * - Y2
     - output
     - !A2
   * - L_HI
     - output
     - 1, from the tie-high devices
   * - L_LO
     - output
     - 0, from the tie-low devices
   * - VDD, VSS
     - power and ground
     - rails

Layout
------

The NAND2, the inverter, the tie low and the tie high lie in that order in
diffusion of their own. efidle.placer breaks the diffusion of both rows at the
same places, with the contact columns on either side of a break 0.51 um apart,
which keeps Act.b between their Activ. The NAND2 keeps efi_nand2_min's device
order and its n1 pad. The inverter's NMOS order is Y2, N2A, n2, N2B, VSS and
its PMOS order Y2, P2A, p2, P2B, VDD, so Y2 is one straight column and the
inner nets n2 and p2 share a column. That column carries no wire, and one poly
contact over it serves both A2 gates. The placer puts no poly contact over a
column with a gate of another net on its other side, because the contact's
poly would come within Gat.b of that gate, and this is why the NAND2 and the
inverter do not share a diffusion. The ties keep the split gate columns of
efi_tielo_1 and efi_tiehi_1, whose contacts take both columns beside them.

The cell takes 12 sites. The separate cells take 14: efi_nand2_min 4, the
inverter alone 4, efi_tielo_1 3 and efi_tiehi_1 3. The kit's cluster of
sg13g2_nand2_1, sg13g2_inv_1, sg13g2_tielo and sg13g2_tiehi takes 15. The
cell's width is the least that the placer finds for its rows, and
test_spare_cluster_takes_two_sites_fewer_than_its_parts holds both counts.

Inverter
--------

The inverter was chosen by ``make spare-inverter``, which measures two
schematic inverters with every device at efi_nand2_min's size, one device on
each side and two in series on each side. Standby power is the power from all
sources in the inverter's least state. The figure of each design is the
greatest of that power over the hottest corners run, ss and tt_125 at 125 C,
and the design of the least figure is drawn. The delay is the 50 % delay of A2
into four efi_inv_1 inputs at an input slew of 0.0966 ns. The figures below
are those of the run on commit 892708b, which cells/efi_spare_c/inverter.toml
and reports/spare_inverter.md hold.

.. list-table::
   :header-rows: 1

   * - Design
     - tt (pW)
     - ss (pW)
     - tt_m40 (pW)
     - tt_125 (pW)
     - A2 rising at tt and ss (ps)
     - A2 falling at tt and ss (ps)
   * - one device on each side
     - 3.69
     - 25.10
     - 0.78
     - 279.95
     - 105, 144
     - 165, 257
   * - two in series on each side, drawn
     - 3.26
     - 9.08
     - 1.43
     - 108.33
     - 163, 239
     - 298, 498

The stacked inverter leaks 2.58 times less at the deciding corner, tt_125,
and 2.76 times less at ss. It is 1.6 to 1.9 times slower, which a spare
gate can afford. Only at -40 C does the single inverter draw less. The least
state of the stacked inverter is A2 low at ss and A2 high at tt_125, so the
spare plan, not the cell, sets it. test_schematic_inverter_is_the_picked_design
holds the hand-written schematic to the pick, and the pick itself is tested
on committed cases in tests/test_spare_inverter.py.

Characterisation
----------------

The Liberty cell has the arcs of both gates and a leakage group for each of
the eight input states. The NAND2 is characterised with A2 low and the
inverter with A and B low. Sign-off's logic check asks every output of a cell
with inputs to take two known levels, which the constant L_HI and L_LO never
do, so those items stand in the pending list with a reason that starts with
``tool:``. In their place tests/test_spare_cluster.py simulates the extracted
cell in all eight input states at tt and ss and holds L_HI and L_LO within
10 % of their rails.

Standby power
-------------

The bench spare_cluster, a command that sign-off runs at tt and ss, measures
the standby power of efi_spare_c in each of the eight states of A, B and A2.
Each input is joined by a wire to the tie pin of its level on the same
instance, as the block joins them, and the supply is the only source. The
kit's cluster of sg13g2_nand2_1, sg13g2_inv_1, sg13g2_tielo and sg13g2_tiehi
is measured in the same run, with its inputs joined to the kit's ties in the
same states. The figures are those of the extracted netlists in ``signoff run
signoff/efidle.toml`` on commit fa2dbaa's layout.

.. list-table::
   :header-rows: 1

   * - A B A2
     - efi_spare_c at tt (pW)
     - Kit at tt (pW)
     - efi_spare_c at ss (pW)
     - Kit at ss (pW)
   * - 000
     - 9.46
     - 186.1
     - 18.83
     - 198.0
   * - 001
     - 9.61
     - 227.1
     - 30.38
     - 541.1
   * - 010
     - 12.22
     - 206.2
     - 35.21
     - 292.0
   * - 011
     - 12.37
     - 247.2
     - 46.77
     - 635.0
   * - 100
     - 10.78
     - 180.2
     - 33.28
     - 275.4
   * - 101
     - 10.93
     - 221.3
     - 44.84
     - 618.5
   * - 110
     - 13.68
     - 302.0
     - 71.06
     - 1106
   * - 111
     - 13.83
     - 343.0
     - 82.61
     - 1449

The cell draws at most 0.060 times the kit cluster's power at tt and 0.121
times at ss, and the row spare_kit_ratio holds that greatest ratio to at most
1. The second calculation sums the standby powers of the parts in the same
states: efi_nand2_min, efi_tielo_1 and efi_tiehi_1 from their own extracted
netlists, and the inverter, whose devices are taken out of the extracted
cell, each on a supply of its own. The row spare_parts_dev holds the cell
within 1 % of that sum, and the extracted cell lies 0.0004 % from it. The
parts hold the same devices as the cell, so only drawn diffusion can part
the two sums. Removing or doubling every junction of the NAND2 and the ties
moves the cell's power by at most 0.98 % at ss, while one NAND2 PMOS at twice
its width moves it by 107 %. On the schematic the kit's model gives a device
without pre_layout=0 a longer gate overlap, so the schematic cell lies 16 %
from the extracted parts at tt, and the row is met on the extracted netlist
alone. test_one_state_matches_the_hand_sum_of_its_parts in
tests/test_spare_bench.py sums state 110 at tt by hand from runs of the parts
alone on source-held inputs, 7.384 + 3.512 + 2 × 2.356 = 15.607 pW on their
schematics, and holds the bench on the same netlists to it within 1e-4.

Fill and decap cells
====================

The fill and decap cells fill the gaps of a placed row. efi_fill_1 and
efi_fill_2 hold the template's rails, NWell, implants and ties and no device.
efi_decap_4 and efi_decap_8 hold one lv PMOS each in the NWell half, with its
gate on VSS and its diffusion and well on VDD, so that its channel is inverted
and the gate oxide is the capacitor. PMOS gate tunnelling is several times
lower per fF than NMOS gate tunnelling in the kit's lv models, so no NMOS is
drawn. The substrate half holds only a row of poly contacts below the gate,
under a Metal1 plate that joins them to VSS. The NWell keeps the template's
edge, because a well that reached the VSS rail would meet the NMOS of the
flipped row below.

The diffusion of a decap is contacted on the left of its gate only. The
diffusion on the right is the 0.23 um that Act.c requires and is reached
through the inverted channel, so the schematic gives it a net of its own,
``far``. Without the second contact column the gate is 0.11 um longer, which
lifts a 4-site decap from 0.852 of the kit's capacitance per area to 0.942 in
the decap study. The diffusion stays 0.11 um from each cell edge, which meets
Act.b against any neighbour and pSD.c inside the template's pSD. The decap
study in doc/decap_study.rst measured this geometry beside the others that were
tried.

The Liberty group of each cell carries its area and its leakage at each corner
and is marked as the kit marks its own fill and decap cells, with
cell_footprint, dont_touch, dont_use and is_filler_cell or is_decap_cell.
The leakage is the supply's power at the operating point of the extracted
netlist, as for every other cell, so a fill cell's is 0. OpenSTA charges
nothing for a placed master that has no Liberty cell and says nothing of it,
which is why every row cell has one. The LEF class is CORE SPACER, as in the
kit.

Benches
-------

Cells with no logic are judged by benches in place of logic and arcs.
benches/decap.sp sets each decap beside the kit's decap of the nearer width,
sg13g2_decap_4 for efi_decap_4 and sg13g2_decap_8 (7 sites) for efi_decap_8,
and reads the capacitance between the rails from an AC run at 1 MHz and the
leakage from the operating point. benches/fill.sp reads the fill cells' DC
current and capacitance in the same way. Sign-off runs both at tt and ss on
the extracted netlists, and their limits are the ``[[spec]]`` rows in
signoff/efidle.toml. The table gives the figures of ``signoff run
signoff/efidle.toml`` in the .ci/run of commit 936f45d.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 25 C
     - ss, 125 C
   * - efi_decap_4 capacitance (fF)
     - 16.97
     - 16.27
   * - efi_decap_4 leakage (pA)
     - 109.2
     - 33.73
   * - efi_decap_4 capacitance per area, ratio to sg13g2_decap_4
     - 0.942
     - 0.945
   * - efi_decap_4 leakage per fF, ratio to sg13g2_decap_4
     - 0.354
     - 0.394
   * - efi_decap_8 capacitance (fF)
     - 46.21
     - 44.28
   * - efi_decap_8 leakage (pA)
     - 288.8
     - 89.27
   * - efi_decap_8 capacitance per area, ratio to sg13g2_decap_8
     - 1.132
     - 1.136
   * - efi_decap_8 leakage per fF, ratio to sg13g2_decap_8
     - 0.341
     - 0.380

A fill cell's netlist holds capacitors only, because Magic extracts no well
diode, so its DC current is exactly 0. The DC row still fails on any device
drawn between the rails. The reverse current of the NWell is therefore
computed beside it from the drawn well, with the kit's NWell-to-substrate
junction (ddnwpsub, the outer junction of its isolbox) on the area and
perimeter of each cell's NWell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 25 C
     - ss, 125 C
   * - efi_fill_1 DC current (pA)
     - 0
     - 0
   * - efi_fill_1 capacitance (fF)
     - 0.0603
     - 0.0603
   * - efi_fill_1 NWell reverse current (pA)
     - 0.000927
     - 26.6
   * - efi_fill_2 DC current (pA)
     - 0
     - 0
   * - efi_fill_2 capacitance (fF)
     - 0.0894
     - 0.0894
   * - efi_fill_2 NWell reverse current (pA)
     - 0.000946
     - 30.7

At ss and 125 C the figure is mostly the perimeter junction: an operating
point of efi_fill_1's well alone gave 24.2 pA in the edge diode of the 26.6 pA.
At 25 C it is about 1 fA, and 87.8 % of that flows in the model's two diodes
that are meant to carry capacitance only, in the operating point that
tests/test_row_benches.py::test_capacitance_diodes_carry_87_8_percent_of_the_nwell_current_at_25_c
runs on efi_fill_1's drawn well. They have no ibv of their own, so ngspice
fits their breakdown knee to its default and they conduct at any reverse bias.
In a row the wells of neighbouring cells merge, so the sides of each cell's
well are no edge there and the figure overstates a cell in a row. Every cell
has such a well, the logic cells and the kit's cells too. No Liberty file of
this library carries it, and the kit's Liberty gives its fill cells 0.

Antenna cell
============

efi_ant_1 protects the gates on a long net. It holds one dantenna, the kit's
n+ junction on the substrate, with VSS as its anode and A as its cathode, so
that charge collected on A during processing discharges through the junction
in either direction. The kit's sg13g2_antennanp adds a dpantenna to VDD and
takes 3 sites. efi_ant_1 takes 2.

The junction is drawn by the same primitive library as every other device,
from the rule table. Its Activ keeps half of Act.b, 0.105 um, from each side
of the cell, pSD.j from the tie implant and from the PMOS implant, and NW.d
from the NWell. Its height is the least on the grid that gives at least the
0.608 um² of the kit's dantenna, so it is 0.75 by 0.815 um (0.611 um²). A
0.78 um junction would sit 0.09 um from the cell edge, 0.18 um from the
next efi_ant_1 and 0.20 um from the Activ of sg13g2_xor2_1, below Act.b.
Magic and the kit's LVS deck extract the junction only under the diode
recognition layer Recog.diode (99/31), which is drawn past the Activ by the
0.02 um that the kit's sg13g2_antennanp shows, measured by
tech/measure_template.py into tech/template.toml. Four contacts join the
junction to a Metal1 plate of 0.6 by 0.6 um, which is pin A.

The LEF gives the cell the class CORE ANTENNACELL, as the kit gives
sg13g2_antennanp, and pin A the junction's area as ANTENNADIFFAREA. The
Liberty group carries the area, pin A's capacitance at 0 V, the leakage with
A low and with A high, and dont_touch and dont_use, as the kit marks its
antenna cell. The CDL view writes the junction in the kit's form, anode
first, ``DD1 VSS A dantenna m=1 w=750n l=815n a=611.25f p=3.13u``.

Bench
-----

benches/antenna.sp takes the current into A with A at VDD and at VSS from
the operating point, and the capacitance of A at 0 V from an AC run at
1 MHz, for efi_ant_1 and for the kit's sg13g2_antennanp. It runs with gmin at
1e-15 S, because the default of 1e-12 S adds 1.2 pA across each of the
dantenna's three diodes, 31 % of the reading at -40 C. With A and VSS both
at 0 V, the current into A sees a path from A to VDD, while a path from A to
VSS sits at zero bias as the junction does and shows in the reverse current
instead. The Liberty figures come from efidle.rowbench with the same
settings. Sign-off runs the bench at
tt and ss on the extracted netlists, and its limits are the ``[[spec]]`` rows
in signoff/efidle.toml. The table gives the figures of ``signoff run
signoff/efidle.toml`` in the .ci/run of commit f8d2dee. The junction, wiring
and reverse-current ratio rows come from the same command in the .ci/run of
commit ab7e179.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 25 C
     - ss, 125 C
   * - efi_ant_1 capacitance of A at 0 V (fF)
     - 0.749
     - 0.807
   * - efi_ant_1 junction capacitance at 0 V, wiring taken out (fF)
     - 0.629
     - 0.686
   * - efi_ant_1 extracted wiring from A to the rails (fF)
     - 0.121
     - 0.121
   * - sg13g2_antennanp capacitance of A at 0 V (fF)
     - 1.900
     - 2.001
   * - efi_ant_1 current into A, A at VDD (pA)
     - 84.98
     - 677.1
   * - sg13g2_antennanp current into A, A at VDD (pA)
     - 84.98
     - 677.1
   * - efi_ant_1 current into A, A at VDD, over the kit cell's
     - 1.000
     - 1.000
   * - efi_ant_1 standby power, A high (pW)
     - 102.0
     - 731.2
   * - efi_ant_1 current into A, A at VSS (pA)
     - below 1e-20
     - below 1e-14

The capacitance includes 0.12 fF of wiring, so the limit of the kit's junction
is held by the junction alone. The command bench antenna_junction runs
efidle.junction, which takes the capacitance of A in an AC run of its own and
subtracts the extracted capacitors from A to the rails, read from the netlist
that sign-off hands it. The junction alone is 0.630 fF by hand from the
model's area and perimeter terms at its reference temperature, against
0.627 fF for the kit's 0.78 by 0.78 um junction. A junction of 0.75 by 0.65 um,
80 % of the kit's area, would pass with its wiring and fails alone.

The reverse current does not depend on the junction's size. In the kit's
model it is set by the breakdown term of the area diode, ibv times
exp(-(bv - V)/(nbv Vt)), which ngspice does not scale by area, so a junction
of half or twice the size draws the same 85 pA at tt. The standby power of
the antenna cell with A high is this term times the supply, and it is the same
for sg13g2_antennanp in the same bench, so the bench holds the current of
efi_ant_1 to at most 1.01 times the kit cell's. Any other path from A to a
rail adds to it. A minimum off NMOS from A to VSS, added to a copy of the
extracted netlist by
tests/test_antenna_bench.py::test_a_minimum_off_nmos_from_a_to_vss_fails_the_reverse_ratio,
raises the ratio to 1.0365 at tt and 1.0338 at ss.
The kit's Liberty gives sg13g2_antennanp 4.32 pW in both states at tt and
3.56 pW at ss. These lie within 2 % of three diodes times the default gmin of
1e-12 S times the square of the supply (exact at tt, 1.8 % above it at ss), so
they carry almost no junction current. A net that idles low costs nothing in
the antenna cell.

OpenSTA leaves a state whose leakage is zero out of the share of time that
the state groups cover and charges cell_leakage_power, the mean of the two
states, over that share. On a net of its default duty of 0.5 it therefore
charges efi_ant_1 three quarters of the A-high figure, and on a net held low
half of it.

Pins
====

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and shape
   * - A, B, A2
     - input
     - Metal1 pad of at least 0.26 by 0.36 um over a rail-strap column, or
       over the inner column of efi_spare_c's inverter, which holds a Via1
   * - Y, Y2
     - output
     - Metal1 column from the NMOS to the PMOS diffusion
   * - L_HI, L_LO
     - output
     - Metal1 column from the output diffusion to the poly contact that it
       drives
   * - A of efi_ant_1
     - input
     - Metal1 plate of 0.6 by 0.6 um over the junction's four contacts
   * - VDD, VSS
     - power and ground
     - Metal1 rails 0.44 um wide across the full cell width, with a decap's
       contact column and its poly contact plate strapped to them

Planned cells
=============

The cells below are in the plan and are not drawn yet. Each stands in the
pending list, signoff/pending, until it is built.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Description
   * - efi_nand3_min
     - Y = !(A & B & C)
     - Every device 0.15/0.13 um, three NMOS in series through n1 and n2,
       each drawn as contacted diffusion with a Metal1 pad.
   * - efi_nor2_min
     - Y = !(A | B)
     - Every device 0.15/0.13 um, two PMOS in series through p1, drawn as
       contacted diffusion with a Metal1 pad.
   * - efi_eco_base
     - none
     - Two NMOS and two PMOS at 0.15/0.13 um with split gates, every NMOS
       terminal on VSS and every PMOS terminal on VDD, so that no device is
       biased.
   * - efi_eco_inv, efi_eco_nand2, efi_eco_nor2, efi_eco_tiehi, efi_eco_tielo
     - inverter, NAND2, NOR2, tie high, tie low
     - Personalisations of efi_eco_base that change Metal1 alone.
   * - efi_decaphv_8
     - none
     - A thick-oxide decap, hv PMOS and NMOS under one ThickGateOx shape kept
       0.43 um from every cell edge, for blocks whose standby power matters
       more than their decap.
