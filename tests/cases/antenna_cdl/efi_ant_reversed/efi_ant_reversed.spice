.subckt efi_ant_reversed A VDD VSS
XD1 A VSS dantenna w=0.75u l=0.815u
.ends efi_ant_reversed
