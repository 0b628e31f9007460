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

efi_nand2_lng has efi_nand2_eq's widths, and its lengths are read from
cells/efi_nand2_lng/lengths.toml, which the L sweep writes (doc/lsweep.rst).
The cell takes the fewest sites that hold its gate columns, so lengths up to
0.30 um fit 4 sites and lengths up to 0.55 um fit 5. A missing or unreadable
lengths.toml, or a length outside 0.14 to 1.00 um or off the 0.005 um grid,
stops the build with the file named, and no GDS or LEF of the cell is left.
The schematic cells/efi_nand2_lng/efi_nand2_lng.spice is written by hand with
the same lengths, so a new sweep result shows up as an lvs failure until the
schematic follows it.

In the last L sweep no pair of lengths leaked less than efi_nand2_eq. Its
least-state standby power rises with Ln and with Lp, and the pair it chose,
0.14 um for both, is the shortest that the sweep allows.

Pins
====

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and shape
   * - A, B
     - input
     - Metal1 pad of at least 0.26 by 0.36 um over a rail-strap column, which
       holds a Via1
   * - Y
     - output
     - Metal1 column from the NMOS to the PMOS diffusion
   * - VDD, VSS
     - power and ground
     - Metal1 rails 0.44 um wide across the full cell width

Planned cells
=============

The cells below are in the plan and are not drawn yet. Each stands in the
pending list, signoff/pending, until it is built.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Description
   * - efi_tiehi_1, efi_tielo_1
     - L_HI = 1, L_LO = 0
     - Two-device ties. A DC bench and a supply-ramp bench judge their start-up
       at every sign-off corner and also at ss, 1.08 V and -40 C with a 10 ns
       ramp, where schematic probes showed efi_tielo_1 peaking at 0.45 V for
       9 ns. Limits on peak voltage and settling time are set as [[spec]] rows
       when the cells are drawn.
   * - efi_decap_4, efi_decap_8
     - none
     - MOS gate capacitors with long L, 4 and 8 sites.
   * - efi_fill_1, efi_fill_2
     - none
     - Rails, wells and ties, 1 and 2 sites.
   * - efi_ant_1
     - none
     - A dantenna diode on pin A, 2 sites.
   * - efi_spare_c
     - Y = !(A & B), YN = A & B
     - The NAND2 of least standby power and an efi_inv_1, with efidle tie cells
       of the least-leakage polarity. The tie outputs are brought out as pins of
       their own and A and B are left undriven inside the cell. The
       spare-insertion netlist joins them in block routing, so that an ECO can
       take the gate into use by a routing change alone. Standby power is
       measured with them joined.
