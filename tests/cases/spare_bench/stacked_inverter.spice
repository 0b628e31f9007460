* the stacked inverter of efi_spare_c as its schematic draws it
.subckt stacked_inverter A2 Y2 VDD VSS
XN2A Y2 A2 n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN2B n2 A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2A Y2 A2 p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP2B p2 A2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends stacked_inverter
